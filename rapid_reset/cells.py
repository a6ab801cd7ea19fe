from . import diff_pair

CELLS = {
    "pair_n": (diff_pair.diff_pair, dict(kind="n", w=10.0, l=2.0, fingers=4)),
    "pair_p": (diff_pair.diff_pair, dict(kind="p", w=10.0, l=2.0, fingers=4)),
}


def generate(layout, name):
    if name not in CELLS:
        raise KeyError(f"unknown cell {name}; known cells: {' '.join(CELLS)}")
    generator, sizes = CELLS[name]
    return generator(layout, name=name, **sizes)
