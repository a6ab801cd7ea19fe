import re
from pathlib import Path

from rapid_reset import spice

ROOT = Path(__file__).resolve().parent.parent
COMPARATOR = ROOT / "cells" / "comparator.spice"


def run_at_tt(folder, name, lines, cell=COMPARATOR):
    """Runs a deck of title and body lines at 3.3 V, tt and 27 C with the kit's hv, resistor and capacitor models and the cell; returns the log's text.

    The seed is fixed as signoff fixes it, because ngspice otherwise seeds trrandom from the clock."""
    models = spice.kit() / "models"
    head = [lines[0], ".param vdd=3.3", f".lib {models / 'cornerMOShv.lib'} mos_tt", f".lib {models / 'cornerRES.lib'} res_typ",
            f".lib {models / 'cornerCAP.lib'} cap_typ", ".temp 27", ".option seed=1", f".include {cell}"]
    (Path(folder) / f"{name}.sp").write_text("\n".join(head + list(lines[1:])) + "\n")
    return spice.run(folder, f"{name}.sp", f"{name}.log")


def printed(text, name):
    """The one value printed as name = number."""
    found = re.findall(rf"^{name}\s*=\s*([-0-9.e+]+)", text, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])
