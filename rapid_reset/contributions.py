"""Share of each part of the amplifier in the ENC, from the noise bench's `print all` of a shaped .noise."""

import argparse
import math
import re
import sys
from pathlib import Path

from .noise import in_run, read_figures

# instance name prefixes in cells/csa.spice
GROUPS = {
    "pair": ("xm1", "xm2"),
    "load": ("xm3", "xm4"),
    "second_stage": ("xm5", "xm6", "xcc", "xrz"),
    "krummenacher": ("xmk", "xck", "xcp"),
    "bias": ("xmb", "xmt", "xmr", "xct"),
    "feedback": ("xcf",),
}

LINE = re.compile(r"^(\S+(?: \S+)*) = (\S+)$")
SOURCE = re.compile(r"^onoise_total_[a-z]\.(\w+)\.(\w+)\.")


def read_listing(path):
    """Integrated output noise (V rms) by name, and the total, from `print all > FILE` in the noise2 plot."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path} line {number}: not a line 'name = number': {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path} line {number}: {text} is not a number")
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path} line {number}: {name} = {text} is not a finite noise")
        values[name] = value
    if "onoise_total" not in values:
        raise ValueError(f"{path}: no onoise_total line")
    if values["onoise_total"] <= 0:
        raise ValueError(f"{path}: onoise_total is zero")
    return values


def devices(values):
    """The whole-device entries: a name that extends another entry by '_...' is one of its sources."""
    names = [name for name in values if SOURCE.match(name)]
    wholes = [name for name in names if not any(name != other and name.startswith(other + "_") for other in names)]
    return {name: values[name] for name in wholes}


def shares(values, enc_e, instance="xdut", groups=GROUPS):
    """ENC of each group in electrons, scaled from the output rms by enc_e / onoise_total."""
    scale = enc_e / values["onoise_total"]
    squares = {group: 0.0 for group in groups}
    unplaced = []
    for name, value in devices(values).items():
        top, device = SOURCE.match(name).groups()
        if top != instance:
            unplaced.append(name)
            continue
        for group, prefixes in groups.items():
            if device.startswith(prefixes):
                squares[group] += value**2
                break
        else:
            unplaced.append(name)
    if unplaced:
        raise ValueError(f"no group for {', '.join(sorted(unplaced))}")
    if not any(squares.values()):
        raise ValueError(f"no noise source of {instance} found")
    return {group: scale * math.sqrt(square) for group, square in squares.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rapid_reset.contributions",
                                     description="ENC of each part of the charge amplifier from the noise bench's listing")
    parser.add_argument("listing", type=Path, help="contributions.txt of a noise run on the schematic")
    parser.add_argument("figures", type=Path, help="figures.txt of the same run, for enc_e")
    arguments = parser.parse_args(argv)
    try:
        values = read_listing(in_run(arguments.listing))
        figures = read_figures(in_run(arguments.figures))
        if "enc_e" not in figures:
            raise ValueError(f"{arguments.figures}: no enc_e")
        result = shares(values, figures["enc_e"])
    except ValueError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 2
    for group, electrons in result.items():
        print(f"{group}_e = {electrons:.1f}")
    print(f"total_e = {math.sqrt(sum(value**2 for value in result.values())):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
