import io
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from layout import labels
from rapid_reset import diff_pair, kit, sizecheck

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "sizecheck"
RESULT = ROOT / "sizing" / "result.toml"
SIZES = {key: tomllib.loads(RESULT.read_text())["sizes"][key] for key in sizecheck.KEYS}


def draw(path, pairs=((84, "IN", "VREF"),), kind="p", subcell_label=None):
    """A top cell named like the file with one pair per entry (fingers, G1 labels, G2 labels[, finger um[, length um]])."""
    layout = kit.new_layout()
    top = layout.create_cell(path.stem)
    for number, entry in enumerate(pairs):
        fingers, first, second, finger, length = entry + (10.0, 0.5)[len(entry) - 3:]
        cell, _ = diff_pair.diff_pair(layout, kind, w=fingers * finger, l=length, fingers=fingers,
                                      name=f"pair{number}", ring_net="TAIL")
        shift = db.Vector(0, number * 40000)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(shift)))
        pins = labels(cell, "Metal1")
        for names, pin in ((first, "G1"), (second, "G2")):
            for net in (names or "").split():
                top.shapes(kit.layer(layout, "Metal1.pin")).insert(db.Text(net, db.Trans(pins[pin] + shift)))
        if subcell_label:
            cell.shapes(kit.layer(layout, "Metal1.pin")).insert(db.Text(subcell_label, db.Trans(pins["G1"])))
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("sizecheck")


@pytest.fixture(scope="module")
def sized(folder):
    return draw(folder / "csa.gds")


def result(tmp_path, **changes):
    """A copy of the committed sizes with some replaced; None drops a key."""
    values = {**SIZES, **changes}
    path = tmp_path / "result.toml"
    path.write_text("[sizes]\n" + "".join(f"{key} = {json.dumps(value)}\n" for key, value in values.items() if value is not None))
    return path


def run(gds, result_path, cell=None):
    out = io.StringIO()
    passed = sizecheck.check(gds, result_path, cell, out)
    return passed, out.getvalue()


def test_committed_result_passes(sized):
    passed, text = run(sized, RESULT)
    assert passed, text
    assert text.count("ok ") == 8 and "FAIL" not in text
    assert "IN   fingers          84   result 84" in text


def test_pair_reports_both_sides(sized):
    sides = sizecheck.pair(sized)
    assert [(side.net, side.fingers, side.finger_um, side.length_um, side.width_um) for side in sides] == [
        ("IN", 84, 10.0, 0.5, 840.0), ("VREF", 84, 10.0, 0.5, 840.0)]


def test_committed_result_draws_within_the_kit(tmp_path):
    assert run(draw(tmp_path / "csa.gds"), RESULT)[0]


def test_fewer_fingers_in_the_layout_fail(folder):
    passed, text = run(draw(folder / "short.gds", pairs=((40, "IN", "VREF"),)), RESULT)
    assert not passed
    assert "FAIL IN   fingers          40   result 84" in text and "FAIL VREF width_um" in text


@pytest.mark.parametrize("fingers", [83, 85])
def test_one_finger_off_fails(sized, tmp_path, fingers):
    passed, text = run(sized, result(tmp_path, pair_fingers=fingers))
    assert not passed
    assert text.count("FAIL") == 2 and f"FAIL IN   fingers          84   result {fingers}" in text


@pytest.mark.parametrize("key, value, ok", [
    ("pair_finger_um", 10.005, False), ("pair_finger_um", 9.995, False), ("pair_finger_um", 10.002, True),
    ("pair_length_um", 0.505, False), ("pair_length_um", 0.495, False), ("pair_length_um", 0.502, True),
    ("pair_width_um", 840.0011, False), ("pair_width_um", 839.9989, False),
    ("pair_width_um", 840.001, True), ("pair_width_um", 839.999, True),
])
def test_limits(sized, tmp_path, key, value, ok):
    passed, text = run(sized, result(tmp_path, **{key: value}))
    assert passed == ok, text
    assert text.count("FAIL") == (0 if ok else 2) and (ok or f"FAIL VREF {key.removeprefix('pair_')}" in text)


@pytest.mark.parametrize("first, second", [(84, 40), (40, 84)])
def test_unequal_sides_fail(folder, first, second):
    gds = draw(folder / f"unequal{first}.gds", pairs=((first, "IN", None), (second, None, "VREF")))
    passed, text = run(gds, RESULT)
    assert not passed
    assert f"the sides differ, IN {first} x 10/0.5 um, VREF {second} x 10/0.5 um" in text


@pytest.mark.parametrize("extra, problem", [
    ((4, "IN", "VREF", 8.0), "the fingers on IN differ, W [8.0, 10.0] um, L [0.5] um"),
    ((4, "IN", "VREF", 10.0, 0.55), "the fingers on IN differ, W [10.0] um, L [0.5, 0.55] um"),
])
def test_unequal_fingers_fail(folder, extra, problem):
    passed, text = run(draw(folder / "mixed.gds", pairs=((84, "IN", "VREF"), extra)), RESULT)
    assert not passed and problem in text


@pytest.mark.parametrize("name, problem", [
    ("absent.toml", "absent.toml: no such result file"),
    ("garbled.toml", "garbled.toml: not valid TOML"),
])
def test_unreadable_result_fails(sized, name, problem):
    passed, text = run(sized, CASES / name)
    assert not passed and problem in text


@pytest.mark.parametrize("key", sizecheck.KEYS)
def test_result_key_missing_fails(sized, tmp_path, key):
    passed, text = run(sized, result(tmp_path, **{key: None}))
    assert not passed and f"result.toml: [sizes] has no {key}" in text


@pytest.mark.parametrize("value", ["14.5", True])
def test_result_value_not_a_number_fails(sized, tmp_path, value):
    passed, text = run(sized, result(tmp_path, pair_finger_um=value))
    assert not passed and "pair_finger_um" in text and "is not a number" in text


def test_missing_gds_fails(tmp_path):
    passed, text = run(tmp_path / "csa.gds", RESULT)
    assert not passed and "csa.gds: no such GDS file" in text


def test_truncated_gds_fails(sized, tmp_path):
    path = tmp_path / "csa.gds"
    path.write_bytes(sized.read_bytes()[:sized.stat().st_size // 2])
    passed, text = run(path, RESULT)
    assert not passed and "cannot read GDS" in text


@pytest.mark.parametrize("pairs, subcell_label, problem", [
    (((84, None, "VREF"),), None, "no net labelled IN"),
    (((84, None, "VREF"),), "IN", "no net labelled IN"),
    (((84, "IN", None),), None, "no net labelled VREF"),
    (((84, "IN", "IN"),), None, "no net labelled VREF"),
    (((84, "IN VREF", "VREF"),), None, "IN and VREF are one net"),
])
def test_cell_without_the_pair_fails(folder, pairs, subcell_label, problem):
    passed, text = run(draw(folder / "labels.gds", pairs=pairs, subcell_label=subcell_label), RESULT)
    assert not passed and f"labels.gds cell labels: {problem}" in text


def test_nmos_pair_is_not_the_pair(tmp_path):
    passed, text = run(draw(tmp_path / "nmos.gds", pairs=((4, "IN", "VREF", 10.0),), kind="n"), RESULT)
    assert not passed and "no sg13_hv_pmos gate on IN" in text


def test_dummies_alone_are_not_the_pair(folder):
    gds = draw(folder / "dummies.gds", pairs=((84, None, "VREF"),))
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("dummies")
    pair_cell = layout.cell("pair0")
    tail = {shape.text_string: shape.text_pos for shape in pair_cell.shapes(kit.layer(layout, "Metal2.pin")).each() if shape.is_text()}["S"]
    top.shapes(kit.layer(layout, "Metal2.pin")).insert(db.Text("IN", db.Trans(tail)))
    layout.write(str(gds))
    passed, text = run(gds, RESULT)
    assert not passed and "no sg13_hv_pmos gate on IN" in text


def test_cell_option(sized):
    assert run(sized, RESULT, cell="csa")[0]
    passed, text = run(sized, RESULT, cell="absent")
    assert not passed and "csa.gds: no cell absent" in text


def test_command_line_exit_codes(sized, tmp_path, capsys):
    assert sizecheck.main([str(sized), str(RESULT)]) == 0
    assert capsys.readouterr().out.endswith("sizecheck: PASS\n")
    assert sizecheck.main([str(sized), str(result(tmp_path, pair_length_um=0.505))]) == 1
    assert capsys.readouterr().out.endswith("sizecheck: FAIL\n")
    assert sizecheck.main([str(tmp_path / "csa.gds"), str(RESULT)]) == 1
    assert "no such GDS file" in capsys.readouterr().out


def test_module_runs(sized):
    done = subprocess.run([sys.executable, "-m", "rapid_reset.sizecheck", str(sized), str(RESULT)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0 and done.stdout.endswith("sizecheck: PASS\n"), done.stdout + done.stderr
