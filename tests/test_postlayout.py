import concurrent.futures
import subprocess
import sys
from pathlib import Path

import pytest

from rapid_reset import sizing

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "csa.spice"
RUNS = (("tt", "pulse", "small"), ("tt", "pulse", "large"), ("tt", "spectrum", None))


def extract():
    """The amplifier's layout from its generator, extracted by signoff with the configuration's parasitics."""
    subprocess.run([sys.executable, "-m", "rapid_reset", "build", "csa"], cwd=ROOT, check=True, capture_output=True)
    done = subprocess.run(["signoff", "extract", "signoff/frontend.toml", "csa"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = ROOT / "build" / "extracted" / "csa.spice"
    assert netlist.is_file()
    return netlist


# second simulation: the extracted amplifier against its schematic at tt

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("postlayout")
    corners = sizing.read_corners(ROOT / "signoff" / "frontend.limits.toml")
    text = SCHEMATIC.read_text()
    netlist = extract()

    def run(view):
        bench = sizing.Bench(corners, text, folder / view, benches=ROOT / "benches",
                             configuration=ROOT / "signoff" / "frontend.toml")
        if view == "schematic":
            return bench.run(sizing.read_sizes(text), RUNS)
        return bench.run(None, RUNS, netlist=netlist)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {view: pool.submit(run, view) for view in ("schematic", "extracted")}
    return {view: job.result() for view, job in jobs.items()}


def shift(figures, name):
    return figures["extracted"][f"tt.{name}"] / figures["schematic"][f"tt.{name}"] - 1


def test_wiring_adds_a_little_noise(figures):
    # the wiring on IN adds capacitance, so the noise may only rise, and by little
    assert -0.01 <= shift(figures, "enc_e") <= 0.08


@pytest.mark.parametrize("name", ["rise_small_ns", "rise_large_ns"])
def test_wiring_slows_the_edge_a_little(figures, name):
    assert -0.01 <= shift(figures, name) <= 0.25


@pytest.mark.parametrize("name", ["gain_small_mv_fc", "gain_large_mv_fc"])
def test_gain_holds(figures, name):
    # parasitic capacitance beside Cf and on IN lowers the gain, never raises it
    assert -0.03 <= shift(figures, name) <= 0.002
