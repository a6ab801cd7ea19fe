from .devices import Device
from .floorplan import mirror_block, name_nets, outer_ring, pair_block, row_block, two_rows

PORTS = ("VDD", "VSS", "SENSE", "VSTART", "VEND", "IBIAS", "EN", "RST")
P = "sg13_hv_pmos"
N = "sg13_hv_nmos"

BIAS_UNIT = dict(w=4.4, l=10.0)
LOAD_UNIT = dict(w=3.0, l=10.0)
START_PAIR = dict(w=12.0, l=2.0, fingers=4, rows=2)
END_PAIR = dict(w=12.0, l=2.5, fingers=4, rows=2)
# half the amplifier's gap between blocks, which the kit's DRC passes
GAP = 3.0
# pinned at the right end of their tracks, beside the latch
EAST = ("EN", "RST")

# the second-stage devices first, next to the bias mirrors, and the series nmos of each gate side by side
PMOS = [
    Device("XBS", P, 2.0, 2.0, 1, "RBN", "B1", "VDD", "VDD"),
    Device("XPSA", P, 3.5, 2.0, 1, "SA", "IBIAS", "VDD", "VDD"),
    Device("XISP", P, 2.0, 0.4, 1, "S", "SA", "VDD", "VDD"),
    Device("XG1P", P, 2.0, 0.4, 1, "SNX", "S", "VDD", "VDD"),
    Device("XG1Q", P, 2.0, 0.4, 1, "SNX", "EN", "VDD", "VDD"),
    Device("XG2P", P, 2.0, 0.4, 1, "Q", "SNX", "VDD", "VDD"),
    Device("XG2Q", P, 2.0, 0.4, 1, "Q", "QB", "VDD", "VDD"),
    Device("XG3P", P, 2.0, 0.4, 1, "QB", "RBN", "VDD", "VDD"),
    Device("XG3Q", P, 2.0, 0.4, 1, "QB", "Q", "VDD", "VDD"),
    Device("XG3R", P, 2.0, 0.4, 1, "QB", "EN", "VDD", "VDD"),
    Device("XIP", P, 4.0, 0.4, 1, "RST", "QB", "VDD", "VDD"),
]
NMOS = [
    Device("XAS", N, 2.0, 2.0, 1, "SA", "A1", "VSS", "VSS"),
    Device("XNRB", N, 3.5, 2.0, 1, "RBN", "NB", "VSS", "VSS"),
    Device("XISN", N, 1.0, 0.45, 1, "S", "SA", "VSS", "VSS"),
    Device("XG1M", N, 2.0, 0.45, 1, "G1M", "EN", "VSS", "VSS"),
    Device("XG1N", N, 2.0, 0.45, 1, "SNX", "S", "G1M", "VSS"),
    Device("XG2M", N, 2.0, 0.45, 1, "G2M", "QB", "VSS", "VSS"),
    Device("XG2N", N, 2.0, 0.45, 1, "Q", "SNX", "G2M", "VSS"),
    Device("XG3L", N, 3.0, 0.45, 1, "G3L", "EN", "VSS", "VSS"),
    Device("XG3M", N, 3.0, 0.45, 1, "G3M", "Q", "G3L", "VSS"),
    Device("XG3N", N, 3.0, 0.45, 1, "QB", "RBN", "G3M", "VSS"),
    Device("XIN", N, 2.0, 0.45, 1, "RST", "QB", "VSS", "VSS"),
]

# SENSE has a level of its own between the two thresholds, at the foot of the channel where only the pairs'
# exits reach. A1 and B1 have the tails between them, and the short latch nets share levels with nets
# whose tracks end at the pairs and loads.
TRACKS = (
    "VSS",
    ("VEND", "G1M", "G2M", "G3L", "G3M"),
    "SENSE",
    "VSTART",
    "VDD",
    ("AD", "S"),
    "A1",
    "TA",
    "TB",
    "B1",
    ("BD", "SNX"),
    "SA",
    "RBN",
    "Q",
    "QB",
    "RST",
    "EN",
    "NB",
    "IBIAS",
)


def comparator(layout, name="comparator"):
    """The Schmitt trigger with its pmos blocks above the channel and its nmos blocks below, inside a ptap ring on VSS; returns (cell, devices)."""
    top = layout.create_cell(name)

    # the two pairs stand at the left end, one over the other, so SENSE is a short hop across the channel
    upper = [
        pair_block(layout, "p", {"G1": "SENSE", "G2": "VSTART", "D1": "A1", "D2": "AD", "S": "TA"}, "VDD",
                   "comparator_start", "down", **START_PAIR),
        mirror_block(layout, "p", {"D1": "BD", "D2": "B1", "S": "VDD"}, "VDD", "comparator_end_load", "down",
                     ratios=[2, 2], **LOAD_UNIT)._replace(flip=True),
        row_block(layout, PMOS, "p", "VDD", "comparator_prow", "down"),
        mirror_block(layout, "p", {"D1": "IBIAS", "D2": "TA", "D3": "NB", "S": "VDD"}, "VDD", "comparator_pbias",
                     "down", ratios=[2, 4, 2], **BIAS_UNIT),
    ]
    lower = [
        pair_block(layout, "n", {"G1": "SENSE", "G2": "VEND", "D1": "BD", "D2": "B1", "S": "TB"}, "VSS",
                   "comparator_end", "up", **END_PAIR),
        mirror_block(layout, "n", {"D1": "AD", "D2": "A1", "S": "VSS"}, "VSS", "comparator_start_load", "up",
                     ratios=[2, 2], **LOAD_UNIT)._replace(flip=True),
        row_block(layout, NMOS, "n", "VSS", "comparator_nrow", "up"),
        mirror_block(layout, "n", {"D1": "NB", "D2": "TB", "S": "VSS"}, "VSS", "comparator_nbias", "up",
                     ratios=[2, 4], **BIAS_UNIT),
    ]

    floor = two_rows(top, upper, lower, PORTS, TRACKS, east=EAST, gap=GAP)
    outer_ring(top, floor.outlines + list(floor.wires.values()), floor.wires["VSS"])
    name_nets(top, floor.wires, PORTS, floor.labels, east=EAST)
    return top, floor.devices
