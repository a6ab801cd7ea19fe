import re
from pathlib import Path

import pytest

from decks import printed, run_at_tt
from schematic import mos_devices
from rapid_reset import spice

ROOT = Path(__file__).resolve().parent.parent
EPSILON0 = 8.854e-12

# the climb made a step, so the end pair switches at once and the first node charges at the tail current
PROBE = """
meas tran rbn_half when v(xdut.rbn)=half fall=1
meas tran b1_from find v(xdut.b1) at=cross_end
meas tran b1_to find v(xdut.b1) at=rbn_half
meas tran b1_at when v(xdut.b1)=b1_to rise=1
let first_ns = (b1_at - cross_end) * 1e9
let swing_v = b1_to - b1_from
print first_ns swing_v
"""


def oxide_capacitance(model):
    """Gate oxide capacitance per area of the kit's hv device, in F/m2, from its toxo."""
    text = (spice.kit() / "models" / "sg13g2_moshv_parm.lib").read_text()
    thickness = re.search(rf"toxo\s*=\s*'([0-9.e+-]+)\*sg13g2_hv_{model}_toxo'", text)
    assert thickness, f"no toxo for hv {model}"
    return 3.9 * EPSILON0 / float(thickness.group(1))


def delay_lines():
    """The delay testbench with the climb made a step and the first-node probe added."""
    body = (ROOT / "benches" / "comparator_delay.sp").read_text().replace(".param rise_rate=10e6", ".param rise_rate=1e9")
    return body.replace("print delay_start_ns delay_end_ns", "print delay_start_ns delay_end_ns" + PROBE).splitlines()


@pytest.fixture(scope="module")
def delay_run(tmp_path_factory):
    return run_at_tt(tmp_path_factory.mktemp("delay"), "delay", delay_lines())


def test_first_node_of_the_end_edge_matches_its_charge_over_the_tail_current(delay_run):
    devices = {device.name: device for device in mos_devices("comparator")}
    bias = float(re.search(r"^IBIAS ibias 0 (\S+)u$", (ROOT / "benches" / "comparator_delay.sp").read_text(), re.M).group(1)) * 1e-6
    tail = bias * devices["XPNB"].w / devices["XPB"].w * devices["XNTB"].w / devices["XNB"].w
    gate = devices["XBS"]
    capacitance = oxide_capacitance("pmos") * gate.w * gate.l * 1e-12

    hand_ns = capacitance * printed(delay_run, "swing_v") / tail * 1e9
    assert printed(delay_run, "first_ns") == pytest.approx(hand_ns, rel=0.3)


CHARGE = ["comparator input charge for a 10 mV step at rest",
          "VDD vdd 0 3.3", "VSTART vstart 0 0.6", "VEND vend 0 2.55", "VEN en 0 3.3", "IBIAS ibias 0 2u",
          "VOUT out 0 pwl(0 2.6 1u 2.6 1.001u 2.61)", "CRST rst 0 50f",
          "XDUT vdd 0 out vstart vend ibias en rst comparator",
          ".control", "tran 0.1n 1.2u 0 0.1n",
          "meas tran charge integ i(vout) from=0.9u to=1.2u",
          "let step_ff = -charge / 0.01 * 1e15", "print step_ff", ".endc", ".end"]


# the ac figure of the bench against the charge that a small transient step draws
def test_input_capacitance_matches_the_charge_of_a_small_step(delay_run, tmp_path):
    text = run_at_tt(tmp_path, "charge", CHARGE)
    assert printed(delay_run, "sense_ff") == pytest.approx(printed(text, "step_ff"), rel=0.1)
