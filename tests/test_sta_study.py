import math
import re

import pytest

from whirl import dcalc, mapping, spef, sta_study, study
from whirl.testbench import BenchResult

PS = 1e-12
SITE = sta_study.Site("sky130A", "narrow", "buf_8", 2.0)
ELEMENTS = {"elmore_pi": 3, "moment_matched_pi": 3, "extractor_pi": 3, "rc_2": 5, "rc_4": 9, "rc_8": 17,
            "rc_16": 33, "rc_rule": 101}
TRAINING, UNSEEN = study.CLASSES["medium"]


def row(model="elmore_pi", calculator="dmp_ceff_elmore", sta=None, reference=None, own_wire=10 * PS,
        transition_ps=30, edge="rise", length_mm=2.0):
    base = {"arrival": 300 * PS, "load_slew": 200 * PS, "wire_delay": 10 * PS}
    return sta_study.Row(sta_study.Site("sky130A", "narrow", "buf_8", length_mm), 1.0, model, calculator,
                         transition_ps, edge, {**base, **(sta or {})}, {**base, **(reference or {})}, own_wire)


def ratios(by_length):
    return {length: (value, "arrival_rise_30") for length, value in by_length.items()}


# the figures of one row

@pytest.mark.parametrize("arrival_ps, ratio", [
    (315.0, 1.0),  # 5% of 300 ps
    (315.3, 1.02),
    (285.0, 1.0),
])
def test_pass_ratio_at_its_bound(arrival_ps, ratio):
    assert row(sta={"arrival": arrival_ps * PS}).pass_ratio == (pytest.approx(ratio, rel=1e-9, abs=0), "arrival")


@pytest.mark.parametrize("sta_ps, own_ps, ratio", [
    (12.0, 10.0, 1.0),  # the 2 ps floor
    (12.1, 10.0, 1.05),
    (42.1, 40.0, 1.05),  # 5% of 40 ps is the floor itself
    (63.15, 60.0, 1.05),  # 5% of 60 ps, 3 ps
])
def test_calculator_ratio_at_its_bound(sta_ps, own_ps, ratio):
    found = row(sta={"wire_delay": sta_ps * PS}, own_wire=own_ps * PS)
    assert found.calculator_ratio == pytest.approx(ratio, rel=1e-9, abs=0)


def test_ratios_read_their_own_sides():
    found = row(sta={"wire_delay": 14 * PS, "load_slew": 220 * PS}, reference={"wire_delay": 8 * PS}, own_wire=13 * PS)
    assert found.calculator_ratio == pytest.approx(0.5, rel=1e-9, abs=0)
    assert found.model_ratio == pytest.approx(3.0, rel=1e-9, abs=0)
    assert found.pass_ratio == (pytest.approx(2.0, rel=1e-9, abs=0), "load_slew")
    assert row(own_wire=None).calculator_ratio == math.inf


def test_rows_take_each_edge_from_the_reference_of_that_edge():
    timing = sta_study.Timing(SITE, "elmore_pi", "arnoldi", {
        (30.0, "rise"): dcalc.Arrival("rise", 0.30, 0.2, 0.31, 0.21),
        (150.0, "fall"): dcalc.Arrival("fall", 0.40, 0.3, 0.42, 0.32)})
    reference = BenchResult({"driver_delay_rise_30": 290 * PS, "wire_delay_rise_30": 12 * PS, "load_slew_rise_30": 205 * PS,
                             "driver_delay_fall_150": 395 * PS, "wire_delay_fall_150": 21 * PS,
                             "load_slew_fall_150": 330 * PS, "driver_delay_fall_30": 1, "wire_delay_rise_150": 1}, {})
    own = BenchResult({"wire_delay_rise_30": 11 * PS, "wire_delay_fall_150": 19 * PS}, {})
    rise, fall = sta_study.rows_of(timing, 13.5, own, reference)
    assert (rise.edge, rise.transition_ps, fall.edge, fall.transition_ps) == ("rise", 30.0, "fall", 150.0)
    assert rise.reference == pytest.approx({"arrival": 302 * PS, "load_slew": 205 * PS, "wire_delay": 12 * PS},
                                           rel=1e-9, abs=0)
    assert fall.sta == pytest.approx({"arrival": 420 * PS, "load_slew": 320 * PS, "wire_delay": 20 * PS}, rel=1e-9, abs=0)
    assert (rise.own_wire, fall.own_wire) == (11 * PS, 19 * PS)
    assert fall.resistivity == 13.5
    del reference.figures["load_slew_fall_150"]
    with pytest.raises(sta_study.StaStudyError, match="gave no load_slew_fall_150"):
        sta_study.rows_of(timing, 13.5, own, reference)


# the picks

@pytest.mark.parametrize("reverse", [False, True])
def test_group_ratio_takes_the_worst_row(reverse):
    rows = [row(sta={"arrival": 309 * PS}), row(sta={"load_slew": 216 * PS}, edge="fall", transition_ps=150),
            row(sta={"arrival": 303 * PS})]
    ratio, where = sta_study.group_ratio(rows[::-1] if reverse else rows)
    assert ratio == pytest.approx(1.6, rel=1e-9, abs=0) and where == "load_slew_fall_150"


def test_group_ratio_fails_on_no_rows_and_on_a_nan():
    with pytest.raises(sta_study.StaStudyError, match="no rows"):
        sta_study.group_ratio([])
    with pytest.raises(sta_study.StaStudyError, match="is nan"):
        sta_study.group_ratio([row(sta={"arrival": math.nan})])


@pytest.mark.parametrize("reverse", [False, True])
def test_cheapest_pair_takes_the_fewest_elements_then_the_calculator(reverse):
    found = {
        ("rc_16", "dmp_ceff_elmore"): ratios({2.0: 0.2, 3.0: 0.2, 4.0: 0.2}),
        # cheaper and later in the plan than rc_16
        ("extractor_pi", "arnoldi"): ratios({2.0: 0.9, 3.0: 1.0, 4.0: 0.5}),
        ("extractor_pi", "dmp_ceff_two_pole"): ratios({2.0: 0.9, 3.0: 0.8, 4.0: 0.7}),
        # passes only on some lengths
        ("elmore_pi", "dmp_ceff_elmore"): ratios({2.0: 0.1, 3.0: 1.0001, 4.0: 0.1}),
    }
    items = list(found.items())
    pair = sta_study.cheapest_pair(dict(items[::-1] if reverse else items), ELEMENTS, TRAINING)
    assert pair == ("extractor_pi", "dmp_ceff_two_pole")


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_pairs_go_by_the_plan(reverse):
    found = {("moment_matched_pi", "dmp_ceff_elmore"): ratios({2.0: 0.5, 3.0: 0.5, 4.0: 0.5}),
             ("elmore_pi", "dmp_ceff_elmore"): ratios({2.0: 0.9, 3.0: 0.9, 4.0: 0.9}),
             ("extractor_pi", "dmp_ceff_elmore"): ratios({2.0: 0.1, 3.0: 0.1, 4.0: 0.1})}
    items = list(found.items())
    assert sta_study.cheapest_pair(dict(items[::-1] if reverse else items), ELEMENTS, TRAINING) == \
        ("elmore_pi", "dmp_ceff_elmore")


def test_a_missing_length_counts_as_a_miss():
    found = {("elmore_pi", "dmp_ceff_elmore"): ratios({2.0: 0.1, 4.0: 0.1})}
    assert sta_study.cheapest_pair(found, ELEMENTS, TRAINING) is None


@pytest.mark.parametrize("reverse", [False, True])
def test_best_pair_where_none_passes(reverse):
    found = {("rc_16", "arnoldi"): ratios({2.0: 1.5, 3.0: 1.2, 4.0: 1.1}),
             ("elmore_pi", "dmp_ceff_elmore"): ratios({2.0: 3.0, 3.0: 1.1, 4.0: 1.1}),
             ("rc_4", "dmp_ceff_two_pole"): ratios({2.0: 1.4, 3.0: 1.4, 4.0: 1.4})}
    items = list(found.items())
    assert sta_study.cheapest_pair(dict(items), ELEMENTS, TRAINING) is None
    pair, ratio = sta_study.best_pair(dict(items[::-1] if reverse else items), ELEMENTS, TRAINING)
    assert pair == ("rc_4", "dmp_ceff_two_pole") and ratio == 1.4


def spef_group(found, length_class="medium", named=None):
    group = study.Group("sky130A", "buf_8", "narrow", 1.0, length_class, named=named)
    return sta_study.SpefGroup(group, found, dict(ELEMENTS))


def test_judge_reads_the_named_pair_on_the_unseen_lengths():
    found = {("elmore_pi", "dmp_ceff_elmore"): ratios({2.0: 0.5, 3.0: 0.6, 4.0: 0.7, 2.5: 0.4, 3.8: 1.3}),
             ("rc_2", "arnoldi"): ratios({2.0: 0.1, 3.0: 0.1, 4.0: 0.1, 2.5: 0.1, 3.8: 0.1})}
    item = spef_group(found, named="elmore_pi")
    sta_study.judge(item)
    assert item.named == ("elmore_pi", "dmp_ceff_elmore") and item.judged == 1.3
    failures, pending = sta_study.verdict(sta_study.StaResult([item], [], [], {"sky130A": []}, {}))
    assert failures == ["sky130A buf_8 narrow 1 ohm cm medium: the named SPEF elmore_pi under dmp_ceff_elmore reads "
                        "1.3000 on the unseen lengths"]
    assert pending == {}


def test_a_group_without_a_passing_pair_is_listed():
    found = {("rc_16", "arnoldi"): ratios({2.0: 1.5, 3.0: 1.2, 4.0: 1.1})}
    item = spef_group(found, named="ladder_21_4")
    sta_study.judge(item)
    failures, pending = sta_study.verdict(sta_study.StaResult([item], [], [], {"sky130A": ["ngspice on rc_2 at x"]}, {}))
    assert failures == []
    assert pending["whirl:sta_no_spef_sky130A_narrow_buf_8_1_medium"] == (
        "study result: no SPEF passes the training lengths under any calculator; the best is rc_16 under arnoldi at "
        "1.5000 (2 mm, arrival_rise_30), where the transistor-level study names ladder_21_4")
    assert pending["whirl:sta_failed_sky130A"].endswith("ngspice on rc_2 at x")


@pytest.mark.parametrize("reverse", [False, True])
def test_calculator_table_takes_the_worst_of_each_calculator(reverse):
    rows = [row("rc_2", "arnoldi", sta={"wire_delay": 13 * PS}),  # 1.5
            row("elmore_pi", "arnoldi", sta={"wire_delay": 11 * PS}, length_mm=3.0),  # 0.5
            row("rc_4", "dmp_ceff_elmore", sta={"wire_delay": 11.5 * PS}, edge="fall"),  # 0.75
            row("rc_8", "arnoldi", sta={"wire_delay": 50 * PS}, own_wire=None),  # no run of its own
            row("rc_8", "arnoldi", sta={"wire_delay": 30 * PS}, length_mm=7.0)]  # another class
    worst = sta_study.calculator_rows(rows[::-1] if reverse else rows)
    assert worst[("sky130A", "narrow", "medium", "arnoldi")] == (pytest.approx(1.5), "rc_2 buf_8 2 mm rise 30 ps")
    assert worst[("sky130A", "narrow", "medium", "dmp_ceff_elmore")] == (pytest.approx(0.75), "rc_4 buf_8 2 mm fall 30 ps")
    assert worst[("sky130A", "narrow", "long", "arnoldi")][0] == pytest.approx(10.0)


# the calculators

@pytest.mark.parametrize("names", [("nocalc",), ("dmp_ceff_elmore", "prima"), ()])
def test_an_unknown_calculator_is_refused_before_any_run(names):
    with pytest.raises(sta_study.StaStudyError, match="no delay calculator"):
        sta_study.run({}, study.CI_SAMPLE, calculators=names)


HAND_POINT = study.PiPoint("ihp-sg13g2", "buf_8", "narrow", 1.0, 2.5)


@pytest.fixture(scope="module")
def ihp_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta_bench")
    prepared = study.prepare("ihp-sg13g2", "narrow", (1.0,))
    bench = dcalc.bench_of("ihp-sg13g2", "buf_8")
    netlist = folder / "bench.v"
    netlist.write_text(dcalc.netlist_text(bench, mapping.read_cells(mapping.COMMITTED["ihp-sg13g2"])))
    return prepared, bench, netlist, folder


def test_opensta_fails_an_unknown_calculator_by_name(ihp_bench):
    prepared, bench, netlist, folder = ihp_bench
    path = folder / "pi.spef"
    path.write_text(dcalc.spef_text(prepared, HAND_POINT, "elmore_pi"))
    with pytest.raises(mapping.MappingError, match="delay calculator nocalc not found"):
        dcalc.run_sta(mapping.COMMITTED["ihp-sg13g2"], netlist, path, bench, 30e-12, folder / "nocalc", "nocalc",
                      with_dcalc=False)
    with pytest.raises(dcalc.DcalcError, match="prints no pi line"):
        dcalc.run_sta(mapping.COMMITTED["ihp-sg13g2"], netlist, path, bench, 30e-12, folder / "arnoldi", "arnoldi")


def test_prima_falls_back_to_dmp_ceff_elmore(ihp_bench):
    prepared, bench, netlist, folder = ihp_bench
    path = folder / "rc_4.spef"
    network = prepared.variant_bench(study.variant("rc_4"), "buf_8", "narrow", None, HAND_POINT.length_mm).network
    path.write_text(spef.net_text(bench.route, spef.ladder_of(network.subcircuit), "rc_4"))
    reports = {name: dcalc.run_sta(mapping.COMMITTED["ihp-sg13g2"], netlist, path, bench, 150e-12, folder / name, name,
                                   with_dcalc=False) for name in ("prima", "dmp_ceff_elmore", "arnoldi")}
    assert reports["prima"] == reports["dmp_ceff_elmore"]
    # and the report can tell calculators apart at this point
    assert reports["arnoldi"] != reports["dmp_ceff_elmore"]
    paths = dcalc.read_paths(reports["prima"], bench, 0.15)
    assert paths["rise"].wire_ns > 0.003


# the long points

def test_long_points_lie_in_the_long_class_and_name_a_calculator():
    training, unseen = study.CLASSES["long"]
    for kit in ("sky130A", "ihp-sg13g2"):
        points = study.read_long_points(kit)
        assert len(points) == 1
        point, calculator = points[0]
        assert min(training + unseen) <= point.length_mm <= max(training + unseen)
        assert calculator in dcalc.CALCULATORS


@pytest.mark.parametrize("wire_ps, ratio, passes", [
    (40.0, 0.5, False),
    (40.001, 0.5, True),
    (60.0, 1.0, True),
    (60.0, 1.0001, False),
])
def test_long_point_rule_at_its_bounds(wire_ps, ratio, passes):
    assert study.long_passes({"wire_ps": wire_ps, "ratio": ratio}) == passes


def long_file(tmp_path, text):
    path = tmp_path / "long.csv"
    path.write_text("kit,driver,case,resistivity_ohm_cm,length_mm,calculator\n" + text)
    return path


def test_long_points_list_fails_when_garbled(tmp_path):
    with pytest.raises(study.StudyError, match="garbled row"):
        study.read_long_points("sky130A", long_file(tmp_path, "sky130A,buf_8,narrow,1,5.2x,arnoldi\n"))
    with pytest.raises(study.StudyError, match="no long point for sky130A"):
        study.read_long_points("sky130A", long_file(tmp_path, "nokit,buf_8,narrow,1,5.25,arnoldi\n"))
    path = tmp_path / "no_calculator.csv"
    path.write_text("kit,driver,case,resistivity_ohm_cm,length_mm\nsky130A,buf_8,narrow,1,5.25\n")
    with pytest.raises(study.StudyError, match="header lacks calculator"):
        study.read_long_points("sky130A", path)
    with pytest.raises(study.StudyError, match="list of long points is missing"):
        study.read_long_points("sky130A", tmp_path / "none.csv")


def test_bench_refuses_a_long_point_under_an_unknown_calculator(tmp_path, monkeypatch):
    ran = []
    monkeypatch.setattr(study, "pi_runs", lambda *arguments, **keywords: ran.append(1))
    path = long_file(tmp_path, "sky130A,buf_8,narrow,1,5.25,nocalc\n")
    with pytest.raises(dcalc.DcalcError, match="name the delay calculator nocalc"):
        dcalc.compare("sky130A", out=tmp_path, long_path=path)
    assert ran == []


@pytest.mark.parametrize("listed, problem", [
    ("dmp_ceff_elmore", None),
    ("arnoldi", "is timed under arnoldi, but its group sky130A buf_8 narrow 1 ohm cm long names elmore_pi under "
                "dmp_ceff_elmore"),
])
def test_long_point_must_take_its_group_calculator(tmp_path, listed, problem):
    item = spef_group({}, length_class="long")
    item.named = ("elmore_pi", "dmp_ceff_elmore")
    other = spef_group({}, length_class="medium")
    other.named = ("rc_2", "arnoldi")
    path = long_file(tmp_path, f"sky130A,buf_8,narrow,1,5.25,{listed}\n")
    for groups in ([other, item], [item, other]):
        problems = sta_study.long_point_check(sta_study.StaResult(groups, [], [], {}, {}), path)
        assert problems == ([] if problem is None else [re.sub(r"^", "the long point of sky130A ", problem)])


# the stage on stub ngspice runs, with OpenSTA itself

def test_stage_on_stub_runs(monkeypatch, tmp_path):
    from whirl import testbench

    prepared = study.prepare("sky130A", "narrow", (1.0,))
    sample = study.Sample(drivers=("buf_8",), resistivities=(1.0,), length_classes=("short",))
    training, unseen = study.CLASSES["short"]
    names = testbench.figure_names(testbench.edges_for(False))
    figures = {name: (5 if name.startswith("wire_delay") else 100) * PS for name in names}
    references = {("buf_8", "narrow", 1.0, length): BenchResult(dict(figures), {}) for length in training + unseen}
    references[("buf_8", "narrow", 1.0, 1.5)] = BenchResult({}, {"b0_settle_clock_1": "not settled"})
    group = study.Group("sky130A", "buf_8", "narrow", 1.0, "short", named="elmore_pi")
    result = study.SampleResult("sky130A", {"narrow": prepared}, [group], references, {}, {}, [])

    def stub_run(plans, jobs, costs=None, progress=None):
        out = {}
        for plan in plans:
            for bench in plan.benches:
                key = (bench.point, bench.network.name)
                failed = bench.model == "rc_4" and bench.point.length_mm == 0.7
                out[key] = BenchResult({} if failed else dict(figures), {"b0_wire": "no crossing"} if failed else {})
                costs[key] = 1.0
        return out

    monkeypatch.setattr(study, "_run", stub_run)
    timed = sta_study.run({"sky130A": result}, sample, jobs=2, out=tmp_path, calculators=("dmp_ceff_elmore",))
    # five lengths, eight models, one calculator, two transitions
    assert len(timed.timings) == 5 * 8 and timed.sta_runs == 5 * 8 * 2
    assert timed.benches["sky130A"] == (40, 40, 40.0, 40.0)
    # every length but the one whose reference failed, both edges and transitions
    assert len(timed.rows) == 4 * 8 * 4
    [spef_group] = timed.groups
    assert spef_group.ratios[("elmore_pi", "dmp_ceff_elmore")][1.5] == (math.inf, "the reference failed: "
                                                                        "b0_settle_clock_1: not settled")
    # OpenSTA's arrival of some 200 ps is far from the stub's 105 ps, so nothing passes
    assert spef_group.named is None and spef_group.best[1] == math.inf
    failures, pending = sta_study.verdict(timed)
    assert failures == []
    assert set(pending) == {"whirl:sta_no_spef_sky130A_narrow_buf_8_1_short", "whirl:sta_failed_sky130A"}
    assert pending["whirl:sta_failed_sky130A"].endswith("ngspice on rc_4 at sky130A buf_8 narrow 0.7 mm: b0_wire: no crossing")
    assert [row.own_wire for row in timed.rows if row.model == "rc_4" and row.site.length_mm == 0.7] == [None] * 4
    assert len(list(tmp_path.rglob("*.spef"))) == 40


@pytest.mark.parametrize("reverse", [False, True])
def test_wire_against_the_reference_takes_the_worst_length_of_the_pair(reverse):
    rows = [row(sta={"wire_delay": 13 * PS}, reference={"wire_delay": 10 * PS}),  # 1.5
            row(sta={"wire_delay": 11 * PS}, reference={"wire_delay": 10 * PS}, length_mm=3.0),  # 0.5
            row("rc_2", sta={"wire_delay": 20 * PS}, reference={"wire_delay": 10 * PS}),  # another model
            row(sta={"wire_delay": 30 * PS}, reference={"wire_delay": 10 * PS}, length_mm=7.0)]  # another class
    item = spef_group({})
    timed = sta_study.StaResult([item], rows[::-1] if reverse else rows, [], {}, {})
    assert sta_study.wire_against_reference(timed, item, ("elmore_pi", "dmp_ceff_elmore")) == pytest.approx(1.5)
    assert sta_study.wire_against_reference(timed, item, ("elmore_pi", "arnoldi")) == math.inf
