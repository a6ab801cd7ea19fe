"""ENC from the unshaped noise spectrum at OUT, weighted by an ideal CR-RC shaper.

With x = 2 pi f tau, |H|^2 = x^2 / (1 + x^2)^2 and df = dx / (2 pi tau). Over x from
0 to infinity, |H|^2 integrates to pi/4, |H|^2 / x^2 to pi/4 and |H|^2 / x to 1/2.
Referred to the input through Cf and divided by the peak q / (e Cf), these give the
(e^2/8) vn^2 Ctot^2 / tau, (e^2/8) Si tau and (e^2/2) Af Ctot^2 terms of hand_enc().
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ELECTRON = 1.602176634e-19
LIMIT_PCT = 5.0

# the shaper's band must lie this many decades inside the spectrum
MARGIN_DECADES = 2.0

FIGURE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def parse_number(text):
    if "_" in text:
        raise ValueError
    return float(text)


def text_lines(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file")
    if not text.strip():
        raise ValueError(f"{path}: empty file")
    return path, text.splitlines()


def read_spectrum(path):
    """Frequency (Hz) and density (V/rtHz) from ngspice `wrdata FILE onoise_spectrum`."""
    path, lines = text_lines(path)
    frequency, density = [], []
    for number, line in enumerate(lines, 1):
        where = f"{path} line {number}"
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{where}: expected frequency and density, found {len(fields)} fields: {line.strip()!r}")
        try:
            f, d = (parse_number(field) for field in fields)
        except ValueError:
            raise ValueError(f"{where}: not two numbers: {line.strip()!r}")
        if not math.isfinite(f) or f <= 0:
            raise ValueError(f"{where}: frequency {fields[0]} is not a positive finite number")
        if math.isnan(d):
            raise ValueError(f"{where}: density is NaN")
        if not math.isfinite(d) or d < 0:
            raise ValueError(f"{where}: density {fields[1]} is not a finite number of at least zero")
        if frequency and f <= frequency[-1]:
            raise ValueError(f"{where}: frequency {fields[0]} does not rise above the line before ({frequency[-1]:g})")
        frequency.append(f)
        density.append(d)
    if len(frequency) < 2:
        raise ValueError(f"{path}: {len(frequency)} point, at least two are needed")
    return np.array(frequency), np.array(density)


def read_figures(path):
    """Figures written by ngspice `print a b > FILE`, one `name = number` a line."""
    path, lines = text_lines(path)
    figures = {}
    for number, line in enumerate(lines, 1):
        where = f"{path} line {number}"
        match = FIGURE_LINE.match(line)
        if not match:
            raise ValueError(f"{where}: not a line 'name = number': {line.strip()!r}")
        name, text = match.groups()
        try:
            value = parse_number(text)
        except ValueError:
            raise ValueError(f"{where}: {name} = {text} is not a number")
        if not math.isfinite(value):
            raise ValueError(f"{where}: {name} = {text} is not finite")
        if name in figures:
            raise ValueError(f"{where}: {name} given a second time")
        figures[name] = value
    return figures


def sweep_arrays(frequency, values, name, kind=float):
    """Frequency and values as equal 1-D arrays of two points or more, with frequencies finite, positive and rising."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=kind)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
        raise ValueError(f"frequency and {name} must be equal 1-D arrays of two points or more, got {frequency.shape} and {values.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise ValueError("frequencies must be finite, positive and rising")
    return frequency, values


def weight(f, tau):
    """|H(f)|^2 of a CR-RC shaper with both time constants tau."""
    x = 2 * np.pi * np.asarray(f, dtype=float) * tau
    return x**2 / (1 + x**2) ** 2


def enc(f, density, gain, tau):
    """ENC in electrons of the output density (V/rtHz) at charge gain (V/C) and shaping tau (s)."""
    if not (math.isfinite(gain) and gain > 0):
        raise ValueError(f"charge gain {gain} V/C must be positive")
    if not (math.isfinite(tau) and tau > 0):
        raise ValueError(f"shaping time {tau} s must be positive")
    f, density = sweep_arrays(f, density, "density")

    # nothing is extrapolated, so the spectrum must hold the whole shaper band
    peak = 1 / (2 * np.pi * tau)
    low, high = peak / 10**MARGIN_DECADES, peak * 10**MARGIN_DECADES
    if f[0] > low or f[-1] < high:
        raise ValueError(f"spectrum {f[0]:g} to {f[-1]:g} Hz does not cover {low:g} to {high:g} Hz for tau = {tau:g} s")

    # an overflow is refused below as a non-finite result
    with np.errstate(over="ignore", invalid="ignore"):
        integrand = density**2 * weight(f, tau) * f
        steps = np.diff(np.log(f))
        variance = float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * steps))
    result = math.sqrt(variance) / (gain * ELECTRON / math.e)
    if not math.isfinite(result):
        raise ValueError(f"ENC is not finite (integrated variance {variance:g} V^2)")
    return result


def hand_enc(tau, ctot, vn=0.0, si=0.0, af=0.0):
    """ENC in electrons of white voltage noise vn (V/rtHz), white current noise si (A^2/Hz)
    and 1/f voltage noise af (V^2) at the input, for total input capacitance ctot (F)."""
    for name, value in (("tau", tau), ("ctot", ctot)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value} must be positive")
    for name, value in (("vn", vn), ("si", si), ("af", af)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} = {value} must be zero or positive")
    square = math.e**2 / 8 * (si * tau + vn**2 * ctot**2 / tau) + math.e**2 / 2 * af * ctot**2
    return math.sqrt(square) / ELECTRON


def _positive(figures, name, path):
    if name not in figures:
        raise ValueError(f"{path}: no {name}")
    if figures[name] <= 0:
        raise ValueError(f"{path}: {name} = {figures[name]:g} must be positive")
    return figures[name]


def pairs(figures, path):
    """(label, tau, bench ENC) for the short pair and, where given, the long one."""
    found = [("enc", _positive(figures, "tshape", path), _positive(figures, "enc_e", path))]
    if ("tlong" in figures) != ("enc_long_e" in figures):
        given, missing = ("tlong", "enc_long_e") if "tlong" in figures else ("enc_long_e", "tlong")
        raise ValueError(f"{path}: {given} without {missing}")
    if "tlong" in figures:
        found.append(("enc_long", _positive(figures, "tlong", path), _positive(figures, "enc_long_e", path)))
    return found


def in_run(path):
    """A relative path names a file in $SIGNOFF_DIR where that is set."""
    # signoff starts a post script in the project root, while the deck writes into the run folder
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / path if folder and not path.is_absolute() else path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rapid_reset.noise",
                                     description="ENC from the OUT noise spectrum with CR-RC weighting, checked against the bench's own ENC")
    parser.add_argument("spectrum", type=Path, help="wrdata output of onoise_spectrum (Hz, V/rtHz), relative to $SIGNOFF_DIR where set")
    parser.add_argument("figures", type=Path, help="gain_v_per_c, tshape, enc_e and optionally tlong, enc_long_e")
    arguments = parser.parse_args(argv)
    arguments.spectrum = in_run(arguments.spectrum)
    arguments.figures = in_run(arguments.figures)

    try:
        f, density = read_spectrum(arguments.spectrum)
        figures = read_figures(arguments.figures)
        gain = _positive(figures, "gain_v_per_c", arguments.figures)
        results = []
        for label, tau, bench in pairs(figures, arguments.figures):
            try:
                results.append((label, enc(f, density, gain, tau), bench))
            except ValueError as error:
                raise ValueError(f"{arguments.spectrum}: {label} at {tau:g} s: {error}")
    except ValueError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 2

    failing = []
    for label, calculated, bench in results:
        percent = 100 * (calculated / bench - 1)
        print(f"{label}_calc_e = {calculated:.3e}")
        print(f"{label}_methods_pct = {percent:.3e}")
        if abs(percent) > LIMIT_PCT:
            failing.append(f"{label}_methods_pct = {percent:.3e}")
    if failing:
        print(f"FAIL the two ENC methods differ by more than {LIMIT_PCT:g} %: {', '.join(failing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
