import io

import klayout.db as db
import pytest

from rapid_reset import cells, guard_ring, kit, ringcheck

RING = 600


def device_cell(kind="n", thick=True, ring=True, net="TIE", name="probe"):
    """One two-finger MOS and, around it, a closed tap ring of the right polarity."""
    layout = kit.new_layout()
    top = layout.create_cell(name)
    pcell = {("n", True): "nmosHV", ("p", True): "pmosHV", ("n", False): "nmos", ("p", False): "pmos"}[(kind, thick)]
    device = kit.pcell(layout, pcell, w="2u", l="1u", ng=2)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    if ring:
        inner = top.bbox().enlarged(500, 500)
        guard_ring.draw(top, "p" if kind == "n" else "n", inner, RING, net)
    return layout, top


def outer_ring(layout, top, kind, net):
    inner = top.bbox().enlarged(1000, 1000)
    return guard_ring.draw(top, kind, inner, RING, net)


def cut(top, layers, box):
    """Removes a box or region from the named layers of the top cell."""
    gap = box if isinstance(box, db.Region) else db.Region(box)
    for name in layers:
        index = kit.layer(top.layout(), name)
        remaining = db.Region(top.shapes(index)) - gap
        top.shapes(index).clear()
        top.shapes(index).insert(remaining)


def gap_box(top, outer):
    """A slot one grid step wide through the top side of the ring whose outer box is given."""
    x = outer.center().x // kit.GRID * kit.GRID
    return db.Box(x, outer.top - RING - 10, x + kit.GRID, outer.top + 10)


def run(layout, top, tmp_path, kinds=ringcheck.DEFAULT_KINDS):
    path = tmp_path / f"{top.name}.gds"
    layout.write(str(path))
    out = io.StringIO()
    failures = ringcheck.check(path, kinds, out)
    return failures, out.getvalue()


def ring_box(top):
    rings = [shape for shape in db.Region(top.shapes(kit.layer(top.layout(), "Activ.drawing"))).merged().each() if shape.holes()]
    return max(rings, key=lambda polygon: polygon.area()).bbox()


@pytest.mark.parametrize("kind, ring", [("n", "ptap ring TIE"), ("p", "ntap ring TIE")])
def test_closed_ring_passes(tmp_path, kind, ring):
    layout, top = device_cell(kind)
    failures, text = run(layout, top, tmp_path)
    assert failures == 0
    assert text.count("ok ") == 2 and text.count(ring) == 2


@pytest.mark.parametrize("layers", [("Activ.drawing", "Metal1.drawing"), ("Activ.drawing",), ("Metal1.drawing",)])
@pytest.mark.parametrize("kind", ["n", "p"])
def test_ring_one_grid_step_short_fails(tmp_path, kind, layers):
    layout, top = device_cell(kind)
    cut(top, layers, gap_box(top, ring_box(top)))
    failures, text = run(layout, top, tmp_path)
    assert failures == 2
    assert "no closed, labelled" in text


@pytest.mark.parametrize("kind", ["n", "p"])
def test_ring_without_label_fails(tmp_path, kind):
    layout, top = device_cell(kind)
    for name in ringcheck.LABEL_LAYERS:
        shapes = top.shapes(kit.layer(layout, name))
        for shape in [shape for shape in shapes.each() if shape.is_text()]:
            shapes.erase(shape)
    failures, text = run(layout, top, tmp_path)
    assert failures == 2
    assert "no label" in text


def test_ring_with_two_labels_fails(tmp_path):
    layout, top = device_cell("n")
    box = ring_box(top)
    top.shapes(kit.layer(layout, "Metal1.pin")).insert(db.Text("OTHER", db.Trans(db.Point(box.right - RING // 2, box.center().y))))
    failures, text = run(layout, top, tmp_path)
    assert failures == 2
    assert "several nets" in text


def test_ring_without_contacts_fails(tmp_path):
    layout, top = device_cell("n")
    box = ring_box(top)
    cut(top, ["Cont.drawing"], db.Region(db.Box(box)) - db.Region(box.enlarged(-RING, -RING)))
    failures, text = run(layout, top, tmp_path)
    assert failures == 2
    assert "without contacts" in text


def test_pmos_ring_outside_its_well_fails(tmp_path):
    layout, top = device_cell("p")
    box = ring_box(top)

    # the ring gets a well of its own, 1 um clear of the device's
    well = kit.layer(layout, "NWell.drawing")
    top.shapes(well).clear()
    margin = kit.dbu(kit.rule("NW_e"))
    annulus = db.Region(box.enlarged(margin, margin)) - db.Region(box.enlarged(-RING - margin, -RING - margin))
    top.shapes(well).insert(annulus)
    device_well = db.Region(top.begin_shapes_rec(well)) - annulus
    assert not device_well.is_empty() and (device_well & annulus).is_empty()

    failures, text = run(layout, top, tmp_path)
    assert failures == 2
    assert "outside the gate's own n-well" in text


def test_pmos_ring_with_no_well_fails(tmp_path):
    layout, top = device_cell("p")
    box = ring_box(top)
    well = kit.layer(layout, "NWell.drawing")
    top.shapes(well).clear()
    top.shapes(well).insert(box.enlarged(-RING - 200, -RING - 200))
    failures, text = run(layout, top, tmp_path)
    assert failures == 2
    assert "neither a ptap" in text


@pytest.mark.parametrize("kind", ["n", "p"])
def test_ring_of_the_wrong_polarity_fails(tmp_path, kind):
    layout, top = device_cell(kind, ring=False)
    inner = top.bbox().enlarged(500, 500)
    guard_ring.draw(top, kind, inner, RING, "TIE")
    failures, text = run(layout, top, tmp_path)
    assert failures == 2
    assert "ptap ring around" in text if kind == "n" else "ntap ring around" in text


@pytest.mark.parametrize("open_ring", ["inner", "outer"])
def test_one_closed_ring_of_two_is_enough(tmp_path, open_ring):
    layout, top = device_cell("n")
    inner = ring_box(top)
    outer = outer_ring(layout, top, "p", "VSS")
    cut(top, ["Activ.drawing", "Metal1.drawing"], gap_box(top, inner if open_ring == "inner" else outer))
    failures, text = run(layout, top, tmp_path)
    assert failures == 0
    assert ("ring VSS" in text) == (open_ring == "inner")


def test_two_open_rings_fail(tmp_path):
    layout, top = device_cell("n")
    inner = ring_box(top)
    outer = outer_ring(layout, top, "p", "VSS")
    cut(top, ["Activ.drawing", "Metal1.drawing"], gap_box(top, inner))
    cut(top, ["Activ.drawing", "Metal1.drawing"], gap_box(top, outer))
    failures, _ = run(layout, top, tmp_path)
    assert failures == 2


def test_cell_without_listed_devices_fails(tmp_path):
    layout = kit.new_layout()
    cell, _ = guard_ring.guard_ring(layout, "p", (0, 0, 5, 3), 0.6, "TIE", name="ring_only")
    failures, text = run(layout, cell, tmp_path)
    assert failures == 1
    assert "no gate of the listed kinds" in text


def test_unlisted_kind_is_not_checked(tmp_path):
    layout, top = device_cell("n", thick=False, ring=False)
    failures, text = run(layout, top, tmp_path)
    assert failures == 1 and "no gate of the listed kinds" in text
    failures, text = run(layout, top, tmp_path, kinds=("sg13_lv_nmos",))
    assert failures == 2 and "sg13_lv_nmos" in text


def test_unknown_kind_fails(tmp_path):
    layout, top = device_cell("n")
    failures, text = run(layout, top, tmp_path, kinds=("nokit_nmos",))
    assert failures == 1 and "unknown device kind" in text


def test_missing_gds_fails(tmp_path):
    out = io.StringIO()
    assert ringcheck.check(tmp_path / "absent.gds", out=out) == 1
    assert "no such GDS file" in out.getvalue()


def test_truncated_gds_fails(tmp_path):
    layout, top = device_cell("n")
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    path.write_bytes(path.read_bytes()[:path.stat().st_size // 2])
    out = io.StringIO()
    assert ringcheck.check(path, out=out) == 1
    assert "cannot read GDS" in out.getvalue()


def test_no_files_fails(capsys):
    assert ringcheck.main([]) == 1


def test_main_exit_follows_failures(tmp_path, capsys):
    layout, top = device_cell("n")
    good = tmp_path / "good.gds"
    layout.write(str(good))
    assert ringcheck.main([str(good)]) == 0
    assert ringcheck.main([str(good), str(tmp_path / "absent.gds")]) == 1
    assert "ringcheck FAIL: 2 cells, 1 failing" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["pair_n", "pair_p"])
def test_generated_pairs_pass(tmp_path, name):
    layout = kit.new_layout()
    cell, _ = cells.generate(layout, name)
    failures, text = run(layout, cell, tmp_path)
    assert failures == 0 and text.count("ok ") == 10


def test_cells_with_gates_are_listed(capsys):
    from rapid_reset.__main__ import main
    assert main(["list", "--gates"]) == 0
    listed = capsys.readouterr().out.split()
    assert {"pair_n", "pair_p", "mirror_n", "mirror_p"} <= set(listed)
    assert not {"cap_array", "res_string"} & set(listed)
