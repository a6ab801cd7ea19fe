from pathlib import Path

import pytest

from decks import ROOT, printed, run_at_tt
from schematic import subcircuit

SINK = ROOT / "cells" / "sink.spice"
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}

# IN on 10 pF, held at 3.2 V for the operating point and then left floating, while RST rises; the sink
# discharges it at IRES plus what the edge takes, and IN stays high enough that the cascode drain
# ends where it does with IN held at 3.2 V
FLOATING = """sink edge on a floating IN
VDD vdd 0 3.3
VREF vref 0 1.2
VSET vset 0 0.3
ISNK isnk 0 2u
VRST rst 0 pwl(0 0 1u 0 1.001u 3.3)
CIN in 0 10p
XDUT vdd 0 in vref vset isnk rst dump sink
.ic v(in)=3.2
.nodeset v(dump)=1.2
.option method=gear reltol=1e-6
.control
tran 0.1n 1.5u 0 0.2n
meas tran before find v(in) at=0.99u
meas tran after find v(in) at=1.3u
.endc
"""


def test_only_kit_devices_and_no_p_diffusion_on_in():
    ports, instances = subcircuit("sink")
    assert ports == ["VDD", "VSS", "IN", "VREF", "VSET", "IBIAS", "RST", "DUMP"]
    assert {words[-1] for words, _ in instances} <= KIT_DEVICES
    assert [words[0] for words, params in instances if "m" in params] == []

    # a pmos drain, source or well on IN would forward-bias when IN peaks at 3.3 V in a reset
    on_in = [words for words, _ in instances if "IN" in words[1:-1]]
    assert on_in, "nothing of the sink reaches IN"
    for words in on_in:
        name, drain, gate, source, bulk, model = words
        assert model == "sg13_hv_nmos", f"{name} is {model} on IN"
        assert gate != "IN" and bulk == "VSS", f"{name} has IN on its gate or body"


@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sink_bench")
    lines = (ROOT / "benches" / "sink.sp").read_text().splitlines()
    return run_at_tt(folder, "bench", lines, SINK)


def test_edge_charge_matches_a_floating_input(bench_figures, tmp_path):
    """The bench's turn-on charge, from a source holding IN at 3.2 V, against the droop of a 10 pF IN left floating.

    At tt the two give 16 and 21 fC, so a factor of 2 either way or a charge put on IN fails."""
    text = run_at_tt(tmp_path, "floating", FLOATING.splitlines(), SINK)
    ires = printed(bench_figures, "ires_ua") * 1e-6
    taken = 10e-12 * (printed(text, "before") - printed(text, "after"))
    edge = taken - ires * 0.299e-6
    assert edge > 0, "the edge puts charge on IN rather than taking it"
    assert printed(bench_figures, "edge_on_fc") * 1e-15 == pytest.approx(edge, rel=0.35)
