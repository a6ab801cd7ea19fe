import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .linearity import read_points
from .noise import in_run


@dataclass(frozen=True)
class Zero:
    volts: float
    below: int
    above: int


def read_sweep(path):
    """IN voltage and the current driven into IN, from `wrdata FILE i(vin)` of a rising sweep."""
    voltage, current = read_points(path)
    falls = np.flatnonzero(np.diff(voltage) <= 0)
    if falls.size:
        line = int(falls[0]) + 2
        raise ValueError(f"{path} line {line}: IN at {voltage[line - 1]:g} V does not rise from {voltage[line - 2]:g} V "
                         "on the line before; the sweep must rise in voltage")
    return voltage, current


def zeros(voltage, current):
    """Every zero of the current along the sweep, in order.

    A sign change between two samples is placed by linear interpolation. A run of samples that are
    exactly zero is one zero, placed in the middle of the run. below and above are the nearest
    samples on either side that are not part of the zero.
    """
    found = []
    count = len(current)
    index = 0
    while index < count:
        if current[index] == 0:
            end = index
            while end + 1 < count and current[end + 1] == 0:
                end += 1
            found.append(Zero(float((voltage[index] + voltage[end]) / 2), index - 1, end + 1))
            index = end + 1
            continue
        if index + 1 < count and np.sign(current[index]) * np.sign(current[index + 1]) < 0:
            low, high = voltage[index], voltage[index + 1]
            share = current[index] / (current[index] - current[index + 1])
            found.append(Zero(float(low + (high - low) * share), index, index + 1))
        index += 1
    return found


def least_na(current, zero):
    """Least |current| in nA, leaving out the zero's own samples and the two that bracket it."""
    kept = np.ones(len(current), dtype=bool)
    kept[max(zero.below, 0):zero.above + 1] = False
    if not kept.any():
        raise ValueError("no sample lies away from the zero")
    return float(np.min(np.abs(current[kept])) * 1e9)


def restoring(current, zero):
    """True when the current flows into IN at every sample below the zero and out of IN at every sample above."""
    below = current[:max(zero.below + 1, 0)]
    above = current[zero.above:]
    return bool(np.all(below > 0) and np.all(above < 0))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rapid_reset.insweep",
        description="prints the zeros of the current that the amplifier drives into IN over a DC sweep of IN, "
                    "and fails unless there is exactly one")
    parser.add_argument("file", type=Path, help="two numbers a line (IN voltage, current into IN), rising in voltage; "
                                                "a relative path is taken in $SIGNOFF_DIR when that is set")
    arguments = parser.parse_args(argv)
    path = in_run(arguments.file)

    try:
        voltage, current = read_sweep(path)
    except ValueError as error:
        print(f"insweep: {error}", file=sys.stderr)
        return 2

    found = zeros(voltage, current)
    print(f"in_zeros = {len(found)}")
    if not found:
        direction = "into" if current[0] > 0 else "out of"
        print(f"insweep: {path}: the current flows {direction} IN from {voltage[0]:g} to {voltage[-1]:g} V "
              "and has no zero, so the sweep holds no DC state", file=sys.stderr)
        return 1
    if len(found) > 1:
        listing = ", ".join(f"{zero.volts:.4f}" for zero in found)
        print(f"insweep: {path}: {len(found)} zeros of the current into IN, at {listing} V; "
              "each is a DC state of the amplifier", file=sys.stderr)
        return 1

    zero = found[0]
    try:
        least = least_na(current, zero)
    except ValueError as error:
        print(f"insweep: {path}: {error}", file=sys.stderr)
        return 2
    print(f"in_zero_v = {zero.volts:.4f}")
    print(f"in_least_na = {least:.4g}")
    print(f"in_restoring = {int(restoring(current, zero))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
