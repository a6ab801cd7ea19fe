from collections import Counter

import pytest

from layout import cell_drc_items, metal_nets, pin_names, region, shorted_labels
from schematic import cell_devices, comparable, subcircuit
from rapid_reset import kit, ringcheck, sink, sizecheck

PORTS = ["VDD", "VSS", "IN", "VREF", "VSET", "IBIAS", "RST", "DUMP"]
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}
LAYOUTS = []


@pytest.fixture(scope="module")
def drawn():
    LAYOUTS.append(kit.new_layout())
    return sink.sink(LAYOUTS[-1])


def port_widths(terminals):
    """Channel width on each port by model, length and terminal (gate, or source and drain); shorted dummies left out."""
    found = Counter()
    for model, w, l, gate, ends in terminals:
        if gate == ends[0] == ends[1]:
            continue
        for port in PORTS:
            if gate == port:
                found[port, model, round(l, 3), "gate"] += w
            if port in ends:
                found[port, model, round(l, 3), "source or drain"] += w
    return {key: round(width, 3) for key, width in found.items()}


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
    # the extraction labels nets on a scratch copy, so the drawn cell is read back from a file
    cell, _ = drawn
    path = tmp_path / "sink.gds"
    cell.write(str(path))
    netlist = sizecheck.extract(*sizecheck.read(path))
    circuit = next(netlist.each_circuit_top_down())

    def port(net):
        names = (net.name or "").split(",") if net else []
        return next((name for name in names if name in PORTS), None)

    carried = Counter(port(net) for net in circuit.each_net())
    assert {name: carried[name] for name in PORTS} == {name: 1 for name in PORTS}

    drawn_terminals = []
    for device in circuit.each_device():
        gate, source, drain = (device.net_for_terminal(name) for name in ("G", "S", "D"))
        ends = tuple(port(net) or f"inner {net.cluster_id}" for net in (source, drain))
        drawn_terminals.append((device.device_class().name, device.parameter("W"), device.parameter("L"),
                                port(gate) or f"inner {gate.cluster_id}", ends))
    wanted = [(device.model, device.w, device.l, device.g, (device.d, device.s))
              for device in cell_devices("sink") if device.model in ("sg13_hv_nmos", "sg13_hv_pmos")]
    assert port_widths(drawn_terminals) == port_widths(wanted)
