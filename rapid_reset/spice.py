"""ngspice in batch with the IHP kit's models, one thread a run."""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = Path("ihp-sg13g2/libs.tech/ngspice")

FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|iteration limit|^\s*doanalyses", re.IGNORECASE)


def kit():
    """The kit's ngspice folder, after checking that ngspice and the kit are there."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise ValueError("ngspice is not on PATH")
    folder = Path(root) / KIT
    if not (folder / ".spiceinit").is_file():
        raise ValueError(f"{folder / '.spiceinit'}: no such file")
    return folder


def spiceinit(folder):
    # the kit's file leaves ngspice to take every core for the device models
    (Path(folder) / ".spiceinit").write_text((kit() / ".spiceinit").read_text() + "set num_threads=1\n")


def run(folder, deck, log):
    """Runs the deck file in folder and returns the log's text; an error, a step too small or an
    iteration limit in the log fails the run as an exit status would."""
    folder = Path(folder)
    spiceinit(folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, stdout=out, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0:
        raise ValueError(f"ngspice exited with {done.returncode}; see {folder / log}")
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise ValueError(f"ngspice: {failures[0]}; see {folder / log}")
    return text
