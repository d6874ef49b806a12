"""The whole study's report: its picks, its gate, the drive and window figures and the tables it reads."""

import math
from types import SimpleNamespace

import pytest

from whirl import corners, mapping, release2, study
from whirl.release2 import ReportError
from whirl.study import Group
from whirl.testbench import BenchResult

CASES = "tests/cases"


def group(named, judged, ratios=None, costs=None, best=None, length_class="medium", driver="buf_8",
          corner="typical"):
    out = Group("sky130A", driver, "narrow", 1.0, length_class, corner)
    out.named, out.judged, out.best_training = named, dict(judged), best
    for name, by_length in (ratios or {}).items():
        out.ratios[name] = {length: (value, "wire_delay_rise_30") for length, value in by_length.items()}
    out.costs.update(costs or {})
    return out


def sample_result(groups, twins=None, references=None, peers=None, failures=(), kit="sky130A", corner="typical"):
    return study.SampleResult(kit, {"narrow": None}, groups, references or {}, twins or {}, peers or {},
                              list(failures), corner=corner)


# the gate

def test_verdict_named_model_within_the_mark():
    ok = group("elmore_pi", {"elmore_pi": 1.0, "ladder_32_rule": 0.2})
    assert release2.verdict({"sky130A": sample_result([ok])}).passed


@pytest.mark.parametrize("judged", [{"elmore_pi": 1.0001, "ladder_32_rule": 0.2},
                                    {"elmore_pi": 0.2, "ladder_32_rule": 1.0001},
                                    {"elmore_pi": math.inf, "ladder_32_rule": 0.2}])
def test_verdict_unseen_miss_fails_the_run(judged):
    result = release2.verdict({"sky130A": sample_result([group("elmore_pi", judged)])})
    assert not result.passed
    assert "on the unseen lengths" in result.failures[0]


def test_verdict_nothing_judged_fails_the_run():
    result = release2.verdict({"sky130A": sample_result([group(None, {}, best=("rc_rule", 1.5))])})
    assert result.failures == ["sky130A buf_8 narrow 1 ohm cm medium: no model is judged on the unseen lengths"]


def test_verdict_no_model_is_a_listed_result():
    lost = group(None, {"ladder_32_rule": 1.7}, best=("ladder_32_rule", 1.2))
    result = release2.verdict({"sky130A": sample_result([lost])})
    assert result.passed
    reason = result.pending["whirl:study_no_model_sky130A_narrow_buf_8_1_medium"]
    assert "the best is ladder_32_rule at 1.2000" in reason and "1.7000" in reason


def corner_results(miss_at, ladder=0.2):
    groups = [group("elmore_pi", {"elmore_pi": 1.0001 if name == miss_at else 0.5, "ladder_32_rule": ladder},
                    corner=name) for name in ("tt", "ss", "ff")]
    study.leave_out_misses(groups)
    return {("sky130A", item.corner): sample_result([item], corner=item.corner) for item in groups}


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_verdict_unseen_miss_at_a_slow_or_fast_corner_is_left_out_and_listed(corner):
    result = release2.verdict(corner_results(corner))
    assert result.passed
    assert result.pending == {"whirl:study_left_out_sky130A_narrow_buf_8_1_medium": (
        f"miss: elmore_pi reads 1.0001 on the unseen lengths at {corner}; it passes the training lengths at every "
        "corner, and is left out of the group's answer")}
    # the miss is left out where it stands, and the pass at the other corners still counts
    assert study.unseen_ratio([item for result in corner_results(corner).values() for item in result.groups]) == 0.5


def test_verdict_unseen_miss_at_the_typical_corner_fails_the_run():
    result = release2.verdict(corner_results("tt"))
    assert result.failures == ["sky130A buf_8 narrow 1 ohm cm medium: elmore_pi reads 1.0001 on the unseen lengths"]
    assert not result.pending


def test_verdict_ladder_miss_at_any_corner_fails_the_run():
    results = corner_results("ff", ladder=1.0001)
    assert len(release2.verdict(results).failures) == 3


def test_verdict_no_model_is_listed_once_over_the_corners():
    results = {("sky130A", name): sample_result([group(None, {"ladder_32_rule": ladder}, best=("rc_rule", 1.2),
                                                       corner=name)], corner=name)
               for name, ladder in (("tt", 0.4), ("ss", 1.7), ("ff", 0.9))}
    result = release2.verdict(results)
    assert result.passed and list(result.pending) == ["whirl:study_no_model_sky130A_narrow_buf_8_1_medium"]
    assert "1.7000 on the unseen lengths, worst over the corners" in result.pending[
        "whirl:study_no_model_sky130A_narrow_buf_8_1_medium"]


def test_verdict_lists_failed_benches():
    result = release2.verdict({"sky130A": sample_result([group("elmore_pi", {"elmore_pi": 0.5})],
                                                        failures=["rc_2 at x: a", "rc_4 at y: b"])})
    assert result.passed
    assert result.pending["whirl:study_failed_sky130A"].endswith("rc_2 at x: a; rc_4 at y: b")


def figures(**values_ps):
    return BenchResult(figures={name: value * 1e-12 for name, value in values_ps.items()})


@pytest.mark.parametrize("twin_ps, listed", [(10.2, False), (10.21, True)])
def test_verdict_reference_change_by_class(twin_ps, listed):
    # the twin of the medium class sits at 4 mm; 0.2 ps is the converged floor
    key = ("buf_8", "narrow", 1.0, 4.0)
    twins = {key: figures(wire_delay_rise_30=twin_ps)}
    references = {key: figures(wire_delay_rise_30=10.0)}
    peers = {("buf_8", "narrow", length): (figures(wire_delay_rise_30=10.0), figures(wire_delay_rise_30=10.0))
             for length in (2.0, 3.0, 4.0)}
    result = release2.verdict({"sky130A": sample_result([group("elmore_pi", {"elmore_pi": 0.5})], twins,
                                                        references, peers)})
    assert ("whirl:study_reference_change_sky130A_narrow_medium" in result.pending) == listed
    assert "whirl:study_peer_sky130A_narrow_medium" not in result.pending


# families, extremes and order

@pytest.mark.parametrize("order", [("rc_2", "rc_16"), ("rc_16", "rc_2")])
def test_finest_takes_the_most_elements(order):
    elements = {"rc_2": 5, "rc_16": 33}
    assert release2.finest(list(order), elements) == "rc_16"


@pytest.mark.parametrize("order", [("ladder_21_16", "ladder_21_rule"), ("ladder_21_rule", "ladder_21_16")])
def test_finest_tie_goes_to_the_later_in_the_plan(order):
    assert release2.finest(list(order), {"ladder_21_16": 80, "ladder_21_rule": 80}) == "ladder_21_rule"


def test_finest_of_nothing_fails():
    with pytest.raises(ReportError):
        release2.finest([], {})


@pytest.mark.parametrize("ratios, passing, expected", [
    ({0.5: 0.3, 1.0: 1.0001, 1.5: 2.0}, False, 1.0),
    ({1.5: 2.0, 1.0: 1.0001, 0.5: 0.3}, False, 1.0),
    ({0.5: 1.2, 1.0: 1.0, 1.5: 0.2}, True, 1.0),
    ({1.5: 0.2, 1.0: 1.0, 0.5: 1.2}, True, 1.0),
    ({0.5: 0.3, 1.0: 0.5}, False, None),
])
def test_first_length(ratios, passing, expected):
    assert release2.first_length(ratios, passing) == expected


def test_family_rows_over_every_class():
    # the short class passes everywhere, the medium class has rc_2 miss at 3 mm and rc_16 pass from 2 mm
    plan = [item.name for item in study.PLAN]
    short = group("elmore_pi", {"elmore_pi": 0.1}, {name: {0.5: 0.1, 1.0: 0.1, 1.5: 0.1} for name in plan},
                  {name: 3 for name in plan}, length_class="short")
    medium_ratios = {name: {2.0: 0.1, 3.0: 0.1, 4.0: 0.1} for name in plan}
    medium_ratios["rc_2"] = {2.0: 0.5, 3.0: 1.5, 4.0: 3.0}
    medium_ratios["rc_16"] = {2.0: 0.9, 3.0: 0.8, 4.0: 0.7, 2.5: 5.0}  # an unseen length is no training length
    medium = group("rc_4", {"rc_4": 0.1}, medium_ratios, {name: 3 for name in plan} | {"rc_16": 40})
    rows = release2.family_rows({"sky130A": sample_result([short, medium])})
    rc = [row for row in rows if row[4] == "rc_ladder"]
    assert rc == [["sky130A", "narrow", "buf_8", "1", "rc_ladder", "3", "rc_16", "0.5"]]


def test_extractor_rows_take_the_worst_length():
    for order in ((0.7, 1.4), (1.4, 0.7)):
        # the Elmore pi beside it is read over the training lengths alone, not at 0.7 mm
        item = group("elmore_pi", {"elmore_pi": 0.1}, {"elmore_pi": {0.5: 0.2, 1.0: 0.4, 1.5: 0.3, 0.7: 0.8}},
                     length_class="short")
        item.extractor = {order[0]: (0.3, "wire_delay_rise_30"), order[1]: (0.9, "wire_delay_fall_30")}
        row, = release2.extractor_rows({"sky130A": sample_result([item])})
        assert row[5:] == ["0.900", f"{order[1]:g}", "wire_delay_fall_30", "0.400"]


def test_model_order():
    assert [release2.model_order(name) for name in ("elmore_pi", "extractor_pi", "rc_8", "rlc_rule",
                                                     "ladder_11_rule", "ladder_32_rule", "no_csi_rule")] == [
        "pi", "pi", "(0,0) RC", "(0,0) RLC", "(1,1)", "(3,2)", "(2,1)"]


@pytest.mark.parametrize("value, index", [(0.0, 0), (0.0999, 0), (0.1, 1), (0.9999, 3), (1.0, 4), (9.99, 6),
                                          (10.0, 7), (math.inf, 7)])
def test_bin_counts(value, index):
    counts = release2.bin_counts([value])
    assert counts[index] == 1 and sum(counts) == 1


@pytest.mark.parametrize("value", [math.nan, -0.1])
def test_bin_counts_outside(value):
    with pytest.raises(ReportError):
        release2.bin_counts([value])


def test_length_class():
    assert [study.length_class(length) for length in (0.7, 2.0, 9.0)] == ["short", "medium", "long"]
    with pytest.raises(study.StudyError, match="no length class"):
        study.length_class(4.5)


# drive from our Liberty

def test_drive_slope_by_hand():
    # delay = 50 ps + 1000 ohm x C on the 50 ps row, and 2000 ohm on the 10 ps row, which is not read
    transitions, loads = [10e-12, 50e-12, 200e-12], [1e-15, 10e-15, 100e-15]
    values = [[20e-12 + 2000 * load for load in loads], [50e-12 + 1000 * load for load in loads],
              [90e-12 + 700 * load for load in loads]]
    ohms, transition = release2.drive_slope(transitions, loads, values)
    assert ohms == pytest.approx(1000, rel=1e-9) and transition == 50e-12
    ohms, transition = release2.drive_slope(transitions, loads, values, at_s=10e-12)
    assert ohms == pytest.approx(2000, rel=1e-9)


@pytest.mark.parametrize("transitions, loads, values", [
    ([10e-12, 20e-12], [1e-15, 2e-15], [[1, 2], [3, 4]]),  # no row reaches 30 ps
    ([50e-12], [1e-15], [[1]]),  # one load
    ([50e-12], [2e-15, 1e-15], [[1, 2]]),  # loads that fall
    ([50e-12, 60e-12], [1e-15, 2e-15], [[1, 2]]),  # a row short
])
def test_drive_slope_bad_table(transitions, loads, values):
    with pytest.raises(ReportError):
        release2.drive_slope(transitions, loads, values)


def test_delay_table_of_the_committed_library():
    transitions, loads, values = mapping.delay_table(mapping.COMMITTED["sky130A"], "sky130_fd_sc_hd__buf_8", "cell_rise")
    assert transitions[0] == pytest.approx(0.01e-9) and loads[-1] == pytest.approx(1.5e-12)
    # the first and last values of the table as written, in ns
    assert values[0][0] == pytest.approx(0.0432339e-9) and values[-1][-1] == pytest.approx(1.55262e-9)


@pytest.mark.parametrize("name, match", [
    ("delay_table_short_row.lib", "holds 1 rows of \\[2\\] values for a 2 by 2 table"),
    ("delay_table_word.lib", "not a number"),
    ("delay_table_no_template.lib", "names no template"),
    ("delay_table_units.lib", "not one this reader knows"),
])
def test_delay_table_garbled(name, match):
    with pytest.raises(mapping.MappingError, match=match):
        mapping.delay_table(f"{CASES}/{name}", "buf", "cell_rise")


def test_delay_table_of_a_missing_cell():
    with pytest.raises(mapping.MappingError, match="0 cells named nocell"):
        mapping.delay_table(mapping.COMMITTED["sky130A"], "nocell", "cell_rise")


def test_delay_table_case_reads():
    transitions, loads, values = mapping.delay_table(f"{CASES}/delay_table.lib", "buf", "cell_rise")
    assert transitions == pytest.approx([10e-12, 50e-12]) and loads == pytest.approx([1e-15, 4e-15])
    assert values == [pytest.approx([20e-12, 23e-12]), pytest.approx([40e-12, 46e-12])]



# a table picked by pin, related pin and state

WHEN_CASE = f"{CASES}/delay_table_when.lib"


@pytest.mark.parametrize("clock, first", [(0, 0.40e-9), (1, 0.30e-9)])
def test_delay_table_of_the_clear_arc_in_each_clock_state(clock, first):
    _, _, values = mapping.delay_table(WHEN_CASE, "flop", "cell_rise", pin="Q_N", related="RESET_B", state={"CLK": clock})
    assert values[0][0] == pytest.approx(first)


def test_delay_table_without_a_state_finds_both_clear_arcs():
    with pytest.raises(mapping.MappingError, match="holds 2 cell_rise tables on pin Q_N from RESET_B, one"):
        mapping.delay_table(WHEN_CASE, "flop", "cell_rise", pin="Q_N", related="RESET_B")


def test_delay_table_by_pin_and_related_pin():
    _, _, values = mapping.delay_table(WHEN_CASE, "flop", "cell_rise", pin="Q", related="CLK")
    assert values[0][0] == pytest.approx(0.10e-9)
    # an arc without a when holds in every state
    _, _, values = mapping.delay_table(WHEN_CASE, "flop", "cell_rise", pin="Q_N", related="CLK", state={"CLK": 0})
    assert values[0][0] == pytest.approx(0.20e-9)


def test_delay_table_state_without_the_pin_of_a_when():
    with pytest.raises(mapping.MappingError, match="names CLK, whose level is not given"):
        mapping.delay_table(WHEN_CASE, "flop", "cell_rise", pin="Q_N", related="RESET_B", state={"D": 0})


@pytest.mark.parametrize("condition, state, expected", [
    ("CLK", {"CLK": 1}, True),
    ("!CLK", {"CLK": 1}, False),
    ('"CLK&!D"', {"CLK": 1, "D": 0}, True),
    ("CLK & !D", {"CLK": 1, "D": 1}, False),
    ("CLK*D'", {"CLK": 1, "D": 0}, True),
])
def test_when_holds(condition, state, expected):
    assert mapping.holds(condition, state) is expected


@pytest.mark.parametrize("condition", ["CLK|D", "CLK^D", ""])
def test_when_beyond_a_product_is_refused(condition):
    with pytest.raises(mapping.MappingError):
        mapping.holds(condition, {"CLK": 1, "D": 1})

# the inductance window

def test_inductance_window_by_hand():
    # R 10 ohm/mm, L 0.4 nH/mm, C 100 fF/mm: sqrt(LC) = 6.325 ps/mm, sqrt(L/C) = 63.25 ohm
    lower, upper = release2.inductance_window(10e3, 0.4e-6, 100e-12, 50e-12)
    assert lower == pytest.approx(50e-12 / (2 * 6.3246e-12) * 1e-3, rel=1e-4)  # 3.95 mm
    assert upper == pytest.approx(2 / 10 * 63.246 * 1e-3, rel=1e-4)  # 12.6 mm


@pytest.mark.parametrize("values", [(0, 1e-6, 1e-10, 5e-11), (1e4, -1e-6, 1e-10, 5e-11), (1e4, 1e-6, 1e-10, math.nan)])
def test_inductance_window_bad_input(values):
    with pytest.raises(ReportError):
        release2.inductance_window(*values)


# the whole study's benches, built without running them

def test_whole_study_plans_every_group():
    run = study._KitRun("ihp-sg13g2", study.WHOLE_STUDY, None, corners.corner("ihp-sg13g2", "fast"))
    plans = run.training_plans()
    # every deck at the corner's models and supply
    assert all(bench.point.corner == "fast" for plan in plans for bench in plan.benches)
    assert all("mos_ff" in plan.deck.text and "ihp-sg13g2-fast-" in plan.deck.text.splitlines()[0] for plan in plans)
    drivers, cases, resistivities = ("buf_8", "inv_4"), ("narrow", "wide"), (1.0, 13.5)
    # a twin for every driver, case and resistivity at the longest training length of each class
    assert sorted(run.twins) == sorted((driver, case, resistivity, length) for driver in drivers for case in cases
                                       for resistivity in resistivities for length in (1.5, 4.0, 10.0))
    # a peer for every driver and case at every training length, and no peer at an unseen length
    trained = sorted(length for training, _ in study.CLASSES.values() for length in training)
    assert sorted(run.peers) == sorted((driver, case, length) for driver in drivers for case in cases for length in trained)
    # every plan variant and the extractor pi, with a bench for each resistivity where it holds silicon
    per_length = sum(2 if item.substrate else 1 for item in study.PLAN) + 1
    assert len(run.benches) == len(drivers) * len(cases) * len(trained) * per_length
    assert sum(bench.model == "extractor_pi" for bench in run.benches.values()) == 2 * 2 * 9
    # one deck a network at each point (variants of equal networks share it), the peers' two lines
    # included, and none given twice
    assert len({plan.deck.text for plan in plans}) == len(plans)
    benches = {(bench.point, bench.network.name) for plan in plans for bench in plan.benches}
    networks = {(bench.point, bench.network.name) for bench in run.benches.values()}
    assert len(benches) == len(networks) + len(run.references) + len(run.twins) + 2 * len(run.peers)


def test_sample_refuses_unknown_names():
    with pytest.raises(study.StudyError, match="length classes"):
        study.Sample(length_classes=("huge",))
    with pytest.raises(study.StudyError, match="has no driver buf_16"):
        study.Sample(drivers=("buf_16",)).drivers_of("ihp-sg13g2")
    with pytest.raises(study.StudyError, match="at least one"):
        study.Sample(cases=())


# a study reads its results from the run cache, and a garbled or lacking entry fails it

@pytest.mark.parametrize("damage, match", [("garble", "not valid JSON"), ("lack", "lacks")])
def test_study_fails_on_a_damaged_cache_entry(tmp_path, monkeypatch, damage, match):
    import json

    from whirl import spice

    prepared = study.prepare("ihp-sg13g2", "narrow", (1.0,))
    monkeypatch.setenv("WHIRL_RUNS", str(tmp_path))
    bench = prepared.variant_bench(study.variant("elmore_pi"), "buf_8", "narrow", None, 0.5)
    plans = study.own_decks(prepared, [bench])
    first = study._run(plans, 1)[(bench.point, bench.network.name)]
    assert not first.failed
    entry, = [path for path in tmp_path.iterdir() if (path / "results.json").is_file()]
    if damage == "garble":
        (entry / "results.json").write_text('{"measures": ')
    else:
        results = json.loads((entry / "results.json").read_text())
        results["measures"].pop(sorted(results["measures"])[0])
        (entry / "results.json").write_text(json.dumps(results))
    with pytest.raises(spice.SpiceError, match=match):
        study._run(study.own_decks(prepared, [bench]), 1)


def test_peer_beyond_the_ltra_span_is_listed(monkeypatch):
    # ngspice's LTRA line leaves double range past a fixed span; a peer that no split brings within
    # it is not run, and the run lists it by name
    real = study.peer_decks

    def peer_decks(prepared, benches):
        if benches[0].point.length_mm == 1.0:
            raise study.SpanError(f"ltra at {benches[0].point.label()}: in two parts its deck still runs 23.953 ns")
        return real(prepared, benches)

    monkeypatch.setattr(study, "peer_decks", peer_decks)
    run = study._KitRun("ihp-sg13g2", study.Sample(length_classes=("short",)), None, corners.corner("ihp-sg13g2"))
    run.training_plans()
    assert sorted(run.peers) == [("buf_8", "narrow", 0.5), ("buf_8", "narrow", 1.5)]
    assert list(run.peer_gaps) == [("buf_8", "narrow", 1.0)]
    result = sample_result([], kit="ihp-sg13g2")
    result.peer_gaps = dict(run.peer_gaps)
    at_fast = sample_result([], kit="ihp-sg13g2", corner="fast")
    at_fast.peer_gaps = dict(run.peer_gaps)
    listed = release2.verdict({("ihp-sg13g2", "typ"): result, ("ihp-sg13g2", "fast"): at_fast}).pending
    assert "whirl:study_peer_span_ihp-sg13g2_narrow_buf_8_1" in listed
    assert "23.953 ns" in listed["whirl:study_peer_span_ihp-sg13g2_narrow_buf_8_1"]
    assert "whirl:study_peer_span_ihp-sg13g2_fast_narrow_buf_8_1" in listed


# progress on the terminal

def test_progress_prints_each_twentieth_and_the_last():
    import io

    from whirl import spice

    stream = io.StringIO()
    printer = study.ProgressPrinter(stream)
    for done in range(1, 41):
        printer("training lengths", spice.Progress(done, 40, 7, 8, 1, 1, 0))
    lines = stream.getvalue().splitlines()
    assert len(lines) == 21
    assert lines[-1] == ("study, training lengths: 40 of 40 decks run, 0 failed, 7 from the cache; "
                         "8 workers in batch 1 of 1")
    printer("unseen lengths", spice.Progress(0, 0, 12, 0, 0, 0, 0))
    assert stream.getvalue().splitlines()[-1] == "study, unseen lengths: no deck to run, 12 from the cache"


def test_run_each_reports_a_pool_with_nothing_to_run(tmp_path):
    from whirl import spice

    seen = []
    assert spice.run_each([], jobs=1, root=tmp_path, progress=seen.append) == []
    assert seen == [spice.Progress(0, 0, 0, 0, 0, 0, 0)]


def test_committed_copy_names_its_run(tmp_path):
    from whirl import report

    path = report.write_committed("# body\n", tmp_path / "report", "release2.md", "whirl/release2.py", "abc123")
    first, blank, body = path.read_text().split("\n", 2)
    assert first.startswith("Made by `make study` on ") and first.endswith(" at commit abc123; generator `whirl/release2.py`.")
    assert (blank, body) == ("", "# body\n")


def test_a_shared_deck_counts_once():
    point = study.Point("sky130A", "buf_8", "narrow", None, 2.0)
    network = SimpleNamespace(name="line_a")
    first, second = study.Bench(point, "ladder_21_16", network), study.Bench(point, "ladder_21_rule", network)
    other = study.Bench(point, "rc_2", SimpleNamespace(name="line_b"))
    costs = {(point, "line_a"): 3.0, (point, "line_b"): 1.5}
    assert study.deck_shares([first, other, second], costs) == [3.0, 1.5, 0.0]
    assert study.deck_shares([second, first], costs) == [3.0, 0.0]


@pytest.mark.parametrize("slews_ps", [(40.0, 400.0), (400.0, 40.0)])
def test_window_rows_read_the_fastest_driver_output_and_the_best_rc_model(slews_ps):
    # R 10 ohm/mm, L 0.4 nH/mm, C 100 fF/mm: the window's upper bound is 12.6 mm, and with the fastest
    # edge of 40 ps its lower one is 3.16 mm, so 5 mm lies inside and 0.5 mm does not
    target = SimpleNamespace(r_dc=10e3, l_0=0.4e-6, c_0=100e-12)
    prepared = SimpleNamespace(target=lambda resistivity: target, targets={1.0: target})
    runs = []
    for length in (0.5, 1.0, 1.5, 5.0, 7.0, 10.0):
        point = study.Point("sky130A", "buf_8", "narrow", None, length)
        bench = study.Bench(point, "elmore_pi", SimpleNamespace(name=f"line_{length}"))
        runs.append((bench, BenchResult({"driver_slew_rise_30": slews_ps[0] * 1e-12,
                                          "driver_slew_fall_30": slews_ps[1] * 1e-12}), 1.0))
    plan = [item.name for item in study.PLAN]
    short = group("elmore_pi", {"elmore_pi": 0.1}, {name: {0.5: 2.0, 1.0: 2.0, 1.5: 2.0} for name in plan},
                  length_class="short")
    # the best RC-only model passes at 0.5 mm alone
    short.ratios["rc_8"] = {length: (value, "wire_delay_rise_30") for length, value in ((0.5, 0.9), (1.0, 2.0), (1.5, 2.0))}
    long = group("elmore_pi", {"elmore_pi": 0.1}, {name: {5.0: 0.5, 7.0: 0.5, 10.0: 0.5} for name in plan},
                 length_class="long")
    result = study.SampleResult("sky130A", {"narrow": prepared}, [short, long], {}, {}, {}, [], runs)
    row, = release2.window_rows({"sky130A": result})
    assert row == ["sky130A", "narrow", "buf_8", "12.6", "5, 7, 10", "1, 1.5", "1 of 6"]


def test_window_rows_need_the_driver_output_transition():
    target = SimpleNamespace(r_dc=10e3, l_0=0.4e-6, c_0=100e-12)
    prepared = SimpleNamespace(target=lambda resistivity: target, targets={1.0: target})
    short = group("elmore_pi", {"elmore_pi": 0.1}, {name.name: {0.5: 0.1, 1.0: 0.1, 1.5: 0.1} for name in study.PLAN},
                  length_class="short")
    result = study.SampleResult("sky130A", {"narrow": prepared}, [short], {}, {}, {}, [], [])
    with pytest.raises(ReportError, match="no driver-output transition"):
        release2.window_rows({"sky130A": result})


def test_csv_rows_hold_every_figure_and_each_failure():
    point = study.Point("sky130A", "buf_8", "narrow", None, 2.0)
    bench = study.Bench(point, "elmore_pi", SimpleNamespace(name="line_a"))
    model = BenchResult({"wire_delay_rise_30": 12e-12, "driver_slew_rise_30": 50e-12}, {"load_slew_fall_30": "no crossing"})
    references = {("buf_8", "narrow", 1.0, 2.0): BenchResult({"wire_delay_rise_30": 10e-12}),
                  ("buf_8", "narrow", 13.5, 2.0): BenchResult({}, {"wire_delay_rise_30": "not settled"})}
    prepared = SimpleNamespace(targets={1.0: None, 13.5: None})
    result = study.SampleResult("sky130A", {"narrow": prepared}, [], references, {}, {}, [], [(bench, model, 1.5)])
    rows = release2.csv_rows({"sky130A": result})
    read = [(row["resistivity_ohm_cm"], row["figure"], row["model_ps"], row["against_ps"], row["ratio"]) for row in rows]
    # 2 ps apart on 10 ps is one floor of 2 ps; the driver-pin slew, which no reference holds, is left out
    assert read == [("1", "wire_delay_rise_30", "12.0000", "10.0000", "1.0000"),
                    ("1", "load_slew_fall_30", "failed: no crossing", "", "inf"),
                    ("13.5", "load_slew_fall_30", "failed: no crossing", "", "inf"),
                    ("13.5", "wire_delay_rise_30", "", "failed: not settled", "inf")]
    assert {row["bench_cpu_s"] for row in rows} == {"1.50"}
