import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from rapid_reset import linearity

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "linearity"

# six charges, 0.25 pC apart, on y = 1e12 x
COUNT = 6
UNIT = 0.25e-12
CHARGES = np.arange(1, COUNT + 1) * UNIT


def ideal_steps():
    return np.arange(1, COUNT + 1) * 0.25


def moved(moves):
    """Steps on the ideal line with the points (1 to 6) moved by the given volts."""
    steps = ideal_steps()
    for point, volts in moves.items():
        steps[point - 1] += volts
    return steps


def exact_residuals(moves):
    """Residuals of the moved points from their least-squares line, in exact arithmetic.

    The ideal line is fitted exactly, so the residuals are those of the moves alone, r = (I - H) d.
    For x in steps of one unit, H[i][j] = 1/n + (i - m)(j - m) / Sxx with m the mean point number.
    """
    points = range(1, COUNT + 1)
    mean = Fraction(sum(points), COUNT)
    sxx = sum((point - mean) ** 2 for point in points)
    moves = {point: Fraction(volts).limit_denominator(10**6) for point, volts in moves.items()}
    residuals = []
    for i in points:
        pulled = sum((Fraction(1, COUNT) + (i - mean) * (j - mean) / sxx) * volts for j, volts in moves.items())
        residuals.append(moves.get(i, 0) - pulled)
    return residuals


def expected(moves):
    residuals = exact_residuals(moves)
    largest = max(abs(residual) for residual in residuals)
    worst = max(point for point, residual in enumerate(residuals, 1) if abs(residual) == largest)
    full_scale = Fraction(COUNT, 4) + Fraction(moves.get(COUNT, 0)).limit_denominator(10**6)
    return float(100 * largest / abs(full_scale)), worst * UNIT


def write(tmp_path, text, name="points.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def points_text(x, y):
    return "".join(f"{charge:.6g} {step:.6g}\n" for charge, step in zip(x, y))


# one known residual

def test_leverage_of_the_moved_point_is_as_expected():
    # point 3 of six, 3 mV: h33 = 1/6 + (3 - 3.5)^2 / 17.5 = 19/105, so its residual is 86/105 of the move
    residuals = exact_residuals({3: 0.003})
    assert residuals[2] == Fraction(3, 1000) * Fraction(86, 105)
    assert max(abs(residual) for residual in residuals[:2] + residuals[3:]) == Fraction(3, 1000) * Fraction(5, 21)


@pytest.mark.parametrize("point", range(1, COUNT + 1))
@pytest.mark.parametrize("volts", [0.003, -0.003])
def test_one_moved_point_gives_its_residual(point, volts):
    pct, worst_at = expected({point: volts})
    result = linearity.inl(CHARGES, moved({point: volts}))
    assert result.pct == pytest.approx(pct, rel=1e-9)
    assert result.worst_at == pytest.approx(worst_at, rel=1e-12)
    assert result.worst_at == pytest.approx(point * UNIT, rel=1e-12)
    assert linearity.inl_pct(CHARGES, moved({point: volts})) == result.pct


def test_moved_point_three_by_hand():
    result = linearity.inl(CHARGES, moved({3: 0.003}))
    assert result.pct == pytest.approx(100 * 0.003 * 86 / 105 / 1.5, rel=1e-9)
    assert result.worst_at == pytest.approx(0.75e-12)


def test_ideal_line_is_fitted_exactly():
    slope, intercept = linearity.fit(CHARGES, ideal_steps())
    assert slope == pytest.approx(1e12, rel=1e-12)
    assert intercept == pytest.approx(0, abs=1e-12)
    assert linearity.inl_pct(CHARGES, ideal_steps()) == pytest.approx(0, abs=1e-10)


def test_fit_matches_polyfit():
    steps = moved({2: 0.004, 5: -0.001})
    assert linearity.fit(CHARGES, steps) == pytest.approx(tuple(np.polyfit(CHARGES, steps, 1)), rel=1e-9, abs=1e-12)


# the larger of two residuals

@pytest.mark.parametrize("moves, worst", [
    ({2: 0.002, 5: 0.005}, 5),
    ({2: 0.005, 5: 0.002}, 2),
    ({1: 0.001, 4: 0.004}, 4),
    ({1: 0.004, 4: 0.001}, 1),
])
def test_larger_of_two_residuals_wins(moves, worst):
    pct, worst_at = expected(moves)
    assert worst_at == pytest.approx(worst * UNIT)
    result = linearity.inl(CHARGES, moved(moves))
    assert result.pct == pytest.approx(pct, rel=1e-9)
    assert result.worst_at == pytest.approx(worst * UNIT, rel=1e-12)


@pytest.mark.parametrize("moves, worst", [
    ({2: 0.002, 5: -0.005}, 5),
    ({2: -0.005, 5: 0.002}, 2),
    ({3: -0.004, 4: 0.003}, 3),
    ({3: 0.003, 4: -0.004}, 4),
])
def test_sign_of_the_residual_does_not_matter(moves, worst):
    pct, _ = expected(moves)
    result = linearity.inl(CHARGES, moved(moves))
    assert result.pct > 0
    assert result.pct == pytest.approx(pct, rel=1e-9)
    assert result.worst_at == pytest.approx(worst * UNIT, rel=1e-12)


def test_falling_steps_give_the_same_figure():
    steps = moved({2: 0.002, 5: -0.005})
    rising = linearity.inl(CHARGES, steps)
    falling = linearity.inl(CHARGES, -steps)
    assert falling.pct == pytest.approx(rising.pct, rel=1e-12)
    assert falling.worst_at == rising.worst_at


def test_scale_is_y_at_the_largest_x_not_the_largest_y():
    # flat line at 3, residuals of 1 everywhere, so 1 over the last y of 2
    assert linearity.inl_pct([1, 2, 3, 4], [2, 4, 4, 2]) == pytest.approx(50)
    assert linearity.inl_pct([4, 1, 3, 2], [2, 2, 4, 4]) == pytest.approx(50)


def test_equal_residuals_go_to_the_larger_x():
    # the parabola's residuals at both ends are equal by symmetry
    x = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    y = 10 + (x - 3) ** 2
    assert linearity.inl(x, y).worst_at == 5.0
    assert linearity.inl(x[::-1], y[::-1]).worst_at == 5.0


# order of the points

@pytest.mark.parametrize("order", [[5, 4, 3, 2, 1, 0], [2, 0, 5, 1, 4, 3], [0, 1, 2, 3, 5, 4]])
def test_point_order_does_not_matter(order):
    steps = moved({2: 0.002, 5: -0.005})
    in_order = linearity.inl(CHARGES, steps)
    shuffled = linearity.inl(CHARGES[order], steps[order])
    assert shuffled == in_order
    assert linearity.fit(CHARGES[order], steps[order]) == linearity.fit(CHARGES, steps)


def test_file_order_is_kept_and_does_not_matter(tmp_path):
    steps = moved({4: 0.003})
    order = [3, 0, 5, 2, 1, 4]
    x, y = linearity.read_points(write(tmp_path, points_text(CHARGES[order], steps[order])))
    assert x == pytest.approx(CHARGES[order], rel=1e-6)
    assert y == pytest.approx(steps[order], rel=1e-6)
    assert linearity.inl(x, y) == linearity.inl(*linearity.read_points(write(tmp_path, points_text(CHARGES, steps), "sorted.txt")))


# files as ngspice writes them

def test_ngspice_echo_file_is_read():
    x, y = linearity.read_points(CASES / "compressed_6.txt")
    assert x == pytest.approx([0.1e-12, 0.38e-12, 0.66e-12, 0.94e-12, 1.22e-12, 1.5e-12])
    assert y[0] == -0.09996 and y[-1] == -1.491


def test_compressed_sweep_by_hand():
    # step = -q (1 - 0.004 q) in pC and V; the q^2 term leaves 0.004 * 0.28^2 * 10/3 V at both ends
    result = linearity.inl(*linearity.read_points(CASES / "compressed_6.txt"))
    assert result.pct == pytest.approx(100 * 0.004 * 0.28**2 * 10 / 3 / 1.491, rel=2e-3)
    assert result.worst_at in (pytest.approx(0.1e-12), pytest.approx(1.5e-12))


@pytest.mark.parametrize("text", ["1.5E-12 1.49601\n", "+1.5e-12 .5\n", "1.5e-12\t-1\r\n", "15e-13 1.\n"])
def test_number_forms_are_read(tmp_path, text):
    x, y = linearity.read_points(write(tmp_path, "1e-13 0.1\n2e-13 0.2\n" + text))
    assert len(x) == 3 and np.all(np.isfinite(y))


# refused inputs

def test_two_points_are_refused_and_three_are_enough(tmp_path):
    with pytest.raises(ValueError, match=r"points.txt: 2 points, at least 3"):
        linearity.read_points(write(tmp_path, "1e-13 0.1\n2e-13 0.2\n"))
    x, y = linearity.read_points(write(tmp_path, "1e-13 0.1\n2e-13 0.2\n3e-13 0.3\n"))
    assert linearity.inl_pct(x, y) == pytest.approx(0, abs=1e-9)
    with pytest.raises(ValueError, match="2 points, at least 3"):
        linearity.fit([1, 2], [1, 2])
    with pytest.raises(ValueError, match="2 points, at least 3"):
        linearity.inl_pct([1, 2], [1, 2])


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ValueError, match=r"absent.txt: no such file"):
        linearity.read_points(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n", "  \n\t\n"])
def test_empty_file_is_refused(tmp_path, text):
    with pytest.raises(ValueError, match=r"points.txt: empty file"):
        linearity.read_points(write(tmp_path, text))


def test_folder_and_binary_file_are_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        linearity.read_points(tmp_path)
    path = tmp_path / "points.raw"
    path.write_bytes(b"\xff\xfe\x00binary")
    with pytest.raises(ValueError, match="not a text file"):
        linearity.read_points(path)


@pytest.mark.parametrize("line, message", [
    ("1.4e-12 1.39x", "not a number"),
    ("1.4e-12 1,39", "not a number"),
    ("1.4e-12 1_39", "not a number"),
    ("q = 1.4e-12", "expected exactly two numbers"),
    ("1.4e-12 1.39 0.01", "expected exactly two numbers"),
    ("1.4e-12", "expected exactly two numbers"),
    ("", "expected exactly two numbers"),
])
def test_garbled_line_is_refused_with_its_number(tmp_path, line, message):
    path = write(tmp_path, f"1e-13 0.1\n2e-13 0.2\n{line}\n1.5e-12 1.5\n")
    with pytest.raises(ValueError, match=rf"points.txt line 3: {message}"):
        linearity.read_points(path)


@pytest.mark.parametrize("line", ["1.4e-12 nan", "1.4e-12 NaN", "nan 1.39", "1.4e-12 inf", "1.4e-12 -INF"])
def test_not_finite_value_is_refused(tmp_path, line):
    with pytest.raises(ValueError, match=r"points.txt line 2: value is not finite"):
        linearity.read_points(write(tmp_path, f"1e-13 0.1\n{line}\n1.5e-12 1.5\n"))


@pytest.mark.parametrize("case, message", [
    ("missing_step.txt", "line 1: expected exactly two numbers"),
    ("minus_inf.txt", "line 1: value is not finite"),
    ("vector_step.txt", "line 1: expected exactly two numbers"),
])
def test_ngspice_failures_are_refused(case, message):
    with pytest.raises(ValueError, match=f"{case} {message}"):
        linearity.read_points(CASES / case)


def test_not_finite_value_is_refused_by_the_fit():
    with pytest.raises(ValueError, match="not finite"):
        linearity.fit([1, 2, 3], [1, float("nan"), 3])
    with pytest.raises(ValueError, match="not finite"):
        linearity.inl_pct([1, 2, float("inf")], [1, 2, 3])


def test_all_x_equal_is_refused_and_one_different_is_enough(tmp_path):
    x, y = [1e-12] * 3, [1.0, 1.1, 1.2]
    with pytest.raises(ValueError, match="all x values are equal"):
        linearity.fit(x, y)
    with pytest.raises(ValueError, match="all x values are equal"):
        linearity.inl_pct(x, y)
    slope, intercept = linearity.fit([1e-12, 1e-12, 1.1e-12], [1.0, 1.2, 1.2])
    # the line runs through (1e-12, 1.1) and (1.1e-12, 1.2)
    assert slope == pytest.approx(1e12) and intercept == pytest.approx(0.1)


def test_repeated_x_in_a_file_is_refused(tmp_path):
    path = write(tmp_path, "1e-13 0.1\n2e-13 0.2\n3e-13 0.3\n1E-13 0.1\n")
    with pytest.raises(ValueError, match=r"line 4: x = 1E-13 repeats line 1"):
        linearity.read_points(path)


def test_repeated_largest_x_is_refused():
    with pytest.raises(ValueError, match="several points at the largest x"):
        linearity.inl_pct([1, 2, 3, 3], [1, 2, 3, 3.1])


def test_zero_step_at_the_largest_x_is_refused():
    with pytest.raises(ValueError, match="y at the largest x .* is zero"):
        linearity.inl_pct([1, 2, 3], [0.2, 0.1, 0.0])
    assert linearity.inl_pct([1, 2, 3], [0.2, 0.1, 1e-9]) > 0


def test_unequal_lengths_are_refused():
    with pytest.raises(ValueError, match="equal length"):
        linearity.fit([1, 2, 3, 4], [1, 2, 3])


# command line

FIGURE = re.compile(r"inl_pct = -?\d\.\d{3}e[+-]\d\d")


def test_command_line_prints_the_figure_and_where(tmp_path, capsys):
    path = write(tmp_path, points_text(CHARGES, moved({2: 0.002, 5: 0.005})))
    assert linearity.main([str(path), "inl_pct"]) == 0
    out = capsys.readouterr()
    lines = out.out.splitlines()
    assert len(lines) == 2 and out.err == ""
    assert FIGURE.fullmatch(lines[0])
    assert float(lines[0].split(" = ")[1]) == pytest.approx(expected({2: 0.002, 5: 0.005})[0], rel=1e-3)
    assert lines[1] == "inl_pct_worst_at = 1.25e-12"


def test_command_line_reads_relative_paths_in_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path, points_text(CHARGES, moved({3: 0.003})))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main(["points.txt", "width_inl_pct"]) == 0
    assert capsys.readouterr().out.splitlines() == ["width_inl_pct = 1.638e-01", "width_inl_pct_worst_at = 7.5e-13"]


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "empty file"),
    ("1e-13 0.1\n2e-13 nan\n3e-13 0.3\n", "line 2: value is not finite"),
    ("1e-12 0.1\n2e-12 0.2\n", "2 points"),
    ("1e-12 0.1\n1.0e-12 0.2\n10e-13 0.3\n", "line 2: x = 1.0e-12 repeats line 1"),
    ("1e-13 0.1\n2e-13 0.2\n3e-13 0\n", "is zero"),
])
def test_command_line_exits_2_on_bad_input(tmp_path, capsys, text, message):
    path = tmp_path / "points.txt"
    if text is not None:
        path.write_text(text)
    assert linearity.main([str(path), "inl_pct"]) == 2
    out = capsys.readouterr()
    assert out.out == ""
    assert len(out.err.splitlines()) == 1
    assert out.err.startswith(f"linearity: {path}") and message in out.err


def test_command_line_refuses_a_bad_name(tmp_path, capsys):
    path = write(tmp_path, points_text(CHARGES, ideal_steps()))
    assert linearity.main([str(path), "inl pct"]) == 2
    assert "not a figure name" in capsys.readouterr().err


def test_command_line_refuses_missing_arguments(capsys):
    with pytest.raises(SystemExit) as stop:
        linearity.main(["points.txt"])
    assert stop.value.code == 2


def test_module_runs_as_a_post_script(tmp_path):
    good = write(tmp_path, points_text(CHARGES, moved({3: 0.003})))
    run = subprocess.run([sys.executable, "-m", "rapid_reset.linearity", str(good), "inl_pct"],
                         cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert run.returncode == 0 and run.stderr == ""
    assert run.stdout.splitlines() == ["inl_pct = 1.638e-01", "inl_pct_worst_at = 7.5e-13"]

    run = subprocess.run([sys.executable, "-m", "rapid_reset.linearity", str(CASES / "missing_step.txt"), "inl_pct"],
                         cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert run.returncode == 2 and run.stdout == ""
    assert len(run.stderr.splitlines()) == 1 and "missing_step.txt line 1" in run.stderr
