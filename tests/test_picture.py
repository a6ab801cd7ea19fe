import klayout.db as db

from rapid_reset import kit, picture, route


def small(path, tops=1):
    layout = kit.new_layout()
    for number in range(tops):
        cell = layout.create_cell(f"top{number}")
        route.rect(cell, "Metal1.drawing", db.Box(0, 0, 1000, 500))
    layout.write(str(path))
    return path


def test_renders_a_png_of_the_size_asked(tmp_path):
    image = tmp_path / "cell.png"
    assert picture.main([str(small(tmp_path / "cell.gds")), str(image), "--width", "320", "--height", "160"]) == 0
    data = image.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(data[16:20], "big") == 320 and int.from_bytes(data[20:24], "big") == 160


def test_missing_gds_fails(tmp_path, capsys):
    assert picture.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
    assert "no such GDS file" in capsys.readouterr().err
    assert not (tmp_path / "none.png").exists()


def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / "bad.gds").write_text("not a layout\n")
    assert picture.main([str(tmp_path / "bad.gds"), str(tmp_path / "bad.png")]) == 1
    assert "cannot read GDS" in capsys.readouterr().err


def test_two_top_cells_fail(tmp_path, capsys):
    assert picture.main([str(small(tmp_path / "two.gds", tops=2)), str(tmp_path / "two.png")]) == 1
    assert "2 top cells" in capsys.readouterr().err
