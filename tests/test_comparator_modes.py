import re
import shutil
import subprocess
from pathlib import Path

import pytest

from decks import printed, run_at_tt

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "comparator_modes.sp"
ENABLE_US = 10

# RST drawn by a source, for the edge count alone
STAND_IN = """.subckt comparator VDD VSS SENSE VSTART VEND IBIAS EN RST
VRST RST VSS pwl({points})
.ends comparator
"""


def stand_in(folder, rises_us):
    points = ["0 0"]
    for start in rises_us:
        points += [f"{start}u 0", f"{start + 0.01}u 3.3", f"{start + 0.2}u 3.3", f"{start + 0.21}u 0"]
    path = folder / "stand_in.spice"
    path.write_text(STAND_IN.format(points=" ".join(points)))
    return path


def patched(folder, patch):
    shutil.copytree(ROOT / "cells", folder / "cells")
    subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(ROOT / "tests" / "faults" / patch)], check=True)
    return folder / "cells" / "comparator.spice"


def counts(folder, cell):
    bench = BENCH.read_text()
    assert re.search(rf"^\.param ten={ENABLE_US}u$", bench, re.M), "the enable time of the bench moved"
    text = run_at_tt(folder, "modes", bench.splitlines(), cell)
    return printed(text, "rst_rises_disabled"), printed(text, "rst_rises_noise")


@pytest.mark.parametrize("rises_us, expected", [
    ([15], (0, 1)),
    ([4, 15], (1, 1)),
    ([15, 25], (0, 2)),
    ([], (0, 0)),
    ([2, 6, 14, 20, 30], (2, 3)),
])
def test_rising_edges_are_counted_on_each_side_of_the_enable(tmp_path, rises_us, expected):
    assert counts(tmp_path, stand_in(tmp_path, rises_us)) == expected


def test_comparator_holds_rst_while_disabled_and_pulses_once_under_noise(tmp_path):
    assert counts(tmp_path, ROOT / "cells" / "comparator.spice") == (0, 1)


def test_latch_without_memory_pulses_more_than_once(tmp_path):
    disabled, noise = counts(tmp_path, patched(tmp_path, "comparator_latch_forgets.patch"))
    assert disabled == 0
    assert noise > 1


def test_ungated_enable_lets_rst_rise_while_disabled(tmp_path):
    disabled, _ = counts(tmp_path, patched(tmp_path, "comparator_enable_ungated.patch"))
    assert disabled >= 1


def test_missing_cell_fails_the_run(tmp_path):
    with pytest.raises(ValueError):
        counts(tmp_path, tmp_path / "no_such_comparator.spice")
