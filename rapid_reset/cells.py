from . import cap_array, comparator, csa, diff_pair, mirror, res_string, sink

# pairs across the accepted range: off-grid finger widths, wide and narrow fingers, longest L, most fingers
PAIR_SIZES = [
    ("n", 20.0, 0.45, 12),
    ("n", 50.0, 1.0, 12),
    ("p", 20.0, 0.4, 12),
    ("p", 50.0, 2.0, 12),
    ("n", 96.0, 1.0, 16),
    ("p", 96.0, 1.0, 16),
    ("n", 5.88, 0.45, 4),
    ("p", 48.0, 10.0, 12),
    ("n", 60.0, 0.45, 40),
]


def pair_name(kind, w, l, fingers):
    """pair_n_w20_l0p45_f12 for an n pair of 20/0.45 um in 12 fingers a side."""
    return f"pair_{kind}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")


CELLS = {
    "pair_n": (diff_pair.diff_pair, dict(kind="n", w=10.0, l=2.0, fingers=4)),
    "pair_p": (diff_pair.diff_pair, dict(kind="p", w=10.0, l=2.0, fingers=4)),
}
for kind, w, l, fingers in PAIR_SIZES:
    CELLS[pair_name(kind, w, l, fingers)] = (diff_pair.diff_pair, dict(kind=kind, w=w, l=l, fingers=fingers))
CELLS["mirror_n"] = (mirror.mirror, dict(kind="n", ratios=[1, 4], w=4.0, l=2.0))
CELLS["mirror_p"] = (mirror.mirror, dict(kind="p", ratios=[1, 4], w=4.0, l=2.0))
CELLS["cap_array"] = (cap_array.cap_array, dict(side=12.855, groups=[("A", 4), ("B", 4)], bottom="BOT"))
CELLS["res_string"] = (res_string.res_string, dict(w=2.0, l=10.0, units=8, taps=[4]))
CELLS["csa"] = (csa.csa, {})
CELLS["comparator"] = (comparator.comparator, {})
CELLS["sink"] = (sink.sink, {})


# generators that draw MOS gates, which the ring rule checks
GATED = (diff_pair.diff_pair, mirror.mirror, csa.csa, comparator.comparator, sink.sink)


def with_gates():
    return [name for name, (generator, _) in CELLS.items() if generator in GATED]


def generate(layout, name):
    if name not in CELLS:
        raise KeyError(f"unknown cell {name}; known cells: {' '.join(CELLS)}")
    generator, sizes = CELLS[name]
    return generator(layout, name=name, **sizes)
