import pytest

from decks import ROOT, printed
from rapid_reset import spice

# the pulse bench's measurement on a made OUT: the charge lands on 1 pF, so OUT steps down by
# Q/1pF, and the step is scaled by 1 + v(ring) so that a ring peak of x overshoots by 100 x %

def measured(folder, ring, qin="0.15p", qfine="0.015p"):
    bench = (ROOT / "benches" / "pulse.sp").read_text()
    head = bench[:bench.index("VDD vdd")].replace(".param qin=0.15p", f".param qin={qin}").replace(".param qfine=0.015p", f".param qfine={qfine}")
    control = bench[bench.index(".control"):]
    deck = "\n".join([
        head.strip(),
        ".param vdd=3.3",
        "IQ 0 q pulse(0 {qin/1n} {tstart} 0.1n 0.1n 0.9n 1)", "CQ q 0 1p", "RQ q 0 1e15",
        f"VRING ring 0 pwl({ring})",
        "BOUT out 0 v = 2.6 - v(q) * (1 + v(ring))",
        "VRST rst 0 0",
        control,
    ])
    (folder / "measure.sp").write_text(deck)
    return spice.run(folder, "measure.sp", "measure.log")


ONE_RING = "0 0 60n 0 70n {x} 90n 0"
TWO_RINGS = "0 0 60n 0 70n {x} 90n 0 150n 0 160n {y} 180n 0"


def test_fine_step_is_a_fifteenth_of_a_picocoulomb_in_a_second_run(tmp_path):
    text = measured(tmp_path, ONE_RING.format(x=0.12))
    assert printed(text, "gain_mv_fc") == pytest.approx(1.0, rel=1e-3)
    assert printed(text, "gain_15fc_mv_fc") == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("ring, overshoot", [
    (ONE_RING.format(x=0.12), 12.0),
    (ONE_RING.format(x=0.0), 0.0),
    (TWO_RINGS.format(x=0.05, y=0.09), 9.0),
    (TWO_RINGS.format(x=0.09, y=0.05), 9.0),
], ids=["one ring", "no ring", "larger second", "larger first"])
def test_overshoot_takes_the_deepest_dip(tmp_path, ring, overshoot):
    text = measured(tmp_path, ring)
    assert printed(text, "overshoot_pct") == pytest.approx(overshoot, abs=0.05)
    assert printed(text, "overshoot_15fc_pct") == pytest.approx(overshoot, abs=0.05)


@pytest.mark.parametrize("qin, qfine", [("0", "0.015p"), ("0.15p", "0")], ids=["no step", "no fine step"])
def test_no_step_fails_the_run(tmp_path, qin, qfine):
    with pytest.raises(ValueError):
        measured(tmp_path, ONE_RING.format(x=0.0), qin=qin, qfine=qfine)


def test_fine_step_runs_with_the_small_charge_alone(tmp_path):
    text = measured(tmp_path, ONE_RING.format(x=0.12), qin="1.5p")
    assert printed(text, "overshoot_pct") == pytest.approx(12.0, abs=0.05)
    assert "overshoot_15fc_pct" not in text
