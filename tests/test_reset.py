import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from decks import ROOT
from rapid_reset import linearity, spice

CASES = Path(__file__).resolve().parent / "cases" / "reset"

# six charges of the CI form on 0.2 us/pC; in the limit cases the 2.5 pC width is moved by d, whose
# residual is 10/21 d, so d = inl * 3 us * 21/10 (1.01 % and 0.99 % of the 15 pC width)
CHARGES = np.linspace(2.5e-12, 15e-12, 6)
WIDTHS = CHARGES * 0.2e6


def post(path):
    return subprocess.run([sys.executable, "-m", "rapid_reset.linearity", str(path), "width_inl_pct"],
                          cwd=ROOT, capture_output=True, text=True)


def test_three_widths_match_the_hand_line():
    """Three equally spaced charges leave residuals d, -2d, d with d = (w1 - 2 w2 + w3) / 6."""
    widths = np.array([0.5e-6, 1.76e-6, 3.0e-6])
    found = linearity.inl(np.array([2.5e-12, 8.75e-12, 15e-12]), widths)
    hand = 2 * abs(widths[0] - 2 * widths[1] + widths[2]) / 6 / widths[2] * 100
    assert hand == pytest.approx(0.2222, abs=1e-4)
    assert found.pct == pytest.approx(hand, rel=1e-9)
    assert found.worst_at == 8.75e-12


@pytest.mark.parametrize("case, value", [("past_limit.txt", 1.01), ("under_limit.txt", 0.99)])
def test_width_inl_either_side_of_the_limit(case, value):
    done = post(CASES / case)
    assert done.returncode == 0, done.stderr
    assert f"width_inl_pct = {value:.3e}" in done.stdout
    assert "width_inl_pct_worst_at = 2.5e-12" in done.stdout


@pytest.mark.parametrize("first, last", [(0.03e-6, 0.01e-6), (0.01e-6, 0.03e-6)])
def test_larger_residual_wins_in_either_order(first, last):
    widths = WIDTHS.copy()
    widths[1] += first
    widths[4] += last
    found = linearity.inl(CHARGES, widths)
    slope, intercept = np.polyfit(CHARGES, widths, 1)
    residuals = np.abs(widths - (slope * CHARGES + intercept))
    assert found.pct == pytest.approx(100 * residuals.max() / widths[-1], rel=1e-9)
    assert found.worst_at == CHARGES[1 if first > last else 4]


@pytest.mark.parametrize("case, message", [
    ("missing_width.txt", "not a number in '1e-11 none'"),
    ("garbled.txt", "expected exactly two numbers"),
    ("nowhere.txt", "no such file"),
])
def test_missing_or_garbled_widths_fail(case, message):
    done = post(CASES / case)
    assert done.returncode == 2
    assert message in done.stderr
    assert "width_inl_pct =" not in done.stdout


# the bench's measurement on a source in place of the amplifier, comparator and sink: RST as given,
# the same for each of two charges

def measured(folder, rst):
    bench = (ROOT / "benches" / "reset.sp").read_text()
    control = bench[bench.index(".control"):]
    deck = "\n".join([
        "reset bench measurement on a made RST",
        ".param vdd=3.3 points=2 qin=2.5p tstart=100n",
        ".csparam count={points}", ".csparam tstart={tstart}", ".csparam half={vdd/2}",
        f"VRST rst 0 pwl({rst})", "RRST rst 0 1meg",
        "VOUT out 0 2.6", "ROUT out 0 1meg",
        "IQ 0 q pulse(0 {qin/1n} {tstart} 0.1n 0.1n 0.9n 1)", "RQ q 0 1",
        control,
    ])
    (folder / "measure.sp").write_text(deck)
    spice.run(folder, "measure.sp", "measure.log")
    return [line.split()[1] for line in (folder / "widths.txt").read_text().splitlines()]


@pytest.mark.parametrize("rst, widths", [
    ("0 0 0.3u 0 0.301u 3.3 0.6u 3.3 0.601u 0", "0.3e-6"),
    ("0 3.3 0.3u 3.3 0.301u 0 0.5u 0 0.501u 3.3 0.8u 3.3 0.801u 0", "none"),
    ("0 0 0.3u 0 0.301u 3.3", "none"),
    ("0 0 0.3u 0 0.301u 3.3 0.4u 3.3 0.401u 0 0.6u 0 0.601u 3.3 0.8u 3.3 0.801u 0", "none"),
    ("0 0", "none"),
], ids=["one pulse", "falls before it rises", "never falls", "two pulses", "no pulse"])
def test_only_one_whole_pulse_gives_a_width(tmp_path, rst, widths):
    found = measured(tmp_path, rst)
    assert len(found) == 2
    for value in found:
        if widths == "none":
            assert value == "none"
        else:
            assert float(value) == pytest.approx(float(widths), rel=1e-3)
