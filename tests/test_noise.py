import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from rapid_reset import noise

Q = noise.ELECTRON
CF = 1e-12
CTOT = 7.9e-12
TAU = 1e-6
GAIN = 1 / CF
VN = 3e-9
SI = 2 * Q * 1e-9
AF = 1e-12
FREQUENCY = np.logspace(0, 9, 181)

SOURCES = {
    "voltage": dict(vn=VN),
    "current": dict(si=SI),
    "flicker": dict(af=AF),
    "all": dict(vn=VN, si=SI, af=AF),
}


def csa_density(vn=0.0, si=0.0, af=0.0, f=FREQUENCY):
    """Output density (V/rtHz) of an ideal charge amplifier with the given input sources."""
    power = (vn**2 + af / f) * (CTOT / CF) ** 2 + si / (2 * np.pi * f * CF) ** 2
    return np.sqrt(power)


def write_spectrum(path, f, density):
    path.write_text("".join(f" {x:.8e}  {y:.8e} \n" for x, y in zip(f, density)))
    return path


def write_figures(path, **figures):
    path.write_text("".join(f"{name} = {value:.6e}\n" for name, value in figures.items()))
    return path


def figures_for(percent, long_percent=None, tlong=10e-6):
    """Bench figures whose ENC sits the given percent away from what noise.py computes."""
    f, density = FREQUENCY, csa_density(**SOURCES["all"])
    figures = dict(gain_v_per_c=GAIN, tshape=TAU, enc_e=noise.enc(f, density, GAIN, TAU) / (1 + percent / 100))
    if long_percent is not None:
        figures.update(tlong=tlong, enc_long_e=noise.enc(f, density, GAIN, tlong) / (1 + long_percent / 100))
    return figures


def run(tmp_path, capsys, **figures):
    spectrum = write_spectrum(tmp_path / "spectrum.txt", FREQUENCY, csa_density(**SOURCES["all"]))
    path = write_figures(tmp_path / "figures.txt", **figures)
    code = noise.main([str(spectrum), str(path)])
    out, err = capsys.readouterr()
    printed = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}, err


# hand formula

@pytest.mark.parametrize("source", SOURCES)
def test_enc_matches_hand_formula(source):
    calculated = noise.enc(FREQUENCY, csa_density(**SOURCES[source]), GAIN, TAU)
    assert calculated == pytest.approx(noise.hand_enc(TAU, CTOT, **SOURCES[source]), rel=0.05)


def test_hand_formula_terms():
    assert noise.hand_enc(TAU, CTOT, vn=VN) == pytest.approx(142.2, abs=0.1)
    assert noise.hand_enc(TAU, CTOT, si=SI) == pytest.approx(107.4, abs=0.1)
    assert noise.hand_enc(TAU, CTOT, af=AF) == pytest.approx(94.8, abs=0.1)
    assert noise.hand_enc(TAU, CTOT) == 0


def test_command_line_matches_hand_formula(tmp_path):
    spectrum = write_spectrum(tmp_path / "spectrum.txt", FREQUENCY, csa_density(**SOURCES["all"]))
    hand = noise.hand_enc(TAU, CTOT, **SOURCES["all"])
    figures = write_figures(tmp_path / "figures.txt", gain_v_per_c=GAIN, tshape=TAU, enc_e=hand)
    done = subprocess.run([sys.executable, "-m", "rapid_reset.noise", str(spectrum), str(figures)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["enc_calc_e", "enc_methods_pct"]
    assert all(re.fullmatch(r"-?\d\.\d{3}e[+-]\d\d", line.split(" = ")[1]) for line in lines)
    printed = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert printed["enc_calc_e"] == pytest.approx(hand, rel=0.05)
    assert abs(printed["enc_methods_pct"]) <= 5


def test_command_line_exit_code_on_disagreement(tmp_path):
    spectrum = write_spectrum(tmp_path / "spectrum.txt", FREQUENCY, csa_density(**SOURCES["all"]))
    figures = write_figures(tmp_path / "figures.txt", **figures_for(6))
    done = subprocess.run([sys.executable, "-m", "rapid_reset.noise", str(spectrum), str(figures)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "enc_methods_pct = 6.000e+00" in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1 and "enc_methods_pct" in done.stderr


def test_relative_paths_are_read_in_the_run_folder(tmp_path, monkeypatch, capsys):
    write_spectrum(tmp_path / "spectrum.txt", FREQUENCY, csa_density(**SOURCES["all"]))
    write_figures(tmp_path / "figures.txt", **figures_for(1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["spectrum.txt", "figures.txt"]) == 0
    assert "enc_methods_pct = 1.000e+00" in capsys.readouterr().out
    assert noise.main(["spectrum.txt", "absent.txt"]) == 2
    assert f"{tmp_path / 'absent.txt'}: no such file" in capsys.readouterr().err


# agreement limit

@pytest.mark.parametrize("percent, code", [(-6, 1), (-5.05, 1), (-4.95, 0), (-4, 0), (4, 0), (4.95, 0), (5.05, 1), (6, 1)])
def test_methods_limit(tmp_path, capsys, percent, code):
    result, printed, err = run(tmp_path, capsys, **figures_for(percent))
    assert result == code
    assert printed["enc_methods_pct"] == pytest.approx(percent, abs=0.01)
    assert ("enc_methods_pct" in err) == bool(code)


@pytest.mark.parametrize("short, long, code, named", [
    (0, 0, 0, []),
    (0, 6, 1, ["enc_long_methods_pct"]),
    (0, -6, 1, ["enc_long_methods_pct"]),
    (6, 0, 1, ["enc_methods_pct"]),
    (-6, 0, 1, ["enc_methods_pct"]),
    (4, -4, 0, []),
    (6, -6, 1, ["enc_methods_pct", "enc_long_methods_pct"]),
])
def test_long_and_short_pairs_both_checked(tmp_path, capsys, short, long, code, named):
    result, printed, err = run(tmp_path, capsys, **figures_for(short, long))
    assert result == code
    assert list(printed) == ["enc_calc_e", "enc_methods_pct", "enc_long_calc_e", "enc_long_methods_pct"]
    assert printed["enc_methods_pct"] == pytest.approx(short, abs=0.01)
    assert printed["enc_long_methods_pct"] == pytest.approx(long, abs=0.01)
    assert [name for name in ("enc_methods_pct", "enc_long_methods_pct") if f"{name} =" in err] == named


# spectrum refusals

GOOD = " 1.00000000e+00  3.00000000e-09 \n 1.12201845e+00  2.90000000e-09 \n"

SPECTRA = {
    "empty": ("", r"empty file"),
    "blank": ("  \n\n", r"empty file"),
    "garbled": (" 1.00000000e+00  3.0e-09x \n", r"line 1: not two numbers"),
    "one field": (GOOD + " 1.25892541e+00\n", r"line 3: expected frequency and density, found 1"),
    "three fields": (GOOD + " 1.25892541e+00  2.8e-09  0.0\n", r"line 3: expected frequency and density, found 3"),
    "header": ("frequency onoise_spectrum\n" + GOOD, r"line 1: not two numbers"),
    "negative density": (GOOD + " 1.25892541e+00  -2.8e-09 \n", r"line 3: density -2.8e-09 is not"),
    "nan density": (GOOD + " 1.25892541e+00  nan \n", r"line 3: density is NaN"),
    "infinite density": (GOOD + " 1.25892541e+00  inf \n", r"line 3: density inf is not"),
    "repeated frequency": (GOOD + " 1.12201845e+00  2.8e-09 \n", r"line 3: frequency 1.12201845e\+00 does not rise"),
    "falling frequency": (GOOD + " 1.00000000e+00  2.8e-09 \n", r"line 3: frequency 1.00000000e\+00 does not rise"),
    "zero frequency": (" 0.0  3.0e-09 \n" + GOOD, r"line 1: frequency 0.0 is not a positive"),
    "single point": (" 1.00000000e+00  3.00000000e-09 \n", r"1 point, at least two"),
}


@pytest.mark.parametrize("case", SPECTRA)
def test_spectrum_refused(tmp_path, case):
    text, message = SPECTRA[case]
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message) as error:
        noise.read_spectrum(path)
    assert str(path) in str(error.value)


def test_missing_spectrum_refused(tmp_path):
    with pytest.raises(ValueError, match="absent.txt: no such file"):
        noise.read_spectrum(tmp_path / "absent.txt")


def test_spectrum_as_wrdata_writes_it(tmp_path):
    f, density = noise.read_spectrum(write_spectrum(tmp_path / "spectrum.txt", FREQUENCY, csa_density(vn=VN)))
    assert len(f) == 181 and f[0] == 1 and f[-1] == pytest.approx(1e9)
    assert density[-1] == pytest.approx(VN * CTOT / CF, rel=1e-6)


# figures refusals

FIGURES = {
    "empty": ("", r"empty file"),
    "garbled": ("gain_v_per_c 1.000000e+12\n", r"line 1: not a line 'name = number'"),
    "two values": ("gain_v_per_c = 1.0e+12 2.0e+12\n", r"line 1: not a line 'name = number'"),
    "not a number": ("tshape = 1u\n", r"line 1: tshape = 1u is not a number"),
    "nan": ("enc_e = nan\n", r"line 1: enc_e = nan is not finite"),
    "infinite": ("enc_e = 1e999\n", r"line 1: enc_e = 1e999 is not finite"),
    "repeated": ("enc_e = 2.0e+02\nenc_e = 2.1e+02\n", r"line 2: enc_e given a second time"),
}


@pytest.mark.parametrize("case", FIGURES)
def test_figures_refused(tmp_path, case):
    text, message = FIGURES[case]
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message) as error:
        noise.read_figures(path)
    assert str(path) in str(error.value)


def test_figures_as_print_writes_them(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("gain_v_per_c = 9.981000e+11\ntshape = 1.000000e-06\nenc_e = 2.263000e+02\n")
    assert noise.read_figures(path) == {"gain_v_per_c": 9.981e11, "tshape": 1e-6, "enc_e": 226.3}


def without(figures, *names):
    return {name: value for name, value in figures.items() if name not in names}


COMMAND_LINE = {
    "no gain": (without(figures_for(0), "gain_v_per_c"), r"no gain_v_per_c"),
    "no tshape": (without(figures_for(0), "tshape"), r"no tshape"),
    "no enc_e": (without(figures_for(0), "enc_e"), r"no enc_e"),
    "negative gain": (dict(figures_for(0), gain_v_per_c=-GAIN), r"gain_v_per_c = -1e\+12 must be positive"),
    "zero enc_e": (dict(figures_for(0), enc_e=0.0), r"enc_e = 0 must be positive"),
    "zero tlong": (dict(figures_for(0, 0), tlong=0.0), r"tlong = 0 must be positive"),
    "tlong alone": (without(figures_for(0, 0), "enc_long_e"), r"tlong without enc_long_e"),
    "enc_long_e alone": (without(figures_for(0, 0), "tlong"), r"enc_long_e without tlong"),
    "band outside spectrum": (dict(figures_for(0, 0), tlong=0.1), r"does not cover"),
}


@pytest.mark.parametrize("case", COMMAND_LINE)
def test_command_line_refuses_figures(tmp_path, capsys, case):
    figures, message = COMMAND_LINE[case]
    code, printed, err = run(tmp_path, capsys, **figures)
    assert code == 2 and printed == {}
    assert len(err.strip().splitlines()) == 1
    assert ("spectrum.txt" if case == "band outside spectrum" else "figures.txt") in err
    assert re.search(message, err)


@pytest.mark.parametrize("case", ["missing spectrum", "garbled spectrum", "missing figures", "empty figures"])
def test_command_line_refuses_unreadable_files(tmp_path, capsys, case):
    spectrum = write_spectrum(tmp_path / "spectrum.txt", FREQUENCY, csa_density(vn=VN))
    figures = write_figures(tmp_path / "figures.txt", **figures_for(0))
    if case == "missing spectrum":
        spectrum = tmp_path / "absent.txt"
    elif case == "garbled spectrum":
        spectrum.write_text(GOOD + "1.3 x\n")
    elif case == "missing figures":
        figures = tmp_path / "absent.txt"
    else:
        figures.write_text("")
    assert noise.main([str(spectrum), str(figures)]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("FAIL ") and len(err.strip().splitlines()) == 1


# enc refusals

@pytest.mark.parametrize("gain, tau, message", [
    (0.0, TAU, "charge gain"), (-GAIN, TAU, "charge gain"), (math.nan, TAU, "charge gain"),
    (GAIN, 0.0, "shaping time"), (GAIN, -TAU, "shaping time"),
])
def test_enc_refuses_gain_and_tau(gain, tau, message):
    with pytest.raises(ValueError, match=message):
        noise.enc(FREQUENCY, csa_density(vn=VN), gain, tau)


def test_enc_refuses_non_finite_result():
    with pytest.raises(ValueError, match="not finite"):
        noise.enc(FREQUENCY, np.full(FREQUENCY.size, 1e200), GAIN, TAU)


@pytest.mark.parametrize("low, high", [(1e4, 1e9), (1, 1e7)])
def test_enc_refuses_spectrum_short_of_the_band(low, high):
    f = np.logspace(math.log10(low), math.log10(high), 61)
    with pytest.raises(ValueError, match="does not cover"):
        noise.enc(f, csa_density(vn=VN, f=f), GAIN, TAU)


# scaling

def test_doubled_gain_halves_enc():
    density = csa_density(**SOURCES["all"])
    assert noise.enc(FREQUENCY, density, 2 * GAIN, TAU) == pytest.approx(noise.enc(FREQUENCY, density, GAIN, TAU) / 2, rel=1e-12)


@pytest.mark.parametrize("source, ratio", [("voltage", 1 / math.sqrt(2)), ("current", math.sqrt(2)), ("flicker", 1.0)])
def test_doubled_tau(source, ratio):
    density = csa_density(**SOURCES[source])
    calculated = noise.enc(FREQUENCY, density, GAIN, 2 * TAU) / noise.enc(FREQUENCY, density, GAIN, TAU)
    assert calculated == pytest.approx(ratio, rel=0.01)
    hand = noise.hand_enc(2 * TAU, CTOT, **SOURCES[source]) / noise.hand_enc(TAU, CTOT, **SOURCES[source])
    assert hand == pytest.approx(ratio, rel=1e-12)


def test_weight_peaks_at_a_quarter():
    peak = 1 / (2 * math.pi * TAU)
    assert noise.weight(peak, TAU) == pytest.approx(0.25)
    assert noise.weight(peak * 3, TAU) == pytest.approx(noise.weight(peak / 3, TAU))
    assert noise.weight(peak * 1.01, TAU) < 0.25 and noise.weight(peak / 1.01, TAU) < 0.25
