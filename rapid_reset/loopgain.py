"""Loop gain by Middlebrook's double injection at a break in one net of a cell.

The cell's netlist is copied with the terminals of the named instances moved from the
net to a new last port, FB. The bench deck joins the two sides again through VZ (plus
on the moved side x, minus on the driving side y) and feeds IZ into x. A voltage
injection gives Tv = -v(y)/v(x), a current injection gives Ti = iy/ix with iy = i(VZ)
into the driving side and ix = 1 - iy into the moved side, and
T = (Tv Ti - 1) / (Tv + Ti + 2) holds whatever the impedances on either side.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .noise import parse_number, sweep_arrays, text_lines

PORT = "FB"
VOLTAGE_FILE = "loop_voltage.txt"
CURRENT_FILE = "loop_current.txt"
GAIN_FILE = "loop_gain.txt"
SWEEP = "ac dec 50 100 10g"

# below this the loop gain has no bearing on the margins, and Tv Ti - 1 cancels to few digits
FLOOR_DB = -80.0

# both runs start from the closed loop's operating point, since VZ and IZ are 0 V and 0 A at DC
CONTROL = f"""\
.control
alter @vz[acmag] = 1
alter @iz[acmag] = 0
{SWEEP}
wrdata {VOLTAGE_FILE} v({{x}}) v({{y}})
alter @vz[acmag] = 0
alter @iz[acmag] = 1
{SWEEP}
wrdata {CURRENT_FILE} v({{x}}) v({{y}}) i(vz)
.endc
"""

# nodes an element letter takes before its value or model
NODE_COUNT = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "e": 4, "g": 4, "m": 4, "q": 3}


@dataclass(frozen=True)
class Margins:
    phase_margin_deg: float
    crossover_hz: float
    gain_margin_db: float | None
    phase_crossover_hz: float | None
    unity_crossings: int


def _logical_lines(text):
    """SPICE lines with '+' continuations joined, as (first physical line index, text)."""
    joined = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([index, line])
    return joined


def _node_slots(tokens):
    """Indices of the node tokens of an instance line."""
    letter = tokens[0][0].lower()
    if letter == "x":
        plain = [index for index, token in enumerate(tokens) if "=" not in token]
        return plain[1:-1]
    if letter not in NODE_COUNT:
        raise ValueError(f"instance {tokens[0]}: element type {letter!r} is not handled")
    return list(range(1, 1 + NODE_COUNT[letter]))


def _on_net(token, net):
    """A node on net, or on one of the pieces an RC extraction names NET__*."""
    token, net = token.lower(), net.lower()
    return token == net or token.startswith(f"{net}__")


def _selected(tokens, pattern):
    """Whether an instance line matches MODEL:NODE:NODE..., where * takes any node."""
    model, *nodes = pattern.lower().split(":")
    plain = [token for token in tokens if "=" not in token]
    if tokens[0][0].lower() != "x" or plain[-1].lower() != model or len(plain) - 2 != len(nodes):
        return False
    return all(node == "*" or _on_net(token, node) for token, node in zip(plain[1:-1], nodes))


def break_loop(netlist, cell, net, instances, port=PORT):
    """The netlist with the terminals of the instances on net moved to a new last port of cell.

    An instance is named, or chosen by a pattern MODEL:NODE:NODE... with * for any node, which
    also holds in an extracted netlist whose devices are renumbered and whose nets are split."""
    if not instances:
        raise ValueError("no instance named to move")
    wanted = {name.lower(): name for name in instances}
    if len(wanted) != len(instances):
        raise ValueError(f"an instance is named twice in {', '.join(instances)}")
    patterns = {name for name in wanted if ":" in name}

    lines = _logical_lines(netlist)
    start = end = None
    for position, (_, line) in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            if start is not None:
                raise ValueError(f"subcircuit {cell} is defined twice")
            start = position
        elif tokens[0].lower() == ".ends" and start is not None and end is None:
            end = position
    if start is None:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    if end is None:
        raise ValueError(f"subcircuit {cell} has no .ends")

    header = lines[start][1].split()
    ports = [token for token in header[2:] if "=" not in token]
    if net.lower() not in (name.lower() for name in ports):
        raise ValueError(f"net {net} is not a port of {cell} ({' '.join(ports)})")
    body_nets = set()
    for _, line in lines[start + 1:end]:
        tokens = line.split()
        if tokens and tokens[0][0].isalpha():
            body_nets.update(tokens[index].lower() for index in _node_slots(tokens))
    if port.lower() in body_nets or port.lower() in (name.lower() for name in ports):
        raise ValueError(f"{cell} already has a net {port}")

    # the new port goes after the last port, ahead of any parameters
    last = max(index for index, token in enumerate(header) if "=" not in token)
    header.insert(last + 1, port)
    lines[start][1] = " ".join(header)

    moved = set()
    for position in range(start + 1, end):
        tokens = lines[position][1].split()
        if not tokens:
            continue
        chosen = [pattern for pattern in patterns if _selected(tokens, pattern)]
        if tokens[0].lower() not in wanted and not chosen:
            continue
        slots = [index for index in _node_slots(tokens) if _on_net(tokens[index], net)]
        if not slots:
            raise ValueError(f"instance {tokens[0]} has no terminal on {net}")
        for index in slots:
            tokens[index] = port
        lines[position][1] = " ".join(tokens)
        moved.update([tokens[0].lower()] + chosen)
    missing = [wanted[name] for name in wanted if name not in moved]
    if missing:
        raise ValueError(f"no instance {', '.join(missing)} in {cell}")

    return "\n".join(line for _, line in lines) + "\n"


def injection_nodes(deck):
    """(x, y) from the deck's VZ x y and IZ 0 x lines."""
    found = {}
    for _, line in _logical_lines(deck):
        tokens = line.split()
        if tokens and tokens[0].lower() in ("vz", "iz"):
            if tokens[0].lower() in found:
                raise ValueError(f"{tokens[0]} is given twice")
            if len(tokens) < 3:
                raise ValueError(f"{tokens[0]} has no two nodes: {line.strip()!r}")
            found[tokens[0].lower()] = (tokens[1].lower(), tokens[2].lower())
    for name in ("vz", "iz"):
        if name not in found:
            raise ValueError(f"the deck has no {name.upper()} injection source")
    x, y = found["vz"]
    if found["iz"] != ("0", x):
        raise ValueError(f"IZ must feed the moved side from ground (IZ 0 {x}), not {' '.join(found['iz'])}")
    if x == y:
        raise ValueError(f"VZ has both nodes on {x}")
    return x, y


def compose(deck, header, netlist, neighbours=()):
    """The bench deck with the header, the broken netlist, the netlists of the cells beside it and the two injection runs."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise ValueError("the deck has no title line")
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() in (".control", ".end"):
            raise ValueError(f"the deck must leave .control and .end to the method: {line.strip()!r}")
    x, y = injection_nodes(deck)
    body = [lines[0], f".include {header}", f".include {netlist}", *(f".include {path}" for path in neighbours), *lines[1:]]
    return "\n".join(body) + "\n" + CONTROL.format(x=x, y=y) + ".end\n"


def _read_complex(path, vectors):
    """Frequency and complex vectors from ngspice wrdata (f re im per vector)."""
    path, lines = text_lines(path)
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 3 * vectors:
            raise ValueError(f"{path} line {number}: expected {3 * vectors} fields, found {len(fields)}")
        try:
            values = [parse_number(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number}: not a number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path} line {number}: a value is not finite")
        if any(values[3 * index] != values[0] for index in range(vectors)):
            raise ValueError(f"{path} line {number}: the vectors disagree on the frequency")
        rows.append(values)

    data = np.array(rows)
    frequency = data[:, 0]
    if len(frequency) < 2:
        raise ValueError(f"{path}: {len(frequency)} point, at least two are needed")
    if not (np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise ValueError(f"{path}: frequencies must be positive and rising")
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]


def loop_gain(voltage_file, current_file):
    """Frequency and T from the two injection runs."""
    frequency, (vx, vy) = _read_complex(voltage_file, 2)
    current_frequency, (cx, cy, iy) = _read_complex(current_file, 3)
    if frequency.shape != current_frequency.shape or not np.allclose(frequency, current_frequency, rtol=1e-9, atol=0):
        raise ValueError(f"{voltage_file} and {current_file} hold different frequencies")

    # each run must carry its own injection and not the other's
    if np.max(np.abs(vx - vy - 1)) > 1e-6:
        raise ValueError(f"{voltage_file}: v(x) - v(y) is not the 1 V injection")
    if np.max(np.abs(cx - cy)) > 1e-6 * max(1.0, float(np.max(np.abs(cx)))):
        raise ValueError(f"{current_file}: x and y differ, so VZ was not at 0 V")
    if np.any(vx == 0) or np.any(iy == 1):
        raise ValueError("an injection run gave no response on the moved side")
    if np.all(cx == 0):
        raise ValueError(f"{current_file}: the current injection gave no response")

    tv = -vy / vx
    ti = iy / (1 - iy)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        t = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise ValueError("the loop gain is not finite and non-zero at every frequency")
    return frequency, t


def margins(frequency, t):
    """Least phase margin over every 0 dB crossing and least gain margin over every -180 degree crossing,
    from the start of the sweep to the first point below FLOOR_DB."""
    frequency, t = sweep_arrays(frequency, t, "loop gain", complex)
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise ValueError("the loop gain must be finite and non-zero")

    gain = 20 * np.log10(np.abs(t))
    below = np.nonzero(gain < FLOOR_DB)[0]
    if below.size:
        frequency, t, gain = frequency[:below[0] + 1], t[:below[0] + 1], gain[:below[0] + 1]
    phase = np.degrees(np.unwrap(np.angle(t)))
    if np.any(np.abs(np.diff(phase)) > 90):
        raise ValueError("the phase moves by more than 90 degrees between two points, so the sweep is too coarse")
    logf = np.log10(frequency)

    # the crossover must lie inside the sweep, with gain above 0 dB at its start
    if gain[0] <= 0:
        raise ValueError(f"the loop gain is {gain[0]:.3g} dB at {frequency[0]:g} Hz, so the sweep starts above the crossover")
    if gain[-1] >= 0:
        raise ValueError(f"the loop gain is {gain[-1]:.3g} dB at {frequency[-1]:g} Hz, so the sweep ends below the crossover")

    unity = []
    for index in np.nonzero((gain[:-1] > 0) != (gain[1:] > 0))[0]:
        share = gain[index] / (gain[index] - gain[index + 1])
        at = 10 ** (logf[index] + share * (logf[index + 1] - logf[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        unity.append((180 + angle, at))

    # phase crossings of -180 degrees and of every turn beyond it
    turns = np.floor((phase + 180) / 360)
    crossings = []
    for index in np.nonzero(turns[:-1] != turns[1:])[0]:
        level = -180 + 360 * max(turns[index], turns[index + 1])
        share = (level - phase[index]) / (phase[index + 1] - phase[index])
        at = 10 ** (logf[index] + share * (logf[index + 1] - logf[index]))
        crossings.append((-(gain[index] + share * (gain[index + 1] - gain[index])), at))

    # equal margins go to the lower frequency
    phase_margin, crossover = min(unity, key=lambda item: (item[0], item[1]))
    gain_margin, phase_crossover = min(crossings, key=lambda item: (item[0], item[1])) if crossings else (None, None)
    return Margins(float(phase_margin), float(crossover),
                   None if gain_margin is None else float(gain_margin),
                   None if phase_crossover is None else float(phase_crossover),
                   len(unity))


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set; run this as a signoff command bench")
    return value


def simulate(deck_path, cell, net, instances, folder, header, netlist, neighbours=()):
    """Writes the broken netlist and the deck into folder and runs ngspice there."""
    folder = Path(folder)
    checked = [(Path(deck_path), "deck"), (Path(header), "header"), (Path(netlist), "netlist")]
    for path, what in checked + [(Path(path), "neighbour") for path in neighbours]:
        if not path.is_file():
            raise ValueError(f"{what} {path}: no such file")

    broken = break_loop(Path(netlist).read_text(), cell, net, instances)
    (folder / "loop_cells.spice").write_text(broken)
    deck = compose(Path(deck_path).read_text(), Path(header).resolve(), (folder / "loop_cells.spice").resolve(),
                   [Path(path).resolve() for path in neighbours])
    (folder / "loop.sp").write_text(deck)
    for name in (VOLTAGE_FILE, CURRENT_FILE):
        (folder / name).unlink(missing_ok=True)

    spice.run(folder, "loop.sp", "loop.log")
    return loop_gain(folder / VOLTAGE_FILE, folder / CURRENT_FILE)


def report(frequency, t, found, folder=None):
    if folder is not None:
        with open(Path(folder) / GAIN_FILE, "w") as out:
            for f, value in zip(frequency, t):
                out.write(f"{f:.6e} {20 * math.log10(abs(value)):.6e} {math.degrees(np.angle(value)):.6e}\n")
    print(f"phase_margin_deg = {found.phase_margin_deg:.4g}")
    print(f"crossover_mhz = {found.crossover_hz / 1e6:.4g}")
    print(f"unity_crossings = {found.unity_crossings}")
    if found.gain_margin_db is not None:
        print(f"gain_margin_db = {found.gain_margin_db:.4g}")
        print(f"phase_crossover_mhz = {found.phase_crossover_hz / 1e6:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rapid_reset.loopgain",
                                     description="phase and gain margin by double injection at a break in one net of a cell")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="break the cell of $SIGNOFF_NETLIST, run the deck in $SIGNOFF_DIR, print the margins")
    run.add_argument("deck", type=Path, help="circuit with VZ x y and IZ 0 x, and no .control")
    run.add_argument("cell")
    run.add_argument("net", help="the port whose instances are moved to FB")
    run.add_argument("instances", nargs="+", help="instances whose terminal on NET moves to FB")
    run.add_argument("--with", dest="neighbours", nargs="+", default=[], type=Path, metavar="NETLIST",
                     help="netlists of the other cells that the deck instantiates")
    files = commands.add_parser("margins", help="print the margins of two injection runs already written")
    files.add_argument("voltage", type=Path)
    files.add_argument("current", type=Path)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "run":
            folder = Path(_environment("SIGNOFF_DIR"))
            frequency, t = simulate(arguments.deck, arguments.cell, arguments.net, arguments.instances, folder,
                                    _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST"), arguments.neighbours)
        else:
            folder = None
            frequency, t = loop_gain(arguments.voltage, arguments.current)
        found = margins(frequency, t)
    except ValueError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 2

    report(frequency, t, found, folder)

    # every corner of this amplifier crosses -180 degrees well inside the sweep
    if found.gain_margin_db is None:
        print(f"loopgain: the phase does not reach -180 degrees below {frequency[-1]:g} Hz, so no gain margin is measured", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
