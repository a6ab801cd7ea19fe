import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rapid_reset import loopgain

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "loopgain"

# the two-pole case: T0 = gm R1 Cf/(Cf + Cin), one pole at R1 C1 and one at RO (CL + Cf Cin/(Cf + Cin))
T0 = 1e-3 * 1e6 * 0.5
F1 = 1 / (2 * math.pi * 1e6 * 15.9155e-12)
F2 = 1 / (2 * math.pi * 10e3 * (1e-12 + 0.5e-12))


def two_pole_margin(t0, f1, f2):
    """Crossover and phase margin of t0 / ((1 + jf/f1)(1 + jf/f2)) from the quadratic in f^2."""
    a = 1 / (f1 * f1 * f2 * f2)
    b = 1 / (f1 * f1) + 1 / (f2 * f2)
    c = 1 - t0 * t0
    square = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    crossover = math.sqrt(square)
    return crossover, 180 - math.degrees(math.atan(crossover / f1)) - math.degrees(math.atan(crossover / f2))


def sweep(points_per_decade=50, start=100.0, stop=1e10):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * points_per_decade)) + 1)


def poles(f, t0, *corners):
    t = np.full(f.shape, t0, dtype=complex)
    for corner in corners:
        t = t / (1 + 1j * f / corner)
    return t


def shaped(f, gain_db, phase_deg):
    """A loop gain with the given gain (dB) and phase (degrees) at each frequency."""
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* no models\n.temp 27\n")
    return path


# the method on a two-pole loop in ngspice

def test_two_pole_loop_in_ngspice_gives_the_formula(tmp_path):
    f, t = loopgain.simulate(CASES / "two_pole.sp", "two_pole", "OUT", ["CF"], tmp_path,
                             header(tmp_path), CASES / "two_pole.spice")
    found = loopgain.margins(f, t)
    crossover, margin = two_pole_margin(T0, F1, F2)
    assert found.phase_margin_deg == pytest.approx(margin, abs=0.5)
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert found.unity_crossings == 1
    assert found.gain_margin_db is None
    assert np.max(np.abs(t / poles(f, T0, F1, F2) - 1)) < 1e-3


def test_voltage_injection_alone_is_not_the_loop_gain(tmp_path):
    # RO and the capacitive load make the break far from ideal, so the current run matters
    loopgain.simulate(CASES / "two_pole.sp", "two_pole", "OUT", ["CF"], tmp_path,
                      header(tmp_path), CASES / "two_pole.spice")
    f, (vx, vy) = loopgain._read_complex(tmp_path / loopgain.VOLTAGE_FILE, 2)
    assert np.max(np.abs(-vy / vx / poles(f, T0, F1, F2) - 1)) > 1


def test_command_without_gain_margin_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header(tmp_path)),
                       SIGNOFF_NETLIST=str(CASES / "two_pole.spice"))
    done = subprocess.run([sys.executable, "-m", "rapid_reset.loopgain", "run", str(CASES / "two_pole.sp"), "two_pole", "OUT", "CF"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 2
    assert "phase_margin_deg = " in done.stdout
    assert "no gain margin" in done.stderr
    assert (tmp_path / loopgain.GAIN_FILE).is_file()


def test_command_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "rapid_reset.loopgain", "run", str(CASES / "two_pole.sp"), "two_pole", "OUT", "CF"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 2
    assert "SIGNOFF_DIR is not set" in done.stderr


def test_frontend_bench_breaks_the_amplifier_schematic():
    config = tomllib.loads((ROOT / "signoff" / "frontend.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "loop")
    words = shlex.split(bench["command"])
    deck, cell, net, *instances = words[words.index("run") + 1:words.index("--with")]
    neighbours = words[words.index("--with") + 1:]
    assert neighbours == ["cells/comparator.spice", "cells/sink.spice"]
    broken = loopgain.break_loop((ROOT / "cells" / f"{cell}.spice").read_text(), cell, net, instances)
    assert re.search(r"^XCF1 IN FB cap_cmim", broken, re.MULTILINE)
    assert re.search(r"^XMKA KA FB KT VDD", broken, re.MULTILINE)
    assert re.search(r"^XM5 OUT N2 VSS VSS", broken, re.MULTILINE)
    assert loopgain.injection_nodes((ROOT / deck).read_text()) == ("fb", "out")


# margins on a known loop

@pytest.mark.parametrize("t0, f1, f2", [(500, 1e4, 1e7), (1000, 1e3, 3e6), (100, 1e5, 1e8)])
def test_two_pole_margin_matches_the_formula(t0, f1, f2):
    f = sweep()
    found = loopgain.margins(f, poles(f, t0, f1, f2))
    crossover, margin = two_pole_margin(t0, f1, f2)
    assert found.phase_margin_deg == pytest.approx(margin, abs=0.05)
    assert found.crossover_hz == pytest.approx(crossover, rel=0.002)
    assert found.gain_margin_db is None


def test_three_equal_poles_give_the_known_gain_margin():
    # the phase is -180 degrees where each pole gives 60, at f = sqrt(3) p, and |T| is t0 / 8 there
    f = sweep()
    found = loopgain.margins(f, poles(f, 100, 1e5, 1e5, 1e5))
    assert found.phase_crossover_hz == pytest.approx(math.sqrt(3) * 1e5, rel=0.002)
    assert found.gain_margin_db == pytest.approx(20 * math.log10(8 / 100), abs=0.02)


# edges of the sweep

def test_gain_just_above_0_db_at_the_start_is_accepted():
    f = np.logspace(6, 8, 101)
    found = loopgain.margins(f, shaped(f, np.linspace(0.01, -20, 101), np.full(101, -90.0)))
    assert found.crossover_hz == pytest.approx(f[0], rel=0.01)


def test_gain_just_below_0_db_at_the_start_fails():
    f = np.logspace(6, 8, 101)
    with pytest.raises(ValueError, match="starts above the crossover"):
        loopgain.margins(f, shaped(f, np.linspace(-0.01, -20, 101), np.full(101, -90.0)))


def test_gain_just_below_0_db_at_the_end_is_accepted():
    f = np.logspace(6, 8, 101)
    found = loopgain.margins(f, shaped(f, np.linspace(20, -0.01, 101), np.full(101, -90.0)))
    assert found.crossover_hz == pytest.approx(f[-1], rel=0.01)


def test_gain_just_above_0_db_at_the_end_fails():
    f = np.logspace(6, 8, 101)
    with pytest.raises(ValueError, match="ends below the crossover"):
        loopgain.margins(f, shaped(f, np.linspace(20, 0.01, 101), np.full(101, -90.0)))


def test_phase_just_short_of_minus_180_at_the_end_gives_no_gain_margin():
    f = np.logspace(6, 8, 101)
    found = loopgain.margins(f, shaped(f, np.linspace(20, -40, 101), np.linspace(-90, -179.9, 101)))
    assert found.gain_margin_db is None


def test_phase_just_past_minus_180_at_the_end_gives_the_gain_there():
    f = np.logspace(6, 8, 101)
    found = loopgain.margins(f, shaped(f, np.linspace(20, -40, 101), np.linspace(-90, -180.1, 101)))
    assert found.gain_margin_db == pytest.approx(40, abs=0.7)
    assert found.phase_crossover_hz == pytest.approx(f[-1], rel=0.05)


@pytest.mark.parametrize("phase_at_crossover", [-179.9, -180.1])
def test_phase_margin_just_either_side_of_zero(phase_at_crossover):
    # 0 dB falls on point 50 of 101, where the phase is the one given
    f = np.logspace(6, 8, 101)
    phase = np.linspace(-90, 2 * phase_at_crossover + 90, 101)
    found = loopgain.margins(f, shaped(f, np.linspace(20, -20, 101), phase))
    assert found.crossover_hz == pytest.approx(f[50])
    assert found.phase_margin_deg == pytest.approx(180 + phase_at_crossover)


# several crossings, worst first and worst last

def three_crossings(phases):
    # gain 20 -> -5 -> 5 -> -20 dB crosses 0 dB three times, at points 20, 60 and 80 of 101
    f = np.logspace(5, 9, 101)
    gain = np.interp(np.arange(101), [0, 40, 70, 100], [20, -5, 5, -20])
    phase = np.interp(np.arange(101), [0, 40, 70, 100], phases)
    return f, shaped(f, gain, phase)


def test_least_phase_margin_found_when_it_comes_first():
    f, t = three_crossings([-150, -150, -100, -100])
    found = loopgain.margins(f, t)
    assert found.unity_crossings == 3
    assert found.phase_margin_deg == pytest.approx(30)
    assert found.crossover_hz < 1e7


def test_least_phase_margin_found_when_it_comes_last():
    f, t = three_crossings([-100, -100, -150, -150])
    found = loopgain.margins(f, t)
    assert found.unity_crossings == 3
    assert found.phase_margin_deg == pytest.approx(30)
    assert found.crossover_hz > 1e8


def three_phase_crossings(gains):
    # the phase crosses -180 degrees at points 40, 60 and 73.75 of 101, where the gain is flat at the value given
    f = np.logspace(5, 9, 101)
    phase = np.interp(np.arange(101), [0, 30, 50, 70, 100], [-90, -170, -190, -170, -250])
    first, second, third = gains
    gain = np.interp(np.arange(101), [0, 20, 35, 45, 55, 65, 70, 78, 100],
                     [20, -5, first, first, second, second, third, third, -40])
    return f, shaped(f, gain, phase)


def test_least_gain_margin_found_when_it_comes_first():
    f, t = three_phase_crossings([-3, -30, -20])
    found = loopgain.margins(f, t)
    assert found.gain_margin_db == pytest.approx(3, abs=0.01)
    assert found.phase_crossover_hz == pytest.approx(f[40], rel=0.01)


def test_least_gain_margin_found_when_it_comes_last():
    f, t = three_phase_crossings([-20, -30, -3])
    found = loopgain.margins(f, t)
    assert found.gain_margin_db == pytest.approx(3, abs=0.01)
    assert found.phase_crossover_hz == pytest.approx(10 ** (5 + 4 * 73.75 / 100), rel=0.01)


def test_unwrapped_phase_counts_a_turn_past_minus_540():
    # the phase passes -180 degrees near point 35 with -40 dB and -540 degrees near point 176 with -10 dB
    f = np.logspace(5, 9, 201)
    phase = np.linspace(-90, -600, 201)
    gain = np.interp(np.arange(201), [0, 10, 30, 40, 170, 180, 200], [20, -20, -40, -40, -10, -10, -60])
    found = loopgain.margins(f, shaped(f, gain, phase))
    assert found.gain_margin_db == pytest.approx(10, abs=0.01)
    assert found.phase_crossover_hz == pytest.approx(f[176], rel=0.05)


def test_too_coarse_a_sweep_fails():
    f = np.logspace(6, 8, 5)
    with pytest.raises(ValueError, match="too coarse"):
        loopgain.margins(f, shaped(f, [20, 10, 0.5, -10, -20], [-10, -120, -160, -250, -350]))


def notch(depth_db):
    # a 120 degree step between points 80 and 81, both at depth_db, with the crossover near point 20
    f = np.logspace(5, 9, 101)
    gain = np.interp(np.arange(101), [0, 20, 60, 80, 81, 100], [20, 0, -40, depth_db, depth_db, -90])
    phase = np.interp(np.arange(101), [0, 80, 81, 100], [-90, -150, -270, -300])
    return f, shaped(f, gain, phase)


def test_phase_step_just_below_the_floor_is_left_out():
    found = loopgain.margins(*notch(loopgain.FLOOR_DB - 0.1))
    assert found.gain_margin_db is None
    assert found.phase_margin_deg > 0


def test_phase_step_just_above_the_floor_fails():
    with pytest.raises(ValueError, match="too coarse"):
        loopgain.margins(*notch(loopgain.FLOOR_DB + 0.1))


@pytest.mark.parametrize("t", [[10, 1, np.nan, 0.1], [10, 1, 0, 0.1], [10, 1, np.inf, 0.1]])
def test_loop_gain_not_finite_or_zero_fails(t):
    with pytest.raises(ValueError):
        loopgain.margins([1e6, 1e7, 1e8, 1e9], np.array(t, dtype=complex))


@pytest.mark.parametrize("f", [[1e6, 1e6, 1e8], [1e6, -1e7, 1e8], [1e8, 1e7, 1e6]])
def test_frequencies_not_rising_fail(f):
    with pytest.raises(ValueError, match="rising"):
        loopgain.margins(f, np.array([10, 1, 0.1], dtype=complex))


# injection files

def write_runs(tmp_path, f, t, voltage=None, current=None):
    """Two injection files for an ideal break (zero impedance on the driving side)."""
    vx = np.ones_like(t) / (1 + t)
    vy = vx - 1
    # with y ideal every injected current goes into the driving side
    iy = np.full(t.shape, 1 - 1e-9 + 0j)
    cx = np.full(t.shape, 1e-3 + 0j)
    voltage_path = tmp_path / "voltage.txt"
    current_path = tmp_path / "current.txt"
    voltage_path.write_text(voltage if voltage is not None else "".join(
        f"{a:.9e} {b.real:.9e} {b.imag:.9e} {a:.9e} {c.real:.9e} {c.imag:.9e}\n" for a, b, c in zip(f, vx, vy)))
    current_path.write_text(current if current is not None else "".join(
        f"{a:.9e} {b.real:.9e} {b.imag:.9e} {a:.9e} {b.real:.9e} {b.imag:.9e} {a:.9e} {c.real:.9e} {c.imag:.9e}\n"
        for a, b, c in zip(f, cx, iy)))
    return voltage_path, current_path


def test_files_of_an_ideal_break_give_the_voltage_loop_gain(tmp_path):
    f = sweep(start=1e3, stop=1e9)
    t = poles(f, 500, 1e4, 1e7)
    got_f, got_t = loopgain.loop_gain(*write_runs(tmp_path, f, t))
    assert np.allclose(got_f, f)
    assert np.max(np.abs(got_t / t - 1)) < 1e-4


def test_margins_command_prints_the_figures(tmp_path):
    f = sweep(start=1e3, stop=1e9)
    voltage, current = write_runs(tmp_path, f, poles(f, 100, 1e5, 1e5, 1e5))
    done = subprocess.run([sys.executable, "-m", "rapid_reset.loopgain", "margins", str(voltage), str(current)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(figures) == {"phase_margin_deg", "crossover_mhz", "unity_crossings", "gain_margin_db", "phase_crossover_mhz"}
    assert float(figures["gain_margin_db"]) == pytest.approx(20 * math.log10(8 / 100), abs=0.02)


def test_missing_file_fails(tmp_path):
    voltage, current = write_runs(tmp_path, sweep(), poles(sweep(), 500, 1e4, 1e7))
    current.unlink()
    with pytest.raises(ValueError, match="no such file"):
        loopgain.loop_gain(voltage, current)
    done = subprocess.run([sys.executable, "-m", "rapid_reset.loopgain", "margins", str(voltage), str(current)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "no such file" in done.stderr


@pytest.mark.parametrize("line, message", [
    ("1.0e6 0.5 0.1 1.0e6 -0.5\n", "expected 6 fields"),
    ("1.0e6 0.5 0.1 1.0e6 -0.5 garbage\n", "not a number"),
    ("1.0e6 0.5 nan 1.0e6 -0.5 0.1\n", "not finite"),
    ("1.0e6 0.5 0.1 1.0e6 -0.5 0_1\n", "not a number"),
    ("1.0e6 0.5 0.1 2.0e6 -0.5 0.1\n", "disagree on the frequency"),
])
def test_garbled_voltage_line_fails(tmp_path, line, message):
    f = sweep(start=1e3, stop=1e9)
    voltage, current = write_runs(tmp_path, f, poles(f, 500, 1e4, 1e7))
    voltage.write_text(voltage.read_text() + line)
    with pytest.raises(ValueError, match=message):
        loopgain.loop_gain(voltage, current)


def test_empty_file_fails(tmp_path):
    voltage, current = write_runs(tmp_path, sweep(), poles(sweep(), 500, 1e4, 1e7), voltage="\n")
    with pytest.raises(ValueError, match="empty"):
        loopgain.loop_gain(voltage, current)


def test_runs_of_different_sweeps_fail(tmp_path):
    f = sweep(start=1e3, stop=1e9)
    voltage, _ = write_runs(tmp_path, f, poles(f, 500, 1e4, 1e7))
    (tmp_path / "shorter").mkdir()
    _, current = write_runs(tmp_path / "shorter", f[:-1], poles(f[:-1], 500, 1e4, 1e7))
    with pytest.raises(ValueError, match="different frequencies"):
        loopgain.loop_gain(voltage, current)


# voltage run without its injection, current run without its injection, and with the voltage still on
@pytest.mark.parametrize("run, row, message", [
    ("voltage", "{a:.9e} 0.5 0 {a:.9e} 0.5 0\n", "not the 1 V injection"),
    ("current", "{a:.9e} 0 0 {a:.9e} 0 0 {a:.9e} 0 0\n", "no response"),
    ("current", "{a:.9e} 1 0 {a:.9e} 0 0 {a:.9e} 0.5 0\n", "VZ was not at 0 V"),
])
def test_run_without_its_own_injection_fails(tmp_path, run, row, message):
    f = sweep(start=1e3, stop=1e9)
    text = "".join(row.format(a=a) for a in f)
    voltage, current = write_runs(tmp_path, f, poles(f, 500, 1e4, 1e7), **{run: text})
    with pytest.raises(ValueError, match=message):
        loopgain.loop_gain(voltage, current)


# breaking the netlist

CELL = """\
* cell
.subckt amp VDD VSS IN OUT gain=2
XM1 N1 IN VSS VSS sg13_hv_nmos w=1u
+ l=1u ng=1
XCF1 IN OUT cap_cmim w=5u l=5u
C2 IN OUT 1p
XM2 OUT N1 VDD VDD sg13_hv_pmos w=1u l=1u
.ends
.subckt other A OUT
C1 A OUT 1p
.ends
"""


def test_break_moves_only_the_named_terminals():
    broken = loopgain.break_loop(CELL, "amp", "OUT", ["XCF1", "c2"])
    lines = broken.splitlines()
    assert ".subckt amp VDD VSS IN OUT FB gain=2" in lines
    assert "XCF1 IN FB cap_cmim w=5u l=5u" in lines
    assert "C2 IN FB 1p" in lines
    assert "XM2 OUT N1 VDD VDD sg13_hv_pmos w=1u l=1u" in lines
    assert "C1 A OUT 1p" in lines
    assert "XM1 N1 IN VSS VSS sg13_hv_nmos w=1u l=1u ng=1" in lines


@pytest.mark.parametrize("cell, net, instances, message", [
    ("nocell", "OUT", ["XCF1"], "no subcircuit nocell"),
    ("amp", "OUT", ["XCF9"], "no instance XCF9"),
    ("amp", "OUT", ["XM1"], "has no terminal on OUT"),
    ("amp", "N1", ["XM1"], "not a port"),
    ("amp", "OUT", [], "no instance named"),
    ("amp", "OUT", ["XCF1", "xcf1"], "named twice"),
])
def test_break_refuses(cell, net, instances, message):
    with pytest.raises(ValueError, match=message):
        loopgain.break_loop(CELL, cell, net, instances)


def test_break_refuses_a_cell_that_has_an_fb_net():
    with pytest.raises(ValueError, match="already has a net FB"):
        loopgain.break_loop(CELL.replace("N1", "FB"), "amp", "OUT", ["XCF1"])


def test_break_refuses_a_cell_without_ends():
    with pytest.raises(ValueError, match="no .ends"):
        loopgain.break_loop(".subckt amp IN OUT\nC1 IN OUT 1p\n", "amp", "OUT", ["C1"])


DECK = "title\nCIN in 0 1p\nX1 in out fb amp\nVZ fb out dc 0 ac 0\nIZ 0 fb dc 0 ac 0\n"


def test_compose_adds_the_two_injection_runs():
    deck = loopgain.compose(DECK, "/h.spice", "/c.spice")
    lines = deck.splitlines()
    assert lines[:3] == ["title", ".include /h.spice", ".include /c.spice"]
    assert "wrdata loop_voltage.txt v(fb) v(out)" in lines
    assert "wrdata loop_current.txt v(fb) v(out) i(vz)" in lines
    assert lines[-1] == ".end"


def test_compose_includes_the_neighbours_after_the_broken_cell():
    deck = loopgain.compose(DECK, "/h.spice", "/c.spice", ["/n1.spice", "/n2.spice"])
    assert deck.splitlines()[:5] == ["title", ".include /h.spice", ".include /c.spice", ".include /n1.spice", ".include /n2.spice"]


def test_missing_neighbour_fails(tmp_path):
    with pytest.raises(ValueError, match="neighbour .*nowhere.spice: no such file"):
        loopgain.simulate(CASES / "two_pole.sp", "two_pole", "OUT", ["CF"], tmp_path, header(tmp_path),
                          CASES / "two_pole.spice", [tmp_path / "nowhere.spice"])


def test_compose_keeps_a_subcircuit_of_the_deck():
    helper = ".subckt buffer A Y\nE1 Y 0 A 0 1\n.ends buffer\n"
    deck = loopgain.compose(DECK + helper, "/h.spice", "/c.spice")
    assert ".ends buffer" in deck.splitlines()


@pytest.mark.parametrize("deck, message", [
    (DECK.replace("VZ fb out dc 0 ac 0\n", ""), "no VZ"),
    (DECK.replace("IZ 0 fb", "IZ 0 out"), "IZ must feed the moved side"),
    (DECK.replace("IZ 0 fb", "IZ fb 0"), "IZ must feed the moved side"),
    (DECK + ".control\nop\n.endc\n", "must leave .control"),
    ("\n" + DECK, "no title line"),
    (DECK.replace("VZ fb out", "VZ fb fb"), "both nodes"),
])
def test_compose_refuses(deck, message):
    with pytest.raises(ValueError, match=message):
        loopgain.compose(deck, "/h.spice", "/c.spice")


# instances chosen by pattern, as in an extracted netlist with split nets

EXTRACTED = """\
.subckt amp VDD VSS IN OUT
X0 N1 IN__2 VSS VSS sg13_hv_nmos w=1u l=1u
X1 IN__label1 OUT__label3xt4 cap_cmim l=5u w=5u
X2 OUT__label3xt9 OUT__label3xt8 cap_cmim l=5u w=5u
X3 KA OUT__label3xt1 KT VDD sg13_hv_pmos w=1u l=1u
X4 OUTB OUT__label3xt2 cap_cmim l=5u w=5u
R0 OUT OUT__label3xt4 10
.ends
"""


def test_patterns_move_the_terminals_on_net_pieces():
    broken = loopgain.break_loop(EXTRACTED, "amp", "OUT", ["cap_cmim:IN:OUT", "sg13_hv_pmos:*:OUT:*:*"]).splitlines()
    assert "X1 IN__label1 FB cap_cmim l=5u w=5u" in broken
    assert "X3 KA FB KT VDD sg13_hv_pmos w=1u l=1u" in broken
    assert "X2 OUT__label3xt9 OUT__label3xt8 cap_cmim l=5u w=5u" in broken
    assert "X4 OUTB OUT__label3xt2 cap_cmim l=5u w=5u" in broken
    assert "R0 OUT OUT__label3xt4 10" in broken


def test_patterns_choose_the_same_instances_in_the_schematic():
    broken = loopgain.break_loop(CELL, "amp", "OUT", ["cap_cmim:IN:OUT"]).splitlines()
    assert "XCF1 IN FB cap_cmim w=5u l=5u" in broken
    assert "C2 IN OUT 1p" in broken


@pytest.mark.parametrize("pattern", ["cap_cmim:IN:VDD", "sg13_hv_nmos:*:OUT:*:*", "cap_cmim:IN"])
def test_pattern_that_matches_nothing_fails(pattern):
    with pytest.raises(ValueError, match="no instance"):
        loopgain.break_loop(EXTRACTED, "amp", "OUT", [pattern])
