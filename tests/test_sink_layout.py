import pytest

from layout import cell_drc_items, port_reach, port_widths, metal_nets, pin_names, region, shorted_labels
from schematic import cell_devices, comparable, subcircuit
from rapid_reset import kit, ringcheck, sink

PORTS = ["VDD", "VSS", "IN", "VREF", "VSET", "IBIAS", "RST", "DUMP"]
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}
LAYOUTS = []


@pytest.fixture(scope="module")
def drawn():
    LAYOUTS.append(kit.new_layout())
    return sink.sink(LAYOUTS[-1])


def test_schematic_holds_kit_devices_and_the_ports():
    ports, instances = subcircuit("sink")
    assert ports == PORTS == list(sink.PORTS)
    assert {words[-1] for words, _ in instances} <= KIT_DEVICES
    assert [words[0] for words, params in instances if "m" in params] == []


def test_devices_match_the_schematic(drawn):
    _, devices = drawn
    assert comparable(devices) == comparable(cell_devices("sink"))


def test_only_the_ports_are_pins(drawn):
    cell, _ = drawn
    assert pin_names(cell) == set(PORTS)


def test_no_two_labels_short(drawn):
    cell, _ = drawn
    assert shorted_labels(cell) == []


def test_kit_drc_is_clean(drawn, tmp_path):
    cell, _ = drawn
    assert cell_drc_items(cell, tmp_path) == (0, {})


def test_every_gate_in_a_ring(drawn):
    cell, _ = drawn
    results = ringcheck.check_cell(cell)
    assert results and [gate for gate in results if gate.problem] == []


def test_in_touches_no_p_diffusion(drawn):
    cell, _ = drawn
    wire = next(net for net in metal_nets(cell) if "IN" in net.labels)
    contacts = region(cell, "Cont.drawing") & wire.shapes["Metal1"]
    assert not contacts.is_empty()
    assert (contacts & region(cell, "pSD.drawing")).is_empty()


def test_each_port_reaches_its_devices(drawn, tmp_path):
    cell, _ = drawn
    carried, drawn_terminals = port_reach(cell, PORTS, tmp_path / "sink.gds")
    assert carried == {name: 1 for name in PORTS}
    wanted = [(device.model, device.w, device.l, device.g, (device.d, device.s))
              for device in cell_devices("sink") if device.model in ("sg13_hv_nmos", "sg13_hv_pmos")]
    assert port_widths(drawn_terminals, PORTS) == port_widths(wanted, PORTS)
