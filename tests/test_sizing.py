import concurrent.futures
import csv
import math
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from rapid_reset import kit, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "sizing"
SCHEMATIC = ROOT / "cells" / "csa.spice"
RESULT = ROOT / "sizing" / "result.toml"

HAND = sizing.HAND_DESIGN

# every figure a trial needs, each inside its limit
FEASIBLE = {
    "tt.supply_ma": 0.43,
    "tt.enc_e": 220.0,
    "slow_hot.enc_e": 245.0,
    "slow_hot.rise_small_ns": 12.0,
    "slow_hot.rise_large_ns": 15.0,
    "slow_cold.rise_small_ns": 10.0,
    "slow_cold.rise_large_ns": 14.0,
    "slow_hot.phase_margin_deg": 66.0,
    "fast_cold.overshoot_large_pct": 0.2,
    "fast_hot.overshoot_small_pct": 4.0,
}


def stub(sizes, folder):
    """Figures that follow the sizes smoothly, all feasible for a wide pair."""
    figures = dict(FEASIBLE)
    figures["tt.enc_e"] = 200 + 1000 / sizes.pair_width_um + 40 * sizes.pair_length_um
    figures["slow_hot.enc_e"] = figures["tt.enc_e"] * 1.1
    figures["tt.supply_ma"] = 0.01 + (2 * sizes.tail_ua + sizes.second_stage_ua) / 1000
    return figures


# constraints

@pytest.mark.parametrize("name, past, inside", [
    ("tt.supply_ma", 0.441, 0.439),
    ("slow_hot.rise_small_ns", 16.01, 15.99),
    ("slow_hot.rise_large_ns", 16.01, 15.99),
    ("slow_cold.rise_small_ns", 16.01, 15.99),
    ("slow_cold.rise_large_ns", 16.01, 15.99),
    ("slow_hot.phase_margin_deg", 59.9, 60.1),
    ("fast_cold.overshoot_large_pct", 5.01, 4.99),
    ("fast_hot.overshoot_small_pct", 5.01, 4.99),
])
def test_constraint_limits(name, past, inside):
    assert sizing.feasible(FEASIBLE)
    assert not sizing.feasible(dict(FEASIBLE, **{name: past}))
    assert sizing.feasible(dict(FEASIBLE, **{name: inside}))


def test_limits_met_exactly_are_feasible():
    exact = dict(FEASIBLE, **{"tt.supply_ma": 0.44, "slow_hot.rise_large_ns": 16.0,
                              "slow_hot.phase_margin_deg": 60.0, "fast_cold.overshoot_large_pct": 5.0})
    assert sizing.feasible(exact)


def test_violation_is_the_excess():
    found = sizing.violations(dict(FEASIBLE, **{"tt.supply_ma": 0.45, "slow_hot.phase_margin_deg": 55.0}))
    assert found["supply"] == pytest.approx(0.01)
    assert found["phase_margin"] == pytest.approx(5.0)
    assert found["rise"] == pytest.approx(-1.0)


@pytest.mark.parametrize("slow, cold", [(17.0, 12.0), (12.0, 17.0)])
def test_rise_takes_the_slower_corner(slow, cold):
    found = sizing.violations(dict(FEASIBLE, **{"slow_hot.rise_large_ns": slow, "slow_cold.rise_large_ns": cold}))
    assert found["rise"] == pytest.approx(1.0)


@pytest.mark.parametrize("typical, hot", [(250.0, 240.0), (240.0, 250.0)])
def test_objective_takes_the_larger_enc(typical, hot):
    assert sizing.objective(dict(FEASIBLE, **{"tt.enc_e": typical, "slow_hot.enc_e": hot})) == 250.0


@pytest.mark.parametrize("name", ["tt.enc_e", "slow_hot.phase_margin_deg", "fast_hot.overshoot_small_pct"])
def test_missing_figure_fails(name):
    figures = {key: value for key, value in FEASIBLE.items() if key != name}
    with pytest.raises(sizing.TrialFailed):
        sizing.objective(figures) if name.endswith("enc_e") else sizing.violations(figures)


# printed figures

def test_printed_figures_read():
    text = "base = 2.6\ngain_mv_fc = 9.08e-01\nlowest = 2.4 at= 3e-07\nrise_ns = 12.5\n"
    assert sizing.read_printed(text, ["gain_mv_fc", "rise_ns"], "pulse") == {"gain_mv_fc": 0.908, "rise_ns": 12.5}


@pytest.mark.parametrize("text", [
    "gain_mv_fc = 0.9\n",
    "gain_mv_fc = 0.9\nrise_ns = 1.2.3\n",
    "gain_mv_fc = 0.9\nrise_ns = nan\n",
    "gain_mv_fc = 0.9\nrise_ns = 1_2\n",
    "gain_mv_fc = 0.9\nrise_ns = 12\nrise_ns = 13\n",
    "",
])
def test_missing_or_garbled_printed_figure_fails(text):
    with pytest.raises(sizing.TrialFailed):
        sizing.read_printed(text, ["gain_mv_fc", "rise_ns"], "pulse")


def test_failing_ngspice_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing.TrialFailed):
        sizing.ngspice(tmp_path, "broken\nR1 a 0 nosuchmodel_xyz w=1\n.control\nop\nprint v(a)\n.endc\n.end\n")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut csa",
    "doAnalyses: TRAN:  Timestep too small; time = 5e-08, timestep = 1.25e-22: trouble with node xdut.n2",
    "run simulation(s) aborted",
    "Warning: iteration limit reached",
])
def test_failure_lines(line):
    assert spice.FAILURE.search(line)


def test_ordinary_lines_are_not_failures():
    for line in ["Note: No compatibility mode selected!", "rise_ns = 1.2e+01", "Circuit: pulse: OUT step"]:
        assert not spice.FAILURE.search(line)


# schematic

def test_schematic_round_trip():
    text = SCHEMATIC.read_text()
    assert sizing.write_netlist(sizing.read_sizes(text), text) == text


def test_sizes_written_and_read_back():
    text = SCHEMATIC.read_text()
    sizes = sizing.Sizes(pair_fingers=44, pair_finger_um=7.5, pair_length_um=0.65, tail_ua=135,
                         second_stage_ua=90, cc_units=5, rz_length_um=21.0)
    written = sizing.write_netlist(sizes, text)
    assert sizing.read_sizes(written) == sizes
    assert "w=330u l=0.65u ng=44" in written
    assert "XMT TAIL PT VDD VDD sg13_hv_pmos w=270u l=2u ng=27" in written
    assert sum(line.startswith("XCC") for line in written.splitlines()) == 5
    assert [line.split()[0] for line in written.splitlines() if line.startswith("XCC")] == [f"XCC{n}" for n in range(1, 6)]


@pytest.mark.parametrize("old, new, message", [
    ("XM2 N2 VREF TAIL TAIL sg13_hv_pmos w=", "XM2 N2 VREF TAIL TAIL sg13_hv_pmos ng=1 w=", "XM1 and XM2 differ"),
    ("XRZ Z OUT VSS rppd w=2u l=", "* XRZ Z OUT VSS rppd w=2u l=", "XRZ"),
    ("w=320u l=2u ng=32", "w=320u l=2u ng=31.5", "whole 10 um fingers"),
    ("w=110u l=2u ng=11", "w=100u l=2u ng=11", "whole 10 um fingers"),
    ("l=0.5u ng=60", "l=0.5u ng=six", "not a number"),
])
def test_schematic_refused(old, new, message):
    text = sizing.write_netlist(HAND, SCHEMATIC.read_text())
    assert old in text
    with pytest.raises(ValueError, match=message):
        sizing.read_sizes(text.replace(old, new, 1))


def test_off_step_currents_refused():
    with pytest.raises(ValueError, match="mirror's steps"):
        sizing.write_netlist(replace(HAND, tail_ua=152), SCHEMATIC.read_text())
    with pytest.raises(ValueError, match="no XRZ"):
        sizing.write_netlist(HAND, SCHEMATIC.read_text().replace("XRZ ", "* XRZ "))


def test_committed_schematic_holds_the_result():
    text = SCHEMATIC.read_text()
    result = sizing.read_result(RESULT)
    assert sizing.read_sizes(text) == result
    assert sizing.write_netlist(result, text) == text


# corners

def test_corners_follow_the_specification():
    corners = sizing.read_corners(ROOT / "signoff" / "frontend.limits.toml")
    assert list(corners) == ["tt", "slow_hot", "fast_cold", "slow_cold", "fast_hot"]
    assert (corners["slow_hot"].process, corners["slow_hot"].temp, corners["slow_hot"].res) == ("ss", 85, "wcs")
    assert (corners["slow_cold"].process, corners["slow_cold"].temp, corners["slow_cold"].cap) == ("ss", -40, "wcs")
    assert corners["slow_cold"].params == corners["tt"].params
    assert dict(corners["tt"].params) == {"cdet": 5e-12, "cload": 5e-12, "tshape": 1e-6}


def test_header_of_a_corner():
    corner = sizing.read_corners(ROOT / "signoff" / "frontend.limits.toml")["fast_cold"]
    header = corner.header("/kit").splitlines()
    assert ".lib /kit/cornerMOShv.lib mos_ff" in header
    assert ".lib /kit/cornerRES.lib res_bcs" in header
    assert ".lib /kit/cornerCAP.lib cap_bcs" in header
    assert ".lib /kit/cornerDIO.lib dio_ff" in header
    assert ".temp -40" in header
    assert ".param vdd=3.3" in header and ".param cdet=5e-12" in header


@pytest.mark.parametrize("case", ["missing_corner", "bad_process", "garbled", "missing_params"])
def test_corners_refused(case):
    with pytest.raises(sizing.SearchFailed):
        sizing.read_corners(CASES / f"{case}.toml")


def test_missing_limits_refused(tmp_path):
    with pytest.raises(sizing.SearchFailed, match="No such file"):
        sizing.read_corners(tmp_path / "none.toml")


def test_loop_break_follows_the_configuration():
    deck, cell, net, instances, neighbours = sizing.loop_break(ROOT / "signoff" / "frontend.toml")
    assert (deck, cell, net) == (Path("benches/loop.sp"), "csa", "OUT")
    assert instances == ("cap_cmim:IN:OUT", "sg13_hv_pmos:*:OUT:*:*")
    assert neighbours == (Path("cells/comparator.spice"), Path("cells/sink.spice"))


def test_compose_includes_the_neighbours_after_the_netlist():
    text = sizing.compose("op: title\nR1 a 0 1\n", "/h.spice", "/c.spice", neighbours=["/n1.spice", "/n2.spice"])
    assert text.splitlines()[:5] == ["op: title", ".include /h.spice", ".include /c.spice", ".include /n1.spice", ".include /n2.spice"]


def test_loop_break_refused(tmp_path):
    path = tmp_path / "frontend.toml"
    path.write_text('[[bench]]\nname = "op"\ndeck = "benches/op.sp"\n')
    with pytest.raises(sizing.SearchFailed, match="no loop bench"):
        sizing.loop_break(path)


def test_compose_sets_the_charge():
    deck = "pulse: title\n.param qin=0.15p\nIQ 0 in dc 0\n.end\n"
    text = sizing.compose(deck, "/h.spice", "/c.spice", {"qin": 1.5e-12})
    assert text.splitlines()[:4] == ["pulse: title", ".include /h.spice", ".include /c.spice", ".param qin=1.5e-12"]
    with pytest.raises(ValueError, match="sets no tstart"):
        sizing.compose(deck, "/h.spice", "/c.spice", {"tstart": 1e-9})


# search loop

def test_same_trials_at_one_and_four_workers(tmp_path):
    one = sizing.search("tpe", 24, 7, 1, stub, tmp_path / "one")
    four = sizing.search("tpe", 24, 7, 4, stub, tmp_path / "four")
    assert [record.sizes for record in one[:10]] == [record.sizes for record in four[:10]]
    assert [record.sizes for record in one] == [record.sizes for record in four]


def test_random_baseline_repeats_and_differs_from_tpe(tmp_path):
    first = sizing.search("random", 24, 7, 2, stub, tmp_path / "a")
    again = sizing.search("random", 24, 7, 3, stub, tmp_path / "b")
    tpe = sizing.search("tpe", 24, 7, 2, stub, tmp_path / "c")
    assert [record.sizes for record in first] == [record.sizes for record in again]
    assert [record.sizes for record in first[16:]] != [record.sizes for record in tpe[16:]]


def test_workers_have_folders_of_their_own(tmp_path):
    seen = []

    def record(sizes, folder):
        seen.append(folder)
        return stub(sizes, folder)

    sizing.search("random", 8, 1, 4, record, tmp_path)
    assert sorted({folder.name for folder in seen}) == ["worker0", "worker1", "worker2", "worker3"]


def failing_at(numbers, how="crash"):
    count = {"n": -1}
    order = []

    def evaluate(sizes, folder):
        # trials are handed out in order within one worker, so one worker gives a fixed numbering
        count["n"] += 1
        order.append(count["n"])
        if count["n"] in numbers:
            if how == "crash":
                raise sizing.TrialFailed("ngspice exited with 1")
            if how == "missing":
                return {key: value for key, value in stub(sizes, folder).items() if key != "slow_hot.enc_e"}
            sizing.read_printed("rise_ns = 1.2.3\n", ["rise_ns"], "pulse")
        return stub(sizes, folder)
    return evaluate


@pytest.mark.parametrize("how", ["crash", "missing", "garbled"])
def test_failed_trial_is_marked_and_not_scored(tmp_path, how):
    records = sizing.search("tpe", 20, 7, 1, failing_at({3}, how), tmp_path, batch=4)
    assert records[3].failed and records[3].value is None and not records[3].feasible
    assert not any(record.failed for record in records[:3] + records[4:])
    assert sizing.best(records).trial != 3


@pytest.mark.parametrize("failures, stops", [({1, 5}, False), ({1, 5, 9}, True)])
def test_too_many_failed_trials_stop_the_search(tmp_path, failures, stops):
    if stops:
        with pytest.raises(sizing.SearchFailed, match="more than a tenth"):
            sizing.search("tpe", 20, 7, 1, failing_at(failures), tmp_path, batch=4)
    else:
        records = sizing.search("tpe", 20, 7, 1, failing_at(failures), tmp_path, batch=4)
        assert sum(record.failed for record in records) == 2


def test_a_bug_in_the_evaluator_is_not_a_failed_trial(tmp_path):
    def broken(sizes, folder):
        raise KeyError("tt")

    with pytest.raises(KeyError):
        sizing.search("tpe", 4, 7, 2, broken, tmp_path)


def record_of(trial, enc, **changes):
    return sizing.Record(trial, "tpe", HAND, dict(FEASIBLE, **{"tt.enc_e": enc, "slow_hot.enc_e": enc - 1}, **changes))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_is_the_least_feasible(order):
    records = [record_of(0, 230.0), record_of(1, 220.0), record_of(2, 200.0, **{"tt.supply_ma": 0.45})]
    records = [records[index] for index in order] + [records[2]]
    assert sizing.best(records).trial == 1


def test_best_of_equals_is_the_earlier():
    assert sizing.best([record_of(5, 220.0), record_of(2, 220.0)]).trial == 2


def test_no_feasible_trial_gives_no_best():
    assert sizing.best([record_of(0, 200.0, **{"slow_hot.phase_margin_deg": 50.0})]) is None
    assert sizing.best([sizing.Record(0, "tpe", HAND, {}, "crashed")]) is None


def test_history_of_the_best():
    records = [record_of(0, 250.0, **{"tt.supply_ma": 0.5}), record_of(1, 240.0), record_of(2, 245.0), record_of(3, 230.0)]
    assert sizing.history(records, [1, 2, 3, 4]) == [None, 240.0, 240.0, 230.0]


# outputs

def test_trials_file_names_its_generator(tmp_path):
    records = sizing.search("random", 4, 3, 2, stub, tmp_path / "run") + [sizing.Record(4, "random", HAND, {}, "ngspice exited with 1")]
    path = tmp_path / "trials.csv"
    sizing.write_trials(path, records, "python -m rapid_reset.sizing search")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by python -m rapid_reset.sizing search")
    rows = list(csv.DictReader(lines[1:]))
    assert len(rows) == 5 and rows[4]["error"] == "ngspice exited with 1" and rows[4]["feasible"] == ""
    assert float(rows[0]["objective_e"]) == pytest.approx(records[0].value, rel=1e-5)


def test_result_written_and_read_back(tmp_path):
    path = tmp_path / "result.toml"
    sizing.write_result(path, "python -m rapid_reset.sizing search", {"seed": 7, "date": "2026-12-22"}, HAND,
                        FEASIBLE, {"search.tpe": {"history_enc_e": [None, 240.0]}})
    assert sizing.read_result(path) == HAND
    table = tomllib.loads(path.read_text())
    assert table["figures"]["slow_hot"]["enc_e"] == 245.0
    assert math.isnan(table["search"]["tpe"]["history_enc_e"][0])


@pytest.mark.parametrize("text", ["[run]\nseed = 7\n", "[sizes]\npair_fingers = \n", "[sizes\n"])
def test_garbled_result_refused(tmp_path, text):
    path = tmp_path / "result.toml"
    path.write_text(text)
    with pytest.raises(sizing.SearchFailed):
        sizing.read_result(path)


def test_missing_result_refused(tmp_path):
    with pytest.raises(sizing.SearchFailed):
        sizing.read_result(tmp_path / "result.toml")


def test_more_than_200_trials_refused(capsys):
    with pytest.raises(SystemExit):
        sizing.main(["search", "--trials", "201"])


# second simulation: the search's ENC against the noise bench's enc_e

def test_enc_agrees_with_the_noise_bench(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    corners = sizing.read_corners()
    text = SCHEMATIC.read_text()
    result = sizing.read_result(RESULT)
    committed = tomllib.loads(RESULT.read_text())["figures"]

    def search_enc(corner):
        runs = ((corner, "pulse", "small"), (corner, "spectrum", None))
        return sizing.Bench(corners, text, tmp_path / f"search_{corner}").run(result, runs)[f"{corner}.enc_e"]

    def bench_enc(corner):
        folder = tmp_path / f"bench_{corner}"
        bench = sizing.Bench(corners, text, folder)
        netlist = bench._prepare(sizing.read_sizes(text))
        deck = sizing.compose((ROOT / "benches" / "noise.sp").read_text(), bench._header(corner), netlist,
                              neighbours=bench.neighbours)
        return sizing.read_printed(sizing.ngspice(folder, deck), ["enc_e"], "noise")["enc_e"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        jobs = {(corner, kind): pool.submit(function, corner) for corner in ("tt", "slow_hot")
                for kind, function in (("search", search_enc), ("bench", bench_enc))}
    for corner in ("tt", "slow_hot"):
        found, bench = jobs[(corner, "search")].result(), jobs[(corner, "bench")].result()
        assert found == pytest.approx(bench, rel=0.02)
        assert committed[corner]["enc_e"] == pytest.approx(bench, rel=0.02)


@pytest.mark.parametrize("sampler", ["tpe", "random"])
def test_hand_design_is_the_first_trial(tmp_path, sampler):
    records = sizing.search(sampler, 10, 7, 2, stub, tmp_path, start=sizing.HAND_DESIGN)
    assert records[0].sizes == sizing.HAND_DESIGN
    assert records[1].sizes != sizing.HAND_DESIGN


def test_scaled_excess_is_a_fraction_of_the_limit():
    found = sizing.scaled(dict(FEASIBLE, **{"slow_hot.rise_large_ns": 17.6, "slow_hot.phase_margin_deg": 54.0}))
    assert found["rise"] == pytest.approx(0.1)
    assert found["phase_margin"] == pytest.approx(0.1)
    assert found["supply"] < 0


def test_result_keeps_floats_as_floats(tmp_path):
    path = tmp_path / "result.toml"
    sizing.write_result(path, "test", {"minutes": 16.0}, replace(HAND, rz_length_um=22.0), {"tt.supply_ma": 1e-7}, {})
    table = tomllib.loads(path.read_text())
    assert isinstance(table["sizes"]["rz_length_um"], float) and isinstance(table["sizes"]["pair_fingers"], int)
    assert table["figures"]["tt"]["supply_ma"] == 1e-7 and isinstance(table["run"]["minutes"], float)


def test_finger_range_stays_inside_the_kit():
    # a wider finger than the PCell draws gives a result that the layout cannot hold
    _, high, _ = sizing.SPACE["pair_finger_um"]
    assert high <= kit.length("pmosHV_maxW")


# hand adjustment of a search's result, the committed one as the search wrote it

SEARCHED = CASES / "searched_result.toml"


def adjusted_copy(tmp_path, words, reason="more margin after extraction", evaluate=None):
    path = tmp_path / "result.toml"
    path.write_text(SEARCHED.read_text())
    changes = sizing.parse_changes(words)
    sizes = sizing.adjust(path, changes, reason, evaluate or (lambda sizes: stub(sizes, tmp_path)),
                          "python -m rapid_reset.sizing adjust")
    return path, sizes


def test_adjustment_changes_only_the_named_sizes(tmp_path):
    searched = sizing.read_result(SEARCHED)
    path, sizes = adjusted_copy(tmp_path, ["cc_units=9", "second_stage_ua=100"])
    assert sizes == replace(searched, cc_units=9, second_stage_ua=100)
    assert sizing.read_result(path) == sizes


def test_adjustment_keeps_the_search_and_records_itself(tmp_path):
    searched = tomllib.loads(SEARCHED.read_text())
    path, _ = adjusted_copy(tmp_path, ["rz_length_um=28"])
    table = tomllib.loads(path.read_text())
    assert table["run"] == searched["run"]
    # the histories hold nan, which is unequal to itself
    assert str(table["search"]) == str(searched["search"])
    assert table["constraints"] == searched["constraints"]
    assert table["adjusted"]["rz_length_um_searched"] == searched["sizes"]["rz_length_um"]
    assert table["adjusted"]["reason"] == "more margin after extraction"
    assert table["figures"]["slow_hot"]["phase_margin_deg"] == FEASIBLE["slow_hot.phase_margin_deg"]
    first = path.read_text().splitlines()[0]
    assert first.startswith("# generated by python -m rapid_reset.sizing search") and first.endswith("adjusted by python -m rapid_reset.sizing adjust")


@pytest.mark.parametrize("words, message", [
    (["second_stage_ua=105"], "off the search's grid"),
    (["cc_units=13"], "off the search's grid"),
    (["cc_units=3"], "off the search's grid"),
    (["cc_units=eight"], "not a number"),
    (["pair_width_um=800"], "not NAME=VALUE"),
    (["cc_units"], "not NAME=VALUE"),
    (["cc_units=8", "cc_units=9"], "set twice"),
    ([], "no size to change"),
])
def test_adjustment_refused(words, message):
    with pytest.raises(sizing.SearchFailed, match=message):
        sizing.parse_changes(words)


def test_adjustment_to_the_same_sizes_refused(tmp_path):
    units = sizing.read_result(SEARCHED).cc_units
    with pytest.raises(sizing.SearchFailed, match="already holds"):
        adjusted_copy(tmp_path, [f"cc_units={units}"])


def test_adjustment_needs_a_reason(tmp_path):
    with pytest.raises(sizing.SearchFailed, match="reason"):
        adjusted_copy(tmp_path, ["cc_units=11"], reason=" ")


def test_second_adjustment_refused(tmp_path):
    path, _ = adjusted_copy(tmp_path, ["cc_units=11"])
    with pytest.raises(sizing.SearchFailed, match="adjusted already"):
        sizing.adjust(path, {"cc_units": 10}, "again", lambda sizes: stub(sizes, tmp_path), "adjust")


def test_failed_figures_leave_the_result_alone(tmp_path):
    def crash(sizes):
        raise sizing.TrialFailed("pulse at tt: ngspice exited with 1")
    with pytest.raises(sizing.TrialFailed):
        adjusted_copy(tmp_path, ["cc_units=11"], evaluate=crash)
    assert (tmp_path / "result.toml").read_text() == SEARCHED.read_text()


@pytest.mark.parametrize("text", ["", "[sizes\n", "[run]\nseed = 7\n"])
def test_adjustment_of_a_missing_or_garbled_result_refused(tmp_path, text):
    path = tmp_path / "result.toml"
    if text:
        path.write_text(text)
    with pytest.raises(sizing.SearchFailed):
        sizing.adjust(path, {"cc_units": 8}, "reason", lambda sizes: stub(sizes, tmp_path), "adjust")
