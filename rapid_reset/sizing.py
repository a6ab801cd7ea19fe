"""Sizing of the amplifier's input pair and bias by Optuna, on the schematic with batch ngspice."""

import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

from . import loopgain, noise, spice

TEMPLATE = Path("cells/csa.spice")
LIMITS = Path("signoff/frontend.limits.toml")
CONFIGURATION = Path("signoff/frontend.toml")
OUTPUT = Path("sizing")
WORK = Path("build/sizing")
CORNERS = ("tt", "slow_hot", "fast_cold")

# crossings beyond the specification's corners, with the tt corner's parameters
CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 3.3, "temp": -40, "res": "wcs", "cap": "wcs"},
    "fast_hot": {"process": "ff", "vdd": 3.3, "temp": 85, "res": "bcs", "cap": "bcs"},
}

CHARGES = {"small": 0.15e-12, "large": 1.5e-12}

SEED = 7
TRIALS = 200
BATCH = 8
STARTUP = 16

# the tail and second-stage mirrors repeat 10 uA fingers of 10/2 um, and the tail splits in two
FINGER_UA = 10
MIRROR_FINGER_UM = 10
TAIL_STEP_UA = FINGER_UA // 2
SECOND_STEP_UA = FINGER_UA

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)


class TrialFailed(Exception):
    """A simulation crashed, hit a count limit, or left a figure missing or garbled."""


class SearchFailed(Exception):
    """The search cannot give a result."""


@dataclass(frozen=True)
class Sizes:
    pair_fingers: int
    pair_finger_um: float
    pair_length_um: float
    tail_ua: int
    second_stage_ua: int
    cc_units: int
    rz_length_um: float

    @property
    def pair_width_um(self):
        return round(self.pair_fingers * self.pair_finger_um, 3)


# name: (low, high, step)
SPACE = {
    "pair_fingers": (16, 96, 4),
    "pair_finger_um": (4.0, 10.0, 0.5),
    "pair_length_um": (0.5, 1.0, 0.05),
    "tail_ua": (60, 160, TAIL_STEP_UA),
    "second_stage_ua": (40, 160, SECOND_STEP_UA),
    "cc_units": (4, 12, 1),
    "rz_length_um": (4.0, 30.0, 1.0),
}


# the first trial of every search: the schematic's sizes before the search
HAND_DESIGN = Sizes(pair_fingers=60, pair_finger_um=10.0, pair_length_um=0.5, tail_ua=160,
                    second_stage_ua=110, cc_units=8, rz_length_um=16.0)


@dataclass(frozen=True)
class Limit:
    name: str
    figures: tuple
    bound: float
    upper: bool

    def violation(self, figures):
        """Positive when the limit is missed, by how much."""
        values = [figures[name] for name in self.figures]
        return max(values) - self.bound if self.upper else self.bound - min(values)


# the amplifier's share of the supply budget, and room for extraction and the range booster
CONSTRAINTS = (
    Limit("supply", ("tt.supply_ma",), 0.44, True),
    Limit("rise", ("slow_hot.rise_small_ns", "slow_hot.rise_large_ns",
                   "slow_cold.rise_small_ns", "slow_cold.rise_large_ns"), 16.0, True),
    Limit("phase_margin", ("slow_hot.phase_margin_deg",), 60.0, False),
    Limit("overshoot", ("fast_cold.overshoot_large_pct",), 5.0, True),
    Limit("overshoot_small", ("fast_hot.overshoot_small_pct",), 5.0, True),
)
OBJECTIVE = ("tt.enc_e", "slow_hot.enc_e")

# (corner, bench, charge); a spectrum needs the gain of the small pulse at its corner
RUNS = (
    ("tt", "op", None),
    ("tt", "pulse", "small"),
    ("tt", "spectrum", None),
    ("slow_hot", "pulse", "small"),
    ("slow_hot", "pulse", "large"),
    ("slow_hot", "spectrum", None),
    ("slow_hot", "loop", None),
    ("slow_cold", "pulse", "small"),
    ("slow_cold", "pulse", "large"),
    ("fast_cold", "pulse", "large"),
    ("fast_hot", "pulse", "small"),
)


def full_runs(corners):
    return tuple(run for corner in corners for run in (
        (corner, "op", None), (corner, "pulse", "small"), (corner, "pulse", "large"),
        (corner, "spectrum", None), (corner, "loop", None)))


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    params: tuple

    def header(self, models):
        lines = [f"* {self.name}: {self.process}, {self.vdd:g} V, {self.temp:g} C, res {self.res}, cap {self.cap}"]
        for library, section in (("cornerMOSlv", f"mos_{self.process}"), ("cornerMOShv", f"mos_{self.process}"),
                                 ("cornerRES", f"res_{self.res}"), ("cornerCAP", f"cap_{self.cap}"),
                                 ("cornerHBT", "hbt_typ"), ("cornerDIO", f"dio_{self.process}")):
            lines.append(f".lib {Path(models) / (library + '.lib')} {section}")
        lines.append(f".include {Path(models) / 'sg13g2_bondpad.lib'}")
        lines.append(f".temp {self.temp:g}")
        lines.append(f".param vdd={self.vdd:g}")
        lines += [f".param {name}={value:g}" for name, value in self.params]
        return "\n".join(lines) + "\n"


def _corner(name, entry, params, path):
    try:
        process = entry["process"]
        if process not in ("tt", "ss", "ff"):
            raise ValueError(f"process {process!r} is not tt, ss or ff")
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        for what, value in (("res", res), ("cap", cap)):
            if value not in ("typ", "bcs", "wcs"):
                raise ValueError(f"{what} {value!r} is not typ, bcs or wcs")
        values = tuple(sorted((key, float(value)) for key, value in params.items()))
        return Corner(name, process, float(entry["vdd"]), float(entry["temp"]), res, cap, values)
    except (KeyError, TypeError, ValueError) as error:
        raise SearchFailed(f"{path}: corner {name}: {error}")


def _read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SearchFailed(f"{path}: {error}")


def read_corners(path=LIMITS):
    """The specification's corners and the crossings, by name."""
    path = Path(path)
    table = _read_toml(path)
    entries = {entry.get("name"): entry for entry in table.get("corner", [])}
    missing = [name for name in CORNERS if name not in entries]
    if missing:
        raise SearchFailed(f"{path}: no corner {', '.join(missing)}")
    corners = {name: _corner(name, entries[name], entries[name].get("params", {}), path) for name in CORNERS}
    for name in ("cdet", "cload", "tshape"):
        if any(name not in dict(corner.params) for corner in corners.values()):
            raise SearchFailed(f"{path}: a corner lacks the parameter {name}")
    typical = entries["tt"].get("params", {})
    corners.update({name: _corner(name, entry, typical, "crossing") for name, entry in CROSSINGS.items()})
    return corners


def loop_break(path=CONFIGURATION):
    """Deck, cell, net, instances and neighbour netlists of the loop bench's command, as signoff runs it."""
    path = Path(path)
    table = _read_toml(path)
    for bench in table.get("bench", []):
        if bench.get("name") == "loop":
            words = shlex.split(bench.get("command", ""))
            if "run" not in words or len(words) < words.index("run") + 5:
                raise SearchFailed(f"{path}: the loop command names no deck, cell, net and instances")
            words = words[words.index("run") + 1:]
            neighbours = ()
            if "--with" in words:
                neighbours = tuple(Path(word) for word in words[words.index("--with") + 1:])
                words = words[:words.index("--with")]
            if len(words) < 4:
                raise SearchFailed(f"{path}: the loop command names no deck, cell, net and instances")
            deck, cell, net, *instances = words
            return Path(deck), cell, net, tuple(instances), neighbours
    raise SearchFailed(f"{path}: no loop bench")


# schematic

def _number(value):
    return f"{round(value, 4):g}"


def _set(line, **values):
    for key, value in values.items():
        line, count = re.subn(rf"(\s{key}=)\S+", rf"\g<1>{value}", line)
        if count != 1:
            raise ValueError(f"no single {key}= in {line.strip()!r}")
    return line


def write_netlist(sizes, template):
    """The amplifier schematic with the searched devices set to sizes."""
    if sizes.tail_ua % TAIL_STEP_UA or sizes.second_stage_ua % SECOND_STEP_UA:
        raise ValueError(f"tail {sizes.tail_ua} uA or second stage {sizes.second_stage_ua} uA is off the mirror's steps")
    tail = 2 * sizes.tail_ua // FINGER_UA
    second = sizes.second_stage_ua // FINGER_UA
    out, placed, seen = [], False, set()
    for line in template.splitlines():
        words = line.split()
        name = words[0].upper() if words else ""
        if name in ("XM1", "XM2"):
            line = _set(line, w=f"{_number(sizes.pair_width_um)}u", l=f"{_number(sizes.pair_length_um)}u", ng=sizes.pair_fingers)
        elif name == "XMT":
            line = _set(line, w=f"{tail * MIRROR_FINGER_UM}u", ng=tail)
        elif name == "XM6":
            line = _set(line, w=f"{second * MIRROR_FINGER_UM}u", ng=second)
        elif name == "XRZ":
            line = _set(line, l=f"{_number(sizes.rz_length_um)}u")
        elif re.fullmatch(r"XCC\d+", name):
            if not placed:
                out += [re.sub(r"^XCC\d+", f"XCC{index}", line) for index in range(1, sizes.cc_units + 1)]
                placed = True
            seen.add("XCC")
            continue
        seen.add(name)
        out.append(line)
    missing = {"XM1", "XM2", "XMT", "XM6", "XRZ", "XCC"} - seen
    if missing:
        raise ValueError(f"the template has no {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def _value(line, key):
    match = re.search(rf"\s{key}=(\S+)", line)
    if not match:
        raise ValueError(f"no {key}= in {line.strip()!r}")
    text = match.group(1)
    try:
        return float(text[:-1]) if text.endswith("u") else float(text) * 1e6 if key in ("w", "l") else float(text)
    except ValueError:
        raise ValueError(f"{key}={text} is not a number in {line.strip()!r}")


def read_sizes(text):
    """The searched sizes as drawn in an amplifier schematic."""
    lines = {}
    units = 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        name = words[0].upper()
        if re.fullmatch(r"XCC\d+", name):
            units += 1
        elif name in ("XM1", "XM2", "XMT", "XM6", "XRZ"):
            if name in lines:
                raise ValueError(f"{name} is given twice")
            lines[name] = line
    missing = {"XM1", "XM2", "XMT", "XM6", "XRZ"} - set(lines)
    if missing or not units:
        raise ValueError(f"no {', '.join(sorted(missing | ({'XCC'} if not units else set())))} in the schematic")

    pair = [tuple(_value(lines[name], key) for key in ("w", "l", "ng")) for name in ("XM1", "XM2")]
    if pair[0] != pair[1]:
        raise ValueError(f"XM1 and XM2 differ: {pair[0]} and {pair[1]}")
    width, length, fingers = pair[0]
    mirrors = {}
    for name in ("XMT", "XM6"):
        w, ng = _value(lines[name], "w"), _value(lines[name], "ng")
        if not math.isclose(w, ng * MIRROR_FINGER_UM) or ng != int(ng):
            raise ValueError(f"{name} is not whole {MIRROR_FINGER_UM} um fingers: w={w:g}u ng={ng:g}")
        mirrors[name] = int(ng)
    if fingers != int(fingers):
        raise ValueError(f"XM1 has ng={fingers:g}")
    return Sizes(pair_fingers=int(fingers), pair_finger_um=round(width / fingers, 4), pair_length_um=round(length, 4),
                 tail_ua=mirrors["XMT"] * TAIL_STEP_UA, second_stage_ua=mirrors["XM6"] * SECOND_STEP_UA, cc_units=units,
                 rz_length_um=round(_value(lines["XRZ"], "l"), 4))


def suggest(trial):
    """Sizes drawn from the search space by an Optuna trial."""
    values = {}
    for name, (low, high, step) in SPACE.items():
        if isinstance(step, int):
            values[name] = trial.suggest_int(name, low, high, step=step)
        else:
            values[name] = round(trial.suggest_float(name, low, high, step=step), 4)
    return Sizes(**values)


# figures

def violations(figures):
    """Each constraint's excess over its limit; zero or less is met."""
    try:
        return {limit.name: limit.violation(figures) for limit in CONSTRAINTS}
    except KeyError as error:
        raise TrialFailed(f"no figure {error}")


def scaled(figures):
    """Each excess as a fraction of its limit, so that nanoseconds and degrees weigh alike in the sampler's ranking."""
    return {limit.name: excess / limit.bound for limit, excess in zip(CONSTRAINTS, violations(figures).values())}


def feasible(figures):
    return all(value <= 0 for value in violations(figures).values())


def objective(figures):
    """The larger ENC of tt and slow_hot."""
    try:
        return max(figures[name] for name in OBJECTIVE)
    except KeyError as error:
        raise TrialFailed(f"no figure {error}")


def read_printed(text, names, where):
    """Figures printed as 'name = number', each expected exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in found:
                raise TrialFailed(f"{where}: {name} printed twice")
            try:
                found[name] = noise.parse_number(value)
            except ValueError:
                raise TrialFailed(f"{where}: {name} = {value} is not a number")
            if not math.isfinite(found[name]):
                raise TrialFailed(f"{where}: {name} = {value} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise TrialFailed(f"{where}: no {', '.join(missing)}")
    return found


def compose(deck, header, netlist, parameters=None, neighbours=()):
    """A bench deck with the corner's header, the netlist and the netlists of the cells beside it after its title line."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise ValueError("the deck has no title line")
    parameters = dict(parameters or {})
    for index, line in enumerate(lines):
        match = PARAMETER.match(line.strip())
        if match and match.group(1) in parameters:
            lines[index] = f".param {match.group(1)}={parameters.pop(match.group(1)):g}"
    if parameters:
        raise ValueError(f"the deck sets no {', '.join(parameters)}")
    includes = [f".include {header}", f".include {netlist}", *(f".include {path}" for path in neighbours)]
    return "\n".join([lines[0], *includes, *lines[1:]]) + "\n"


def ngspice(folder, deck_text, name="run"):
    """Runs a deck in folder and returns its log; any ngspice failure raises TrialFailed."""
    (Path(folder) / f"{name}.sp").write_text(deck_text)
    try:
        return spice.run(folder, f"{name}.sp", f"{name}.log")
    except ValueError as error:
        raise TrialFailed(str(error))


class Bench:
    """Runs the amplifier benches on one schematic in one folder."""

    def __init__(self, corners, template, folder, benches=Path("benches"), configuration=CONFIGURATION):
        try:
            self.models = spice.kit() / "models"
        except ValueError as error:
            raise SearchFailed(str(error))
        self.corners = corners
        self.template = template
        self.folder = Path(folder)
        self.decks = {}
        for name in ("op", "pulse", "spectrum"):
            path = Path(benches) / f"{name}.sp"
            if not path.is_file():
                raise SearchFailed(f"{path}: no such file")
            self.decks[name] = path.read_text()
        self.loop = loop_break(configuration)

        # the benches carry the comparator and the sink beside the amplifier, as the loop command names them
        root = Path(configuration).resolve().parent.parent
        self.neighbours = [root / path for path in self.loop[4]]
        for path in self.neighbours:
            if not path.is_file():
                raise SearchFailed(f"{path}: no such file")

    def _prepare(self, sizes):
        self.folder.mkdir(parents=True, exist_ok=True)
        netlist = self.folder / "cells.spice"
        try:
            netlist.write_text(write_netlist(sizes, self.template))
        except ValueError as error:
            raise TrialFailed(str(error))
        return netlist.resolve()

    def _header(self, corner):
        path = self.folder / f"header_{corner}.spice"
        path.write_text(self.corners[corner].header(self.models))
        return path.resolve()

    def run(self, sizes, runs=RUNS, netlist=None):
        """Figures of the runs on the schematic at sizes, or on a given netlist of the cell, such as an extracted one."""
        if netlist is None:
            netlist = self._prepare(sizes)
        else:
            self.folder.mkdir(parents=True, exist_ok=True)
            netlist = Path(netlist).resolve()
            if not netlist.is_file():
                raise TrialFailed(f"{netlist}: no such netlist")
        figures = {}
        for corner, bench, charge in runs:
            where = f"{bench} at {corner}" + (f", {charge} charge" if charge else "")
            header = self._header(corner)
            try:
                if bench == "op":
                    text = ngspice(self.folder, compose(self.decks["op"], header, netlist, neighbours=self.neighbours))
                    figures[f"{corner}.supply_ma"] = read_printed(text, ["idd_ma"], where)["idd_ma"]
                elif bench == "pulse":
                    deck = compose(self.decks["pulse"], header, netlist, {"qin": CHARGES[charge]}, self.neighbours)
                    found = read_printed(ngspice(self.folder, deck), ["gain_mv_fc", "rise_ns", "overshoot_pct"], where)
                    for name, value in found.items():
                        figures[f"{corner}.{name.replace('_', f'_{charge}_', 1)}"] = value
                elif bench == "spectrum":
                    gain = figures.get(f"{corner}.gain_small_mv_fc")
                    if gain is None:
                        raise ValueError(f"no small pulse ran at {corner} before its spectrum")
                    (self.folder / "out_noise.txt").unlink(missing_ok=True)
                    ngspice(self.folder, compose(self.decks["spectrum"], header, netlist, neighbours=self.neighbours))
                    f, density = noise.read_spectrum(self.folder / "out_noise.txt")
                    tau = dict(self.corners[corner].params)["tshape"]
                    figures[f"{corner}.enc_e"] = noise.enc(f, density, gain * 1e12, tau)
                elif bench == "loop":
                    deck, cell, net, instances, _ = self.loop
                    frequency, gain = loopgain.simulate(deck, cell, net, instances, self.folder, header, netlist, self.neighbours)
                    found = loopgain.margins(frequency, gain)
                    figures[f"{corner}.phase_margin_deg"] = found.phase_margin_deg
                    figures[f"{corner}.crossover_mhz"] = found.crossover_hz / 1e6
                else:
                    raise ValueError(f"no bench {bench}")
            except TrialFailed as error:
                raise TrialFailed(f"{where}: {error}")
            except ValueError as error:
                raise TrialFailed(f"{where}: {error}")
        return figures


# search

@dataclass
class Record:
    trial: int
    sampler: str
    sizes: Sizes
    figures: dict
    error: str = ""

    @property
    def failed(self):
        return bool(self.error)

    @property
    def feasible(self):
        return not self.failed and feasible(self.figures)

    @property
    def value(self):
        return None if self.failed else objective(self.figures)


def make_sampler(name, seed):
    import optuna
    if name == "tpe":
        return optuna.samplers.TPESampler(seed=seed, n_startup_trials=STARTUP, multivariate=True)
    if name == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    raise SearchFailed(f"no sampler {name}; use tpe or random")


def _batch(sizes, workers, evaluate, folder):
    """Each worker takes every workers-th trial of the batch in its own folder; results come back in trial order."""
    def chunk(worker):
        results = []
        for index in range(worker, len(sizes), workers):
            try:
                results.append((index, evaluate(sizes[index], Path(folder) / f"worker{worker}")))
            except TrialFailed as error:
                results.append((index, error))
        return results

    results = [None] * len(sizes)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for chunk_results in pool.map(chunk, range(min(workers, len(sizes)))):
            for index, result in chunk_results:
                results[index] = result
    return results


def search(sampler_name, trials, seed, workers, evaluate, folder, batch=BATCH, report=None, start=None):
    """Ask-and-tell in fixed batches, told in trial order, so the trials do not depend on the worker count.
    The sizes in start, where given, are the first trial."""
    import optuna
    if trials < 1 or workers < 1 or batch < 1:
        raise SearchFailed("trials, workers and batch must be at least 1")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=make_sampler(sampler_name, seed))
    if start is not None:
        study.enqueue_trial(asdict(start))
    records, failed, last_error = [], 0, ""
    for first in range(0, trials, batch):
        asked, sizes = [], []
        for _ in range(min(batch, trials - first)):
            trial = study.ask()
            asked.append(trial)
            sizes.append(suggest(trial))
        for trial, size, result in zip(asked, sizes, _batch(sizes, workers, evaluate, folder)):
            try:
                if isinstance(result, TrialFailed):
                    raise result
                values = scaled(result)
                value = objective(result)
            except TrialFailed as error:
                study.tell(trial, state=optuna.trial.TrialState.FAIL)
                records.append(Record(trial.number, sampler_name, size, {}, str(error) or "failed"))
                last_error = records[-1].error
                failed += 1
                continue
            for name, excess in values.items():
                trial.set_constraint(name, excess)
            study.tell(trial, value)
            records.append(Record(trial.number, sampler_name, size, dict(result)))
        if report:
            report(records)
        if failed > trials / 10:
            raise SearchFailed(f"{failed} of {trials} trials failed, more than a tenth; the last: {last_error}")
    return records


def best(records):
    """The feasible trial of least objective, the earlier of equals."""
    candidates = [record for record in records if record.feasible]
    if not candidates:
        return None
    return min(candidates, key=lambda record: (record.value, record.trial))


def history(records, counts):
    """The best feasible objective after each count of trials, None before the first feasible one."""
    found = []
    for count in counts:
        winner = best([record for record in records if record.trial < count])
        found.append(None if winner is None else winner.value)
    return found


# outputs

def _format(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def write_trials(path, records, generator):
    names = sorted({name for record in records for name in record.figures})
    with open(path, "w", newline="") as out:
        out.write(f"# generated by {generator}; each trial's sizes and figures, one row a trial\n")
        writer = csv.writer(out, lineterminator="\n")
        sized = [field.name for field in fields(Sizes)]
        writer.writerow(["sampler", "trial", *sized, "pair_width_um", *names, "objective_e", "feasible", "error"])
        for record in records:
            writer.writerow([record.sampler, record.trial, *(_format(getattr(record.sizes, name)) for name in sized),
                             _format(record.sizes.pair_width_um),
                             *(_format(record.figures[name]) if name in record.figures else "" for name in names),
                             "" if record.failed else _format(record.value),
                             "" if record.failed else str(record.feasible).lower(), record.error])


def _toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join("nan" if item is None else _toml_value(item) for item in value) + "]"
    if isinstance(value, float):
        if not math.isfinite(value):
            return "nan"
        text = f"{value:.6g}"
        return text if re.search(r"[.en]", text) else text + ".0"
    return str(value)


def _write_toml(path, generator, sections):
    lines = [f"# generated by {generator}"]
    for section, values in sections.items():
        lines += ["", f"[{section}]"]
        lines += [f"{key} = {_toml_value(value)}" for key, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def write_result(path, generator, run, sizes, figures, extra):
    sections = {"run": run, "sizes": dict(asdict(sizes), pair_width_um=sizes.pair_width_um)}
    corners = sorted({name.split(".")[0] for name in figures}, key=lambda name: (name not in CORNERS, name))
    for corner in corners:
        sections[f"figures.{corner}"] = {name.split(".", 1)[1]: value for name, value in sorted(figures.items())
                                         if name.split(".")[0] == corner}
    _write_toml(path, generator, dict(sections, **extra))


def read_result(path=OUTPUT / "result.toml"):
    table = _read_toml(path)
    try:
        return Sizes(**{field.name: table["sizes"][field.name] for field in fields(Sizes)})
    except (KeyError, TypeError) as error:
        raise SearchFailed(f"{path}: {error}")


def parse_changes(words):
    """NAME=VALUE words as sizes, each on the search's grid."""
    names = [field.name for field in fields(Sizes)]
    changes = {}
    for word in words:
        name, equals, text = word.partition("=")
        if not equals or name not in names:
            raise SearchFailed(f"{word!r} is not NAME=VALUE with NAME one of {', '.join(names)}")
        if name in changes:
            raise SearchFailed(f"{name} is set twice")
        low, high, step = SPACE[name]
        try:
            value = int(text) if isinstance(step, int) else float(text)
        except ValueError:
            raise SearchFailed(f"{name} = {text!r} is not a number")
        if not low <= value <= high or not math.isclose((value - low) / step, round((value - low) / step), abs_tol=1e-9):
            raise SearchFailed(f"{name} = {text} is off the search's grid ({low} to {high} in steps of {step})")
        changes[name] = value
    if not changes:
        raise SearchFailed("no size to change")
    return changes


def adjust(path, changes, reason, evaluate, generator):
    """Sets sizes of the result at path outside the search and takes its figures again at every corner; the search's
    own sections stay as they were, and [adjusted] records what changed and why."""
    path = Path(path)
    table = _read_toml(path)
    before = read_result(path)
    after = replace(before, **changes)
    if after == before:
        raise SearchFailed(f"{path} already holds {changes}")
    if not reason.strip():
        raise SearchFailed("an adjustment needs its reason")
    if "adjusted" in table:
        raise SearchFailed(f"{path} is adjusted already; run the search again rather than stack adjustments")
    try:
        first_line = path.read_text().splitlines()[0]
    except IndexError:
        raise SearchFailed(f"{path} is empty")
    origin = first_line.removeprefix("# generated by ").strip()

    figures = evaluate(after)
    record = {"command": generator, "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "reason": reason.strip()}
    for name in changes:
        record[f"{name}_searched"] = getattr(before, name)
    extra = {section: values for section, values in _sections(table) if section not in ("run", "sizes")
             and not section.startswith("figures.")}
    extra["adjusted"] = record
    write_result(path, f"{origin}, then adjusted by {generator}", table.get("run", {}), after, figures, extra)
    return after


def _sections(table, prefix=""):
    """(dotted name, keys) of every table that holds values, in file order."""
    values = {key: value for key, value in table.items() if not isinstance(value, dict)}
    if values and prefix:
        yield prefix, values
    for key, value in table.items():
        if isinstance(value, dict):
            yield from _sections(value, f"{prefix}.{key}" if prefix else key)


def _versions():
    import optuna
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-\S+", done.stdout)
    return optuna.__version__, match.group(0) if match else "unknown"


def _progress(label, path=None):
    def report(records):
        if path is not None:
            write_trials(path, records, "python -m rapid_reset.sizing, in progress")
        winner = best(records)
        failed = sum(record.failed for record in records)
        shown = "none feasible" if winner is None else f"best {winner.value:.1f} e- at trial {winner.trial}"
        print(f"{label}: {len(records)} trials, {failed} failed, {shown}", flush=True)
    return report


def _evaluator(corners, template):
    def evaluate(sizes, folder):
        return Bench(corners, template, folder).run(sizes)
    return evaluate


def run_search(arguments):
    corners = read_corners()
    template = TEMPLATE.read_text()
    evaluate = _evaluator(corners, template)

    # both samplers run before anything is written, so a failed search leaves the committed outputs alone
    generator = f"python -m rapid_reset.sizing search --trials {arguments.trials} --seed {arguments.seed} --workers {arguments.workers}"
    started = time.monotonic()
    found = {}
    for name in ("tpe", "random"):
        found[name] = search(name, arguments.trials, arguments.seed, arguments.workers, evaluate,
                             WORK / name, report=_progress(name, WORK / f"{name}.csv"), start=HAND_DESIGN)
    minutes = (time.monotonic() - started) / 60

    winner = best(found["tpe"])
    if winner is None:
        raise SearchFailed("no TPE trial meets every constraint")
    print(f"characterising trial {winner.trial} at every corner", flush=True)
    full = Bench(corners, template, WORK / "result").run(winner.sizes, full_runs(list(corners)))
    full.update({name: value for name, value in winner.figures.items() if name not in full})

    counts = [count for count in (10, 25, 50, 100, 150, 200, 300, 400, 500) if count < arguments.trials] + [arguments.trials]
    optuna_version, ngspice_version = _versions()
    run = {"command": generator, "sampler": "tpe", "seed": arguments.seed, "trials": arguments.trials,
           "batch": BATCH, "workers": arguments.workers,
           "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
           "optuna": optuna_version, "ngspice": ngspice_version, "minutes": round(minutes, 1),
           "best_trial": winner.trial, "enc_e": winner.value}
    extra = {}
    for name, records in found.items():
        champion = best(records)
        extra[f"search.{name}"] = {
            "failed": sum(record.failed for record in records),
            "feasible": sum(record.feasible for record in records),
            "best_trial": -1 if champion is None else champion.trial,
            "best_enc_e": float("nan") if champion is None else champion.value,
            "history_trials": counts,
            "history_enc_e": history(records, counts)}
    extra["constraints"] = {limit.name: limit.bound for limit in CONSTRAINTS}

    OUTPUT.mkdir(exist_ok=True)
    write_trials(OUTPUT / "trials.csv", found["tpe"] + found["random"], generator)
    write_result(OUTPUT / "result.toml", generator, run, winner.sizes, full, extra)
    print(f"TPE best {winner.value:.1f} e- at trial {winner.trial}: {winner.sizes}")
    return 0


def run_scaling(arguments):
    evaluate = _evaluator(read_corners(), TEMPLATE.read_text())

    counts = [int(text) for text in arguments.counts.split(",")]
    rows, reference = [], None
    for workers in counts:
        started = time.monotonic()
        records = search("tpe", arguments.trials, arguments.seed, workers, evaluate, WORK / f"scaling{workers}",
                         start=HAND_DESIGN)
        seconds = time.monotonic() - started
        same = reference is None or [record.sizes for record in records] == reference
        reference = reference or [record.sizes for record in records]
        rows.append((workers, seconds, arguments.trials / seconds * 60, same))
        print(f"{workers} workers: {arguments.trials} trials in {seconds:.0f} s, {arguments.trials / seconds * 60:.2f} trials/min, same trials: {same}", flush=True)

    generator = f"python -m rapid_reset.sizing scaling --trials {arguments.trials} --seed {arguments.seed} --counts {arguments.counts}"
    sections = {"run": {"date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                        "trials": arguments.trials, "seed": arguments.seed, "batch": BATCH, "cpus": os.cpu_count()}}
    for workers, seconds, rate, same in rows:
        sections[f"workers.{workers}"] = {"seconds": round(seconds, 1), "trials_per_minute": float(f"{rate:.3g}"),
                                          "same_trials": same}
    OUTPUT.mkdir(exist_ok=True)
    _write_toml(OUTPUT / "scaling.toml", generator, sections)
    return 0 if all(row[3] for row in rows) else 1


def run_apply(arguments):
    sizes = read_result(arguments.result)
    TEMPLATE.write_text(write_netlist(sizes, TEMPLATE.read_text()))
    print(f"{TEMPLATE}: set to {sizes}")
    return 0


def run_adjust(arguments):
    corners = read_corners()
    template = TEMPLATE.read_text()
    changes = parse_changes(arguments.set)
    words = " ".join(f"--set {name}={value}" for name, value in changes.items())
    generator = f"python -m rapid_reset.sizing adjust {words} --reason ..."

    def evaluate(sizes):
        return Bench(corners, template, WORK / "adjust").run(sizes, full_runs(list(corners)))

    sizes = adjust(arguments.result, changes, arguments.reason, evaluate, generator)
    print(f"{arguments.result}: set to {sizes}; run 'python -m rapid_reset.sizing apply' next")
    return 0


def run_evaluate(arguments):
    corners = read_corners()
    text = TEMPLATE.read_text()
    figures = Bench(corners, text, WORK / "evaluate").run(read_sizes(text), full_runs(list(corners)))
    for name, value in sorted(figures.items()):
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rapid_reset.sizing",
                                     description="size the amplifier's input pair and bias by Optuna on its schematic")
    commands = parser.add_subparsers(dest="command")
    for name, text in (("search", "TPE and the random baseline; writes sizing/trials.csv and sizing/result.toml"),
                       ("scaling", "trials per minute at several worker counts; writes sizing/scaling.toml")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--trials", type=int, default=TRIALS if name == "search" else 2 * BATCH)
        command.add_argument("--seed", type=int, default=SEED)
        if name == "search":
            command.add_argument("--workers", type=int, default=min(8, os.cpu_count() or 1))
        else:
            command.add_argument("--counts", default="1,2,4,8")
    apply = commands.add_parser("apply", help="set cells/csa.spice to the committed result")
    apply.add_argument("--result", type=Path, default=OUTPUT / "result.toml")
    commands.add_parser("evaluate", help="figures of cells/csa.spice at every corner and crossing")
    adjusted = commands.add_parser("adjust", help="change sizes of the committed result outside the search and take its figures again")
    adjusted.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="a size on the search's grid")
    adjusted.add_argument("--reason", required=True, help="why the search's choice is changed, recorded in the result")
    adjusted.add_argument("--result", type=Path, default=OUTPUT / "result.toml")
    arguments = parser.parse_args(argv)
    if arguments.command is None:
        arguments = parser.parse_args(["search", *(argv or sys.argv[1:])])
    if getattr(arguments, "trials", 1) > 200:
        parser.error("at most 200 trials")

    try:
        return {"search": run_search, "scaling": run_scaling, "apply": run_apply, "evaluate": run_evaluate,
                "adjust": run_adjust}[arguments.command](arguments)
    except (SearchFailed, TrialFailed, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
