import klayout.db as db
import pytest

from layout import metal_nets, ring_hole
from rapid_reset import guard_ring, kit, mos_row, ringcheck
from rapid_reset.devices import Device

LAYOUTS = []
P, N = "sg13_hv_pmos", "sg13_hv_nmos"
ROW = [
    Device("XA", P, 30.0, 2.0, 3, "D1", "G1", "VDD", "VDD"),
    Device("XB", P, 0.3, 10.0, 1, "D2", "VSS", "S2", "VDD"),
    Device("XC", P, 2.0, 0.45, 1, "G3", "G3", "VDD", "VDD"),
]


def draw(devices=ROW, kind="p", ring="VDD", up=()):
    LAYOUTS.append(kit.new_layout())
    return mos_row.mos_row(LAYOUTS[-1], kind, devices, ring, "row", up=up)


def test_devices_keep_their_sizes_and_nets():
    _, devices, _ = draw()
    assert [(d.name, d.w, d.l, d.ng, d.d, d.g, d.s, d.b) for d in devices] == [
        (d.name, d.w, d.l, d.ng, d.d, d.g, d.s, "VDD") for d in ROW]


def test_every_terminal_leaves_once_and_the_ring_too():
    _, _, exits = draw()
    nets = sorted(exit.net for exit in exits)
    # two sources on the ring net leave as supply lines, and the ring itself leaves as well
    assert nets == sorted(["VDD", "D1", "G1", "VDD", "D2", "VSS", "S2", "G3", "G3", "VDD"])
    assert all(exit.side == "down" for exit in exits)
    assert len({exit.x for exit in exits}) == len(exits)


def test_up_nets_leave_at_the_top():
    cell, _, exits = draw(up=("D2",))
    top = {exit.y for exit in exits if exit.net == "D2"}
    assert top == {cell.bbox().top} and all(exit.y == cell.bbox().bottom for exit in exits if exit.net != "D2")


def test_each_exit_is_on_its_own_net():
    cell, _, exits = draw()
    inside = 100
    for exit in exits:
        point = db.Point(exit.x, exit.y + (inside if exit.side == "down" else -inside))
        cell.shapes(kit.layer(cell.layout(), "Metal3.text")).insert(db.Text(exit.net, db.Trans(point)))
    nets = metal_nets(cell)
    assert [sorted(net.labels) for net in nets if len(net.labels) > 1] == []
    assert {label for net in nets for label in net.labels} == {exit.net for exit in exits}


def test_ring_encloses_every_gate(tmp_path):
    cell, _, _ = draw()
    path = tmp_path / "row.gds"
    cell.write(str(path))
    with open(tmp_path / "ring.txt", "w") as out:
        assert ringcheck.check(path, out=out) == 0


def test_other_polarity_refused():
    with pytest.raises(ValueError, match="XN is sg13_hv_nmos, not sg13_hv_pmos"):
        draw([Device("XN", N, 2.0, 1.0, 1, "A", "B", "VSS", "VSS")])


def test_row_is_held_to_the_reach(monkeypatch):
    # one row of fingers at most 10 um wide stays far inside the kit's 20 um, so the limit is lowered
    cell, _, _ = draw()
    assert guard_ring.tie_reach(cell, ring_hole(cell)) < 10000
    rules = dict(kit.drc_rules(), LU_a=1.0)
    monkeypatch.setattr(kit, "drc_rules", lambda kit=None: rules)
    LAYOUTS.append(kit.new_layout())
    with pytest.raises(ValueError, match=r"beyond the 1 um .*\(LU\.a\)"):
        mos_row.mos_row(LAYOUTS[-1], "p", ROW, "VDD", "row")
    assert list(LAYOUTS[-1].each_cell()) == []
