import math
from pathlib import Path

import pytest

from whirl import testbench
from whirl.kits import LibertyHeader
from whirl.testbench import Edge, MeasureError, Nodes, Stimulus

# unequal rise and fall fractions, so that a swapped edge or threshold shows
HEADER = LibertyHeader(
    path=Path("unequal.lib"),
    input_threshold={"rise": 0.45, "fall": 0.55},
    output_threshold={"rise": 0.48, "fall": 0.52},
    slew_lower={"rise": 0.2, "fall": 0.3},
    slew_upper={"rise": 0.8, "fall": 0.7},
    slew_derate=0.5,
    time_unit_s=1e-9,
    capacitance_unit_f=1e-12,
    voltage_unit_v=1.0,
    nom_voltage=2.0,
    nom_temperature=25.0,
    sources={},
)
VDD = 2.0

# windows in ps: starts 100, 1100, 1900, 3100 (and 4000 for the clocked sequence)
CLOCKED_WINDOWS_PS = (1000, 800, 1200, 900, 500)
CLEAR_WINDOWS_PS = (1000, 800, 1200, 600)

NODES = Nodes("b0", "x0", "clk0", "q0")


def clocked(inverting=False):
    return Stimulus(HEADER, VDD, inverting, tuple(window * 1e-12 for window in CLOCKED_WINDOWS_PS))


def with_clear(inverting=False):
    return Stimulus(HEADER, VDD, inverting, tuple(window * 1e-12 for window in CLEAR_WINDOWS_PS), clear=True)


def ps(seconds):
    return round(seconds * 1e12, 6)


def parsed(pwl):
    # (time in ps, volts) pairs of a PWL text
    words = [float(word) for word in pwl.split()]
    return [(ps(time), value) for time, value in zip(words[::2], words[1::2])]


# edge sequences

def test_edges_for():
    assert testbench.edges_for(True) is testbench.EDGES_WITH_CLEAR
    assert testbench.edges_for(False) is testbench.EDGES_CLOCKED
    assert [edge.clock for edge in testbench.EDGES_WITH_CLEAR] == ["rise", "fall", "rise", "fall"]
    assert [edge.clock for edge in testbench.EDGES_CLOCKED] == ["rise", "fall", "rise", "fall", "rise"]


def test_clear_sequence():
    edges = testbench.edges_for(True)
    assert testbench.data_start(edges) == 1
    assert testbench.q_after(edges) == (1, 1, 0, 0)
    assert testbench.data_changes(edges) == [(1, 0)]


def test_clocked_sequence():
    edges = testbench.edges_for(False)
    assert testbench.data_start(edges) == 0
    assert testbench.q_after(edges) == (0, 0, 1, 1, 0)
    assert testbench.data_changes(edges) == [(1, 1), (3, 0)]


def test_q_move_after_rising_edge():
    edges = (Edge(30, "rise"), Edge(30, "rise", clock_to_q="rise"))
    with pytest.raises(ValueError, match="edge 1 moves Q"):
        testbench.data_changes(edges)


def test_figure_names_with_clear():
    assert testbench.figure_names(testbench.EDGES_WITH_CLEAR) == (
        "driver_delay_rise_30", "wire_delay_rise_30", "load_slew_rise_30",
        "driver_delay_fall_30", "wire_delay_fall_30", "load_slew_fall_30",
        "driver_delay_rise_150", "wire_delay_rise_150", "load_slew_rise_150",
        "driver_delay_fall_150", "wire_delay_fall_150", "load_slew_fall_150",
        "clock_to_q_rise_30", "clock_to_q_fall_150",
    )


def test_figure_names_clocked():
    names = testbench.figure_names(testbench.EDGES_CLOCKED)
    assert names == (
        "driver_delay_rise_30", "wire_delay_rise_30", "load_slew_rise_30",
        "driver_delay_fall_30", "wire_delay_fall_30", "load_slew_fall_30",
        "driver_delay_rise_150", "wire_delay_rise_150", "load_slew_rise_150",
        "driver_delay_fall_150", "wire_delay_fall_150", "load_slew_fall_150",
        "clock_to_q_rise_150", "clock_to_q_fall_30",
    )
    # without a flip-flop
    assert testbench.figure_names(testbench.EDGES_CLOCKED, flop=False) == names[:12]


# stimulus

@pytest.mark.parametrize("inverting, transition, clock, expected_ps", [
    # input rises: 30 ps x 0.5 / (0.8 - 0.2)
    (False, 30, "rise", 25.0),
    # input falls: 30 ps x 0.5 / (0.7 - 0.3)
    (True, 30, "rise", 37.5),
    (False, 150, "fall", 187.5),
    (True, 150, "fall", 125.0),
])
def test_ramp(inverting, transition, clock, expected_ps):
    stimulus = clocked(inverting)
    assert stimulus.ramp_s(Edge(transition, clock)) * 1e12 == pytest.approx(expected_ps, rel=1e-12, abs=0)


def test_window_times():
    stimulus = clocked()
    assert [ps(stimulus.start(index)) for index in range(5)] == [100, 1100, 1900, 3100, 4000]
    assert [ps(stimulus.end(index)) for index in range(5)] == [1100, 1900, 3100, 4000, 4500]
    assert ps(stimulus.stop) == 4500
    # the first edge of a flip-flop with a clear waits out its recovery time
    assert ps(with_clear().stop) == 4200


def test_input_non_inverting():
    assert parsed(clocked().input_pwl()) == [
        (0, 0.0),
        (100, 0.0), (125, VDD),
        (1100, VDD), (1137.5, 0.0),
        (1900, 0.0), (2025, VDD),
        (3100, VDD), (3287.5, 0.0),
        (4000, 0.0), (4025, VDD),
    ]


def test_input_inverting():
    assert parsed(clocked(inverting=True).input_pwl()) == [
        (0, VDD),
        (100, VDD), (137.5, 0.0),
        (1100, 0.0), (1125, VDD),
        (1900, VDD), (2087.5, 0.0),
        (3100, 0.0), (3225, VDD),
        (4000, VDD), (4037.5, 0.0),
    ]


def test_input_with_clear():
    assert parsed(with_clear(inverting=True).input_pwl()) == [
        (0, VDD),
        (600, VDD), (637.5, 0.0),
        (1600, 0.0), (1625, VDD),
        (2400, VDD), (2587.5, 0.0),
        (3600, 0.0), (3725, VDD),
    ]


def test_data_clocked():
    # half way through windows 1 and 3, with a 20 ps ramp
    assert parsed(clocked().data_pwl()) == [(0, 0.0), (1500, 0.0), (1520, VDD), (3550, VDD), (3570, 0.0)]


def test_data_with_clear():
    assert parsed(with_clear().data_pwl()) == [(0, VDD), (2000, VDD), (2020, 0.0)]


@pytest.mark.parametrize("windows, match", [
    ((1e-9,) * 4, "5 edges need as many windows, got 4"),
    ((1e-9,) * 6, "5 edges need as many windows, got 6"),
    ((1e-9, 1e-9, 0.0, 1e-9, 1e-9), "windows must be positive"),
    ((1e-9, 1e-9, 1e-9, -1e-9, 1e-9), "windows must be positive"),
])
def test_bad_windows(windows, match):
    with pytest.raises(ValueError, match=match):
        Stimulus(HEADER, VDD, False, windows)


def test_bad_windows_with_clear():
    with pytest.raises(ValueError, match="4 edges need as many windows, got 5"):
        Stimulus(HEADER, VDD, False, (1e-9,) * 5, clear=True)


# measure lines

def lines_of(items):
    return {item.name: item.line for item in items}


def test_measure_names():
    items = testbench.measures(NODES, clocked())
    assert [item.name for item in items] == [
        "b0_driver_delay_rise_30", "b0_wire_delay_rise_30", "b0_load_slew_rise_30",
        "b0_settle_output_0", "b0_settle_clock_0", "b0_settle_q_0",
        "b0_driver_delay_fall_30", "b0_wire_delay_fall_30", "b0_load_slew_fall_30",
        "b0_settle_output_1", "b0_settle_clock_1", "b0_settle_q_1",
        "b0_driver_delay_rise_150", "b0_wire_delay_rise_150", "b0_load_slew_rise_150", "b0_clock_to_q_rise_150",
        "b0_settle_output_2", "b0_settle_clock_2", "b0_settle_q_2",
        "b0_driver_delay_fall_150", "b0_wire_delay_fall_150", "b0_load_slew_fall_150",
        "b0_settle_output_3", "b0_settle_clock_3", "b0_settle_q_3",
        "b0_clock_to_q_fall_30",
    ]
    figures = {item.figure for item in items} - {"settle"}
    assert figures == set(testbench.figure_names(testbench.EDGES_CLOCKED))


def test_measures_non_inverting():
    lines = lines_of(testbench.measures(NODES, clocked()))
    # input rises at 0.45 x 2 V, output rises at 0.48 x 2 V
    assert lines["b0_driver_delay_rise_30"] == "trig v(a) val=0.9 td=1e-10 rise=1 targ v(x0) val=0.96 td=1e-10 rise=1"
    assert lines["b0_driver_delay_fall_30"] == "trig v(a) val=1.1 td=1.1e-09 fall=1 targ v(x0) val=1.04 td=1.1e-09 fall=1"
    assert lines["b0_wire_delay_rise_30"] == "trig v(x0) val=0.96 td=1e-10 rise=1 targ v(clk0) val=0.9 td=1e-10 rise=1"
    assert lines["b0_wire_delay_fall_150"] == \
        "trig v(x0) val=1.04 td=3.1e-09 fall=1 targ v(clk0) val=1.1 td=3.1e-09 fall=1"
    # lower then upper on a rising edge, upper then lower on a falling one
    assert lines["b0_load_slew_rise_150"] == \
        "trig v(clk0) val=0.4 td=1.9e-09 rise=1 targ v(clk0) val=1.6 td=1.9e-09 rise=1"
    assert lines["b0_load_slew_fall_30"] == "trig v(clk0) val=1.4 td=1.1e-09 fall=1 targ v(clk0) val=0.6 td=1.1e-09 fall=1"
    assert lines["b0_clock_to_q_rise_150"] == \
        "trig v(clk0) val=0.9 td=1.9e-09 rise=1 targ v(q0) val=0.96 td=1.9e-09 rise=1"
    assert lines["b0_clock_to_q_fall_30"] == "trig v(clk0) val=0.9 td=4e-09 rise=1 targ v(q0) val=1.04 td=4e-09 fall=1"


def test_driver_slew_only_where_asked():
    plain = lines_of(testbench.measures(NODES, clocked()))
    assert not any("driver_slew" in name for name in plain)
    nodes = Nodes("b0", "x0", "clk0", "q0", driver_slew=True)
    items = testbench.measures(nodes, clocked())
    lines = lines_of(items)
    # at the driver output, lower then upper on a rising edge, upper then lower on a falling one
    assert lines["b0_driver_slew_rise_30"] == "trig v(x0) val=0.4 td=1e-10 rise=1 targ v(x0) val=1.6 td=1e-10 rise=1"
    assert lines["b0_driver_slew_fall_150"] == \
        "trig v(x0) val=1.4 td=3.1e-09 fall=1 targ v(x0) val=0.6 td=3.1e-09 fall=1"
    figures = {item.figure for item in items} - {"settle"}
    assert figures == set(testbench.figure_names(testbench.EDGES_CLOCKED, driver_slew=True))
    assert testbench.judged(figures) == set(testbench.figure_names(testbench.EDGES_CLOCKED))


def test_measures_inverting():
    lines = lines_of(testbench.measures(NODES, clocked(inverting=True)))
    # the input moves against the output, with its own edge's threshold
    assert lines["b0_driver_delay_rise_30"] == "trig v(a) val=1.1 td=1e-10 fall=1 targ v(x0) val=0.96 td=1e-10 rise=1"
    assert lines["b0_driver_delay_fall_150"] == \
        "trig v(a) val=0.9 td=3.1e-09 rise=1 targ v(x0) val=1.04 td=3.1e-09 fall=1"
    assert lines["b0_wire_delay_fall_30"] == "trig v(x0) val=1.04 td=1.1e-09 fall=1 targ v(clk0) val=1.1 td=1.1e-09 fall=1"
    assert lines["b0_load_slew_rise_30"] == "trig v(clk0) val=0.4 td=1e-10 rise=1 targ v(clk0) val=1.6 td=1e-10 rise=1"
    assert lines["b0_load_slew_fall_150"] == \
        "trig v(clk0) val=1.4 td=3.1e-09 fall=1 targ v(clk0) val=0.6 td=3.1e-09 fall=1"
    assert lines["b0_clock_to_q_fall_30"] == "trig v(clk0) val=0.9 td=4e-09 rise=1 targ v(q0) val=1.04 td=4e-09 fall=1"


def test_measures_with_clear():
    lines = lines_of(testbench.measures(NODES, with_clear(inverting=True)))
    assert lines["b0_clock_to_q_rise_30"] == "trig v(clk0) val=0.9 td=6e-10 rise=1 targ v(q0) val=0.96 td=6e-10 rise=1"
    assert lines["b0_clock_to_q_fall_150"] == \
        "trig v(clk0) val=0.9 td=2.4e-09 rise=1 targ v(q0) val=1.04 td=2.4e-09 fall=1"
    assert lines["b0_driver_delay_fall_150"] == \
        "trig v(a) val=0.9 td=3.6e-09 rise=1 targ v(x0) val=1.04 td=3.6e-09 fall=1"


@pytest.mark.parametrize("inverting", [False, True])
def test_settle_checks(inverting):
    items = testbench.measures(NODES, clocked(inverting))
    settles = [(item.name, item.line, item.window, item.expected) for item in items if item.figure == "settle"]
    # 2 ps before each window ends; output and clock follow the edge, q after it is 0, 0, 1, 1
    assert settles == [
        ("b0_settle_output_0", "find v(x0) at=1.098e-09", 0, VDD),
        ("b0_settle_clock_0", "find v(clk0) at=1.098e-09", 0, VDD),
        ("b0_settle_q_0", "find v(q0) at=1.098e-09", 0, 0.0),
        ("b0_settle_output_1", "find v(x0) at=1.898e-09", 1, 0.0),
        ("b0_settle_clock_1", "find v(clk0) at=1.898e-09", 1, 0.0),
        ("b0_settle_q_1", "find v(q0) at=1.898e-09", 1, 0.0),
        ("b0_settle_output_2", "find v(x0) at=3.098e-09", 2, VDD),
        ("b0_settle_clock_2", "find v(clk0) at=3.098e-09", 2, VDD),
        ("b0_settle_q_2", "find v(q0) at=3.098e-09", 2, VDD),
        ("b0_settle_output_3", "find v(x0) at=3.998e-09", 3, 0.0),
        ("b0_settle_clock_3", "find v(clk0) at=3.998e-09", 3, 0.0),
        ("b0_settle_q_3", "find v(q0) at=3.998e-09", 3, VDD),
    ]


def test_settle_with_clear():
    items = testbench.measures(NODES, with_clear())
    q = [(item.window, item.expected) for item in items if item.name.startswith("b0_settle_q")]
    assert q == [(0, VDD), (1, VDD), (2, 0.0)]
    assert not [item for item in items if item.figure == "settle" and item.window == 3]


def test_measures_without_flop():
    items = testbench.measures(Nodes("b1", "x1", "clk1"), clocked())
    assert not [item for item in items if "clock_to_q" in item.name or "settle_q" in item.name]
    assert {item.figure for item in items} - {"settle"} == set(testbench.figure_names(testbench.EDGES_CLOCKED, flop=False))


def test_measure_lines():
    items = testbench.measures(NODES, clocked())[:1]
    assert testbench.measure_lines(items) == (
        "meas tran b0_driver_delay_rise_30 trig v(a) val=0.9 td=1e-10 rise=1 targ v(x0) val=0.96 td=1e-10 rise=1")


# reading results

def good_result(items, stimulus):
    # every figure 40 ps with crossings 10 ps and 50 ps into its window, every node settled
    result = {"measures": {}, "crossings": {}, "failed": {}}
    for item in items:
        if item.figure == "settle":
            result["measures"][item.name] = item.expected
            continue
        start = stimulus.start(item.window)
        result["measures"][item.name] = 40e-12
        result["crossings"][item.name] = {"trig": start + 10e-12, "targ": start + 50e-12}
    return result


@pytest.fixture
def bench():
    stimulus = clocked()
    items = testbench.measures(NODES, stimulus)
    return stimulus, items, good_result(items, stimulus)


def test_read_good(bench):
    stimulus, items, result = bench
    result["measures"]["b0_driver_delay_fall_30"] = 123.5e-12
    read = testbench.read(result, items, stimulus)
    assert not read.failed
    assert set(read.figures) == set(testbench.figure_names(testbench.EDGES_CLOCKED))
    assert read.figures["driver_delay_fall_30"] == 123.5e-12
    assert read.figures["clock_to_q_fall_30"] == 40e-12
    # 40 ps between thresholds over a derate of 0.5
    assert read.figures["load_slew_rise_30"] * 1e12 == pytest.approx(80.0, rel=1e-12, abs=0)
    assert read.figures["load_slew_fall_150"] * 1e12 == pytest.approx(80.0, rel=1e-12, abs=0)


def test_read_failed_measure(bench):
    stimulus, items, result = bench
    del result["measures"]["b0_wire_delay_fall_30"]
    result["failed"]["b0_wire_delay_fall_30"] = "out of interval"
    read = testbench.read(result, items, stimulus)
    assert read.failed
    assert read.failures == {"wire_delay_fall_30": "b0_wire_delay_fall_30 did not trigger: out of interval"}
    assert "wire_delay_fall_30" not in read.figures
    assert "driver_delay_fall_30" in read.figures


def test_read_failed_settle(bench):
    stimulus, items, result = bench
    del result["measures"]["b0_settle_q_2"]
    result["failed"]["b0_settle_q_2"] = "no value"
    read = testbench.read(result, items, stimulus)
    assert read.failures == {"b0_settle_q_2": "b0_settle_q_2 did not trigger: no value"}


@pytest.mark.parametrize("key, time_ps", [("targ", 1900.001), ("trig", 1099.999)])
def test_read_crossing_outside(bench, key, time_ps):
    stimulus, items, result = bench
    result["crossings"]["b0_load_slew_fall_30"][key] = time_ps * 1e-12
    read = testbench.read(result, items, stimulus)
    assert "load_slew_fall_30" not in read.figures
    message = read.failures["load_slew_fall_30"]
    assert message.startswith(f"b0_load_slew_fall_30: {key} at ")
    assert message.endswith("outside its window 1.1000 to 1.9000 ns")
    assert list(read.failures) == ["load_slew_fall_30"]


@pytest.mark.parametrize("share, settled", [(1.0001, False), (0.9999, True)])
@pytest.mark.parametrize("name, sign", [("b0_settle_q_2", -1), ("b0_settle_clock_1", 1)])
def test_read_settle(bench, name, sign, share, settled):
    stimulus, items, result = bench
    result["measures"][name] += sign * share * testbench.SETTLE_SHARE * VDD
    read = testbench.read(result, items, stimulus)
    if settled:
        assert not read.failed
    else:
        assert list(read.failures) == [name]
        window = name[-1]
        assert read.failures[name].startswith(f"not settled at the end of window {window}: ")


def test_read_missing(bench):
    stimulus, items, result = bench
    del result["measures"]["b0_clock_to_q_rise_150"]
    with pytest.raises(MeasureError, match="b0_clock_to_q_rise_150 is neither printed nor reported as failed"):
        testbench.read(result, items, stimulus)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("name", ["b0_driver_delay_rise_150", "b0_settle_output_0"])
def test_read_not_finite(bench, name, value):
    stimulus, items, result = bench
    result["measures"][name] = value
    with pytest.raises(MeasureError, match=f"measure {name} read"):
        testbench.read(result, items, stimulus)


@pytest.mark.parametrize("times", [None, {}, {"trig": 1.2e-9}, {"targ": 1.2e-9}])
def test_read_no_crossings(bench, times):
    stimulus, items, result = bench
    if times is None:
        del result["crossings"]["b0_wire_delay_fall_30"]
    else:
        result["crossings"]["b0_wire_delay_fall_30"] = times
    with pytest.raises(MeasureError, match="b0_wire_delay_fall_30 printed no crossing times"):
        testbench.read(result, items, stimulus)


# a sequence split in two parts

def test_parts_of_the_clocked_sequence():
    first, second = testbench.parts(testbench.EDGES_CLOCKED, 3)
    assert first == testbench.EDGES_CLOCKED[:3]
    assert second[1:] == testbench.EDGES_CLOCKED[3:]
    # Q is high after the rising 150 ps edge, so the second part clocks a 1 in first
    assert second[0] == Edge(30, "rise", timed=False, loads=1)
    assert testbench.q_after(second) == (1, 1, 0)
    assert testbench.data_start(second) == 1
    assert testbench.data_changes(second) == [(1, 0)]
    names = testbench.figure_names(first) + testbench.figure_names(second)
    assert len(names) == len(set(names))
    assert set(names) == set(testbench.figure_names(testbench.EDGES_CLOCKED))


def test_parts_of_the_sequence_with_clear():
    first, second = testbench.parts(testbench.EDGES_WITH_CLEAR, 1)
    assert second[0].loads == 1 and testbench.q_after(second) == (1, 1, 0, 0)
    first, second = testbench.parts(testbench.EDGES_WITH_CLEAR, 3)
    assert second[0].loads == 0 and testbench.q_after(second) == (0, 0)
    assert set(testbench.figure_names(first)).isdisjoint(testbench.figure_names(second))


@pytest.mark.parametrize("first", [0, 2, 4, 5])
def test_parts_only_before_a_falling_edge(first):
    with pytest.raises(ValueError, match="before a falling edge"):
        testbench.parts(testbench.EDGES_CLOCKED, first)


@pytest.mark.parametrize("edges", [
    (Edge(30, "rise"), Edge(30, "fall"), Edge(30, "rise", timed=False, loads=1)),
    (Edge(30, "rise", loads=1), Edge(30, "fall")),
    (Edge(30, "fall", timed=False, loads=1), Edge(30, "rise")),
])
def test_only_a_first_unmeasured_rising_edge_loads(edges):
    with pytest.raises(ValueError, match="loads Q"):
        testbench.q_after(edges)


def test_measures_of_a_second_part():
    _, second = testbench.parts(testbench.EDGES_CLOCKED, 3)
    stimulus = Stimulus(HEADER, VDD, False, (1e-9, 0.8e-9, 1e-9), custom=second)
    items = testbench.measures(NODES, stimulus)
    names = {item.figure for item in items} - {"settle"}
    assert names == {"driver_delay_fall_150", "wire_delay_fall_150", "load_slew_fall_150", "clock_to_q_fall_30"}
    levels = {item.name: item.expected for item in items if item.figure == "settle"}
    assert levels["b0_settle_q_0"] == VDD and levels["b0_settle_q_1"] == VDD
    assert parsed(stimulus.data_pwl())[0] == (0.0, VDD)


def test_merged_parts():
    first = testbench.BenchResult({"driver_delay_rise_30": 1e-10}, {"b0_settle_q_0": "not settled"})
    second = testbench.BenchResult({"driver_delay_fall_150": 2e-10}, {"b0_settle_q_0": "not settled either"})
    both = testbench.merged([first, second])
    assert both.figures == {"driver_delay_rise_30": 1e-10, "driver_delay_fall_150": 2e-10}
    assert both.failures == {"part 1: b0_settle_q_0": "not settled", "part 2: b0_settle_q_0": "not settled either"}


def test_merged_parts_may_not_repeat_a_figure():
    again = testbench.BenchResult({"driver_delay_rise_30": 1e-10})
    with pytest.raises(MeasureError, match="part 2 measures driver_delay_rise_30 again"):
        testbench.merged([again, again])


# settle run

def settle_items():
    return testbench.settle_measures(NODES, with_clear())


def test_settle_measures():
    items = settle_items()
    lines = {item.name: item.line for item in items}
    # window 2 (rise 150 ps, Q falls) runs from 1.9 to 3.1 ns after the clear's 0.5 ns lead
    assert lines["b0_last_clock_2_low"] == "when v(clk0)=1.998 cross=last from=2.4e-09 to=3.6e-09"
    assert lines["b0_last_clock_2_high"] == "when v(clk0)=2.002 cross=last from=2.4e-09 to=3.6e-09"
    assert lines["b0_last_q_2_low"] == "when v(q0)=-0.002 cross=last from=2.4e-09 to=3.6e-09"
    assert lines["b0_level_q_3"] == "find v(q0) at=4.198e-09"
    # three nodes, four windows, a level and two band edges each
    assert len(items) == 3 * 4 * 3


def settle_result(**changes):
    items = settle_items()
    stimulus = with_clear()
    measures, failed = {}, {}
    for item in items:
        if item.figure == "settle":
            measures[item.name] = item.expected
        elif item.name.endswith("_low"):
            measures[item.name] = stimulus.start(item.window) + 100e-12
        else:
            failed[item.name] = "out of interval"
    for name, value in changes.items():
        failed.pop(name, None)
        if value is None:
            measures.pop(name, None)
            failed[name] = "out of interval"
        else:
            measures[name] = value
    return {"measures": measures, "failed": failed}, items, stimulus


def test_settle_times_take_the_later_band_edge():
    start = with_clear().start(2)
    result, items, stimulus = settle_result(b0_last_clock_2_high=start + 300e-12)
    times = testbench.settle_times(result, items, stimulus)
    assert times[(2, "clock")] == pytest.approx(300e-12)
    assert times[(2, "output")] == pytest.approx(100e-12)
    result, items, stimulus = settle_result(b0_last_clock_2_high=start + 50e-12)
    assert testbench.settle_times(result, items, stimulus)[(2, "clock")] == pytest.approx(100e-12)


def test_settle_time_is_zero_where_no_band_edge_is_crossed():
    result, items, stimulus = settle_result(b0_last_q_1_low=None)
    assert testbench.settle_times(result, items, stimulus)[(1, "q")] == 0.0


def test_settle_run_fails_on_an_unsettled_node():
    result, items, stimulus = settle_result(b0_level_clock_1=0.0021)
    with pytest.raises(MeasureError, match="b0_level_clock_1: not settled at the end of window 1"):
        testbench.settle_times(result, items, stimulus)


@pytest.mark.parametrize("changes, message", [
    ({"b0_level_q_0": None}, "gave no level"),
    ({"b0_last_output_0_low": 5e-9}, "outside its window"),
])
def test_settle_run_fails_on_a_missing_or_misplaced_measure(changes, message):
    result, items, stimulus = settle_result(**changes)
    with pytest.raises(MeasureError, match=message):
        testbench.settle_times(result, items, stimulus)


def test_settle_run_fails_on_a_measure_neither_printed_nor_failed():
    result, items, stimulus = settle_result()
    del result["measures"]["b0_last_output_0_low"]
    with pytest.raises(MeasureError, match="neither printed nor reported"):
        testbench.settle_times(result, items, stimulus)


def test_input_with_times_that_go_back_fails():
    # windows too short for their own ramps put an edge's end after the next edge's start
    stimulus = Stimulus(HEADER, VDD, False, (1e-12, 1e-9, 1e-9, 1e-9, 1e-9))
    with pytest.raises(MeasureError, match="vin: PWL times must rise"):
        stimulus.input_pwl()
