import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .noise import in_run

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?", re.ASCII)
FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
SHOWN = 60


@dataclass(frozen=True)
class Inl:
    pct: float
    worst_at: float


def _value(field):
    if NUMBER.fullmatch(field):
        return float(field)
    try:
        value = float(field)
    except ValueError:
        return None
    # nan and inf (ngspice writes -INF for ln(0)) are read so that the message can say so
    return value if not math.isfinite(value) else None


def read_points(path):
    """The two columns (x y) of a file written by ngspice echo, as arrays in file order."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    if not text.strip():
        raise ValueError(f"{path}: empty file")

    x, y = [], []
    first_line = {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path} line {number}"
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{where}: expected exactly two numbers (x y), not {line[:SHOWN]!r}")
        values = [_value(field) for field in fields]
        if None in values:
            raise ValueError(f"{where}: not a number in {line[:SHOWN]!r}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{where}: value is not finite in {line[:SHOWN]!r}")

        # the benches append with >>, so a repeated x usually means a second run landed in the same file
        if values[0] in first_line:
            raise ValueError(f"{where}: x = {fields[0]} repeats line {first_line[values[0]]}; is an earlier run still in the file?")
        first_line[values[0]] = number
        x.append(values[0])
        y.append(values[1])

    if len(x) < 3:
        raise ValueError(f"{path}: {len(x)} points, at least 3 are needed for a line fit")
    return np.array(x), np.array(y)


def _sorted_points(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"x and y must be one-dimensional and of equal length, not {x.shape} and {y.shape}")
    if len(x) < 3:
        raise ValueError(f"{len(x)} points, at least 3 are needed for a line fit")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("x or y holds a value that is not finite")
    if np.all(x == x[0]):
        raise ValueError(f"all x values are equal ({x[0]:g}), so no line can be fitted")

    # sort first, so the sums and the pick among equal residuals do not depend on file order
    order = np.lexsort((y, x))
    return x[order], y[order]


def _line(x, y):
    scale = np.max(np.abs(x))
    u = x / scale
    centre_u, centre_y = u.mean(), y.mean()
    du = u - centre_u
    slope = np.dot(du, y - centre_y) / np.dot(du, du)
    return float(slope / scale), float(centre_y - slope * centre_u)


def fit(x, y):
    """Least-squares line through the points, as (slope, intercept)."""
    return _line(*_sorted_points(x, y))


def inl(x, y):
    """Largest residual from the least-squares line in percent of |y| at the largest x, and the x where it lies."""
    x, y = _sorted_points(x, y)
    if x[-2] == x[-1]:
        raise ValueError(f"several points at the largest x ({x[-1]:g}), so the full-scale y is ambiguous")
    if y[-1] == 0:
        raise ValueError(f"y at the largest x ({x[-1]:g}) is zero, so the residual has no scale")

    slope, intercept = _line(x, y)
    magnitude = np.abs(y - (slope * x + intercept))

    # equal residuals go to the larger x
    worst = len(x) - 1 - int(np.argmax(magnitude[::-1]))
    return Inl(float(100 * magnitude[worst] / abs(y[-1])), float(x[worst]))


def inl_pct(x, y):
    return inl(x, y).pct


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rapid_reset.linearity",
        description="prints NAME = largest residual from the least-squares line of y against x, "
                    "in percent of y at the largest x, and NAME_worst_at = the x where it lies")
    parser.add_argument("file", type=Path, help="two numbers a line (x y); a relative path is taken in $SIGNOFF_DIR when that is set")
    parser.add_argument("name", help="figure name, for example inl_pct")
    arguments = parser.parse_args(argv)

    if not FIGURE_NAME.fullmatch(arguments.name):
        print(f"linearity: {arguments.name!r} is not a figure name (letters, digits and _)", file=sys.stderr)
        return 2

    path = in_run(arguments.file)

    try:
        x, y = read_points(path)
        result = inl(x, y)
    except ValueError as error:
        message = str(error)
        if not message.startswith(str(path)):
            message = f"{path}: {message}"
        print(f"linearity: {message}", file=sys.stderr)
        return 2

    print(f"{arguments.name} = {result.pct:.3e}")
    print(f"{arguments.name}_worst_at = {result.worst_at:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
