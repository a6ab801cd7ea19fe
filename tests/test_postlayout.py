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

    (folder / "fingers.spice").write_text(finger_by_finger(text))

    def run(view):
        bench = sizing.Bench(corners, text, folder / view, benches=ROOT / "benches",
                             configuration=ROOT / "signoff" / "frontend.toml")
        if view == "schematic":
            return bench.run(sizing.read_sizes(text), RUNS)
        return bench.run(None, RUNS, netlist=netlist if view == "extracted" else folder / "fingers.spice")

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {view: pool.submit(run, view) for view in ("schematic", "fingers", "extracted")}
    return {view: job.result() for view, job in jobs.items()}


def finger_by_finger(text):
    """The schematic with the input pair written as one instance per finger, as the extraction writes it."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] in (["XM1"], ["XM2"]):
            params = dict(word.split("=") for word in words[6:])
            fingers = int(params["ng"])
            width = float(params["w"].rstrip("u")) / fingers
            lines += [f"{words[0]}_{number} {' '.join(words[1:6])} w={width:g}u l={params['l']} ng=1" for number in range(fingers)]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def shift(figures, name, reference="schematic"):
    return figures["extracted"][f"tt.{name}"] / figures[reference][f"tt.{name}"] - 1


def test_finger_by_finger_schematic_has_the_same_pair():
    text = finger_by_finger(SCHEMATIC.read_text())
    fingers = [line.split() for line in text.splitlines() if line.startswith("XM1_")]
    assert len(fingers) == sizing.read_sizes(SCHEMATIC.read_text()).pair_fingers
    assert {tuple(words[1:6]) for words in fingers} == {("N1", "IN", "TAIL", "TAIL", "sg13_hv_pmos")}


def test_wiring_adds_a_little_noise(figures):
    # the kit's model gives a pair of one-finger instances less noise than one instance of many
    # fingers, so the wiring is judged against the schematic written finger by finger
    assert 0 <= shift(figures, "enc_e", "fingers") <= 0.06


@pytest.mark.parametrize("name", ["rise_small_ns", "rise_large_ns"])
def test_rise_time_moves_little(figures, name):
    # the wiring on the first-stage node costs phase margin, which sharpens the small step. The
    # compensation was set on the extracted netlist, so the schematic keeps about 72 degrees at tt
    # and its 0.15 pC step rises in 9.90 ns against 7.43 ns extracted, 24.93 % faster, close to the bound
    assert -0.25 <= shift(figures, name) <= 0.10


@pytest.mark.parametrize("name", ["gain_small_mv_fc", "gain_large_mv_fc"])
def test_gain_holds(figures, name):
    # parasitic capacitance beside Cf and on IN lowers the gain, never raises it
    assert -0.03 <= shift(figures, name) <= 0.002
