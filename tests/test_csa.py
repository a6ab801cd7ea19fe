from collections import Counter
from pathlib import Path

from rapid_reset import sizing
from schematic import subcircuit, um

ROOT = Path(__file__).resolve().parent.parent

KIT_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd"}


def instances():
    return {words[0]: (words[1:-1], words[-1], params) for words, params in subcircuit("csa")[1]}


def test_ports():
    ports, _ = subcircuit("csa")
    assert ports == ["VDD", "VSS", "IN", "OUT", "VREF", "VBASE", "IBIAS"]


def test_only_kit_devices():
    models = Counter(model for _, model, _ in instances().values())
    assert set(models) <= KIT_MODELS, models
    assert all(name.startswith("X") for name in instances())


def test_feedback_is_four_unit_capacitors_with_top_plates_on_in():
    feedback = [(nodes, params) for nodes, model, params in instances().values() if model == "cap_cmim" and set(nodes) == {"IN", "OUT"}]
    assert len(feedback) == 4
    assert all(nodes == ["IN", "OUT"] for nodes, _ in feedback)
    assert all(um(params["w"]) == um(params["l"]) == 12.855 for _, params in feedback)


def test_miller_capacitor_units_on_the_first_stage_output():
    miller = [nodes for nodes, model, _ in instances().values() if model == "cap_cmim" and nodes[0] == "N2"]
    assert miller == [["N2", "Z"]] * sizing.read_result(ROOT / "sizing" / "result.toml").cc_units


def test_input_pair_is_matched_in_its_own_well():
    devices = instances()
    (d1, g1, s1, b1), model1, params1 = devices["XM1"]
    (d2, g2, s2, b2), model2, params2 = devices["XM2"]
    assert (g1, g2) == ("IN", "VREF")
    assert model1 == model2 == "sg13_hv_pmos"
    assert params1 == params2
    assert s1 == s2 == b1 == b2 == "TAIL"


def test_krummenacher_pair_wells_are_on_vdd():
    devices = instances()
    assert devices["XMKA"][0] == ["KA", "OUT", "KT", "VDD"]
    assert devices["XMKB"][0] == ["KB", "VBASE", "KT", "VDD"]


def test_no_pmos_diffusion_on_in():
    # IN rises above a 3.0 V supply in a reset, where a p+ drain on IN would conduct
    on_in = [name for name, (nodes, model, _) in instances().items() if model == "sg13_hv_pmos" and "IN" in (nodes[0], nodes[2])]
    assert on_in == []


def test_tail_gate_is_filtered_from_ibias():
    devices = instances()
    gate = devices["XMT"][0][1]
    assert gate != "IBIAS"
    to_vdd = [params for nodes, model, params in devices.values() if model == "cap_cmim" and set(nodes) == {gate, "VDD"}]
    assert sum(um(params["w"]) * um(params["l"]) for params in to_vdd) >= 8 * 12.855**2

    # the series pmos reach IBIAS only through each other
    chain = {name: nodes for name, (nodes, model, _) in devices.items() if name.startswith("XMR")}
    ends = Counter(node for nodes in chain.values() for node in (nodes[0], nodes[2]))
    assert ends["IBIAS"] == ends[gate] == 1
    assert all(nodes[1] == "VSS" and nodes[3] == "VDD" for nodes in chain.values())
