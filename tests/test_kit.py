import os
import subprocess
import sys

import pytest

from rapid_reset import kit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_unknown_kit_is_named():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.klayout_dir("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.klayout_dir()


def test_kit_missing_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="ihp-sg13g2 is missing"):
        kit.klayout_dir()


def test_missing_pcell_library(tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "python").mkdir(parents=True)
    environment = dict(os.environ, PDK_ROOT=str(tmp_path), PYTHONPATH=ROOT)
    run = subprocess.run([sys.executable, "-m", "rapid_reset", "build", "pair_n", "--out", str(tmp_path / "gds")],
                         capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert run.returncode != 0
    assert "PCell library SG13_dev is missing" in run.stderr
    assert not (tmp_path / "gds" / "pair_n.gds").exists()


def test_rules_and_layers():
    assert kit.rule("Cnt_a") == pytest.approx(0.16)
    assert kit.length("nmosHV_minL") == pytest.approx(0.45)
    assert kit.layer_table()["Metal1.pin"] == (8, 2)
    with pytest.raises(kit.KitError, match="Nope_a"):
        kit.rule("Nope_a")
    with pytest.raises(kit.KitError, match="Nope.drawing"):
        kit.layer(kit.new_layout(), "Nope.drawing")


def test_grid():
    assert kit.dbu(0.16) == 160
    assert kit.dbu(0.161) == 165
    assert kit.dbu(2.5) == 2500


def test_build_writes_gds(tmp_path):
    environment = dict(os.environ, PYTHONPATH=ROOT)
    run = subprocess.run([sys.executable, "-m", "rapid_reset", "build", "--out", str(tmp_path)],
                         capture_output=True, text=True, env=environment, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "pair_n.gds").stat().st_size > 0
    assert (tmp_path / "pair_p.gds").stat().st_size > 0


def test_build_unknown_cell(tmp_path):
    environment = dict(os.environ, PYTHONPATH=ROOT)
    run = subprocess.run([sys.executable, "-m", "rapid_reset", "build", "nocell", "--out", str(tmp_path)],
                         capture_output=True, text=True, env=environment, cwd=ROOT)
    assert run.returncode != 0 and "unknown cell nocell" in run.stderr


def test_library_loads_in_parallel_processes():
    # the kit's loader shares one temp file name between processes
    load = "from rapid_reset import kit; kit.new_layout()"
    runs = [subprocess.Popen([sys.executable, "-c", load], cwd=ROOT, stderr=subprocess.PIPE, text=True) for _ in range(6)]
    errors = [run.communicate()[1] for run in runs]
    assert [run.returncode for run in runs] == [0] * 6, "\n".join(errors)


def test_drc_rule_values():
    assert kit.drc_rule("LU_a") == pytest.approx(20.0)
    assert kit.drc_rule("Mim_gR") == pytest.approx(174800.0)
    with pytest.raises(kit.KitError, match="Nope_a"):
        kit.drc_rule("Nope_a")


def drc_files(root, library, default):
    folder = root / "ihp-sg13g2" / "libs.tech" / "klayout"
    (folder / "python" / "sg13g2_pycell_lib").mkdir(parents=True)
    (folder / "tech" / "drc" / "rule_decks").mkdir(parents=True)
    if library is not None:
        (folder / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json").write_text(library)
    if default is not None:
        (folder / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json").write_text(default)


def test_drc_defaults_override_the_library_values(monkeypatch, tmp_path):
    # the deck merges its defaults over the library's, so the defaults win where both give a rule
    drc_files(tmp_path, '{"drc_rules": {"LU_a": 15.0, "LU_b": 17.0}}', '{"drc_rules": {"LU_a": 20.0}}')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.drc_rules.__wrapped__() == {"LU_a": 20.0, "LU_b": 17.0}


@pytest.mark.parametrize("library, default, words", [
    ('{"drc_rules": {}}', None, "sg13g2_tech_default.json are missing"),
    (None, '{"drc_rules": {}}', "sg13g2_tech_mod.json are missing"),
    ('{"drc_rules": {}}', '{"drc_rules": {"LU_a": 2', "sg13g2_tech_default.json cannot be read"),
    ('{"techParams": {}}', '{"drc_rules": {}}', "sg13g2_tech_mod.json cannot be read"),
])
def test_missing_or_garbled_drc_values_are_kit_errors(monkeypatch, tmp_path, library, default, words):
    drc_files(tmp_path, library, default)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=words):
        kit.drc_rules.__wrapped__()


def test_drc_rule_that_is_not_a_number(monkeypatch):
    monkeypatch.setattr(kit, "drc_rules", lambda kit=None: {"LU_a": "20"})
    with pytest.raises(kit.KitError, match="LU_a"):
        kit.drc_rule("LU_a")
