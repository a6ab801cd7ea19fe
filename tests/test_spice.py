import pytest

from rapid_reset import spice

DECK = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"


def test_run_gives_the_log_and_one_thread(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    text = spice.run(tmp_path, "run.sp", "run.log")
    assert "v(b) = 5.000000e-01" in text
    assert (tmp_path / ".spiceinit").read_text().endswith("set num_threads=1\n")


@pytest.mark.parametrize("old, new", [
    ("R2 b 0 1k", "M2 b 0 0 0 nosuchmodel w=1u l=1u"),
    ("op\nprint v(b)", "tran 1n 1u\nmeas tran x when v(b)=2\nprint x"),
])
def test_error_in_the_log_fails(tmp_path, old, new):
    (tmp_path / "run.sp").write_text(DECK.replace(old, new))
    with pytest.raises(ValueError, match="ngspice"):
        spice.run(tmp_path, "run.sp", "run.log")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ValueError):
        spice.run(tmp_path, "none.sp", "run.log")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="no such file"):
        spice.kit()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ValueError, match="PDK_ROOT is not set"):
        spice.kit()


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ValueError, match="not on PATH"):
        spice.kit()
