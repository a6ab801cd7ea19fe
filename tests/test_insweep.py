import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rapid_reset import insweep

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.005


def write(tmp_path, currents_na, name="in_sweep.txt"):
    """A sweep file as wrdata writes it, IN rising from 0 V in 5 mV steps, currents in nA."""
    voltages = np.arange(len(currents_na)) * STEP
    path = tmp_path / name
    path.write_text("".join(f" {volts:.10e}  {na * 1e-9:.10e} \n" for volts, na in zip(voltages, currents_na)))
    return path


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def run(path, capsys):
    code = insweep.main([str(path)])
    out = capsys.readouterr()
    return code, figures(out.out), out.err


# one zero

def test_one_zero_is_interpolated(tmp_path, capsys):
    code, result, err = run(write(tmp_path, [1.2, 1.1, 1.1, 1.0, -3.0, -1.2, -1.2]), capsys)
    assert code == 0 and err == ""
    assert result["in_zeros"] == 1
    assert result["in_zero_v"] == pytest.approx(3 * STEP + STEP / 4, abs=1e-4)
    assert result["in_least_na"] == pytest.approx(1.1)
    assert result["in_restoring"] == 1


def test_falling_sweep_is_refused(tmp_path, capsys):
    path = tmp_path / "in_sweep.txt"
    path.write_text("0.01 -1e-9\n0.005 1e-9\n0 1e-9\n")
    code, result, err = run(path, capsys)
    assert code == 2 and result == {}
    assert f"{path} line 2" in err and "does not rise" in err


def test_exact_zero_sample_counts_once(tmp_path, capsys):
    code, result, _ = run(write(tmp_path, [1.3, 1.2, 0.0, -1.0, -1.25]), capsys)
    assert code == 0
    assert result["in_zeros"] == 1
    assert result["in_zero_v"] == pytest.approx(2 * STEP)
    assert result["in_least_na"] == pytest.approx(1.25)
    assert result["in_restoring"] == 1


def test_run_of_exact_zeros_counts_once():
    found = insweep.zeros(np.arange(6) * STEP, np.array([1.0, 0.0, 0.0, 0.0, -1.0, -1.0]))
    assert len(found) == 1 and found[0].volts == pytest.approx(2 * STEP)


# least current away from the zero

@pytest.mark.parametrize("currents, least", [
    ([1.05, 1.2, 0.2, -0.1, -1.2, -1.15], 1.05),
    ([1.15, 1.2, 0.2, -0.1, -1.2, -1.1], 1.1),
])
def test_least_current_at_either_end(tmp_path, capsys, currents, least):
    code, result, _ = run(write(tmp_path, currents), capsys)
    assert code == 0 and result["in_least_na"] == pytest.approx(least)


# states the sweep must not hide

def test_three_zeros_fail_and_are_listed(tmp_path, capsys):
    code, result, err = run(write(tmp_path, [1.0, -1.0, -1.0, 1.0, 1.0, -1.0]), capsys)
    assert code == 1
    assert result == {"in_zeros": 3}
    assert "3 zeros" in err and "0.0025, 0.0125, 0.0225 V" in err


def test_no_zero_fails(tmp_path, capsys):
    path = write(tmp_path, [1.2, 1.1, 1.0, 1.1])
    code, result, err = run(path, capsys)
    assert code == 1 and result == {"in_zeros": 0}
    assert str(path) in err and "no zero" in err


def test_current_the_wrong_way_is_not_restoring(tmp_path, capsys):
    code, result, _ = run(write(tmp_path, [-1.0, -1.1, 1.1, 1.0]), capsys)
    assert code == 0 and result["in_zeros"] == 1 and result["in_restoring"] == 0


# refused files

@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "empty file"),
    ("0 1e-9\n0.005 1e-9x\n0.01 -1e-9\n", "line 2: not a number"),
])
def test_bad_file_is_refused(tmp_path, capsys, text, message):
    path = tmp_path / "in_sweep.txt"
    if text is not None:
        path.write_text(text)
    code, result, err = run(path, capsys)
    assert code == 2 and result == {}
    assert err.startswith(f"insweep: {path}") and message in err


def test_module_runs_as_a_post_script(tmp_path):
    path = write(tmp_path, [1.1, 1.1, -1.1, -1.1])
    done = subprocess.run([sys.executable, "-m", "rapid_reset.insweep", "in_sweep.txt"], cwd=ROOT,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True, timeout=30)
    assert done.returncode == 0 and done.stderr == ""
    assert done.stdout.splitlines() == ["in_zeros = 1", "in_zero_v = 0.0075", "in_least_na = 1.1", "in_restoring = 1"]
