import math
import re

import numpy as np
import pytest
from scipy import optimize

from whirl import cells, devices, spice, study, testbench

# The hand bench: an ideal ramp through R_SOURCE into a pi of C_NEAR, R_PI and C_FAR. R_PI C_FAR is
# small next to R_SOURCE (C_NEAR + C_FAR), so the near node follows a single pole with that time
# constant and the far node lags it by R_PI C_FAR.
R_SOURCE = 2000.0
C_NEAR = C_FAR = 50e-15
R_PI = 100.0
TAU = R_SOURCE * (C_NEAR + C_FAR)
LAG = R_PI * C_FAR
WINDOW = 2.5e-9

# how close the measured figures must come to the single-pole forms: the second pole of the pi
# moves them by about LAG, and a swapped edge, a wrong threshold or a factor of 2 moves them far more
DELAY_TOLERANCE = 6e-12
SLEW_SHARE = 0.03
LAG_SHARE = 0.25


def single_pole(time, ramp, tau):
    """Step-normalised response of one pole to a ramp of full time `ramp` that starts at 0."""
    time = np.asarray(time, dtype=float)
    during = (time - tau * (1 - np.exp(-time / tau))) / ramp
    after = 1 - (tau / ramp) * np.expm1(ramp / tau) * np.exp(-time / tau)
    return np.where(time < ramp, during, after)


def crossing(level, ramp, tau):
    return optimize.brentq(lambda time: single_pole(time, ramp, tau) - level, 0.0, ramp + 50 * tau, xtol=1e-16)


def hand_figures(header, stimulus, edge):
    """Driver delay and slew of the single pole for one edge, in the header's terms."""
    ramp = stimulus.ramp_s(edge)
    sense_in = stimulus.input_sense(edge)
    out = edge.clock
    # a falling wave is one minus a rising one, so its thresholds count from the top
    def share(fraction, sense):
        return fraction if sense == "rise" else 1 - fraction

    input_at = share(header.input_threshold[sense_in], sense_in) * ramp
    output_at = crossing(share(header.output_threshold[out], out), ramp, TAU)
    low = crossing(share(header.slew_lower[out], out), ramp, TAU)
    high = crossing(share(header.slew_upper[out], out), ramp, TAU)
    return output_at - input_at, abs(high - low) / header.slew_derate


def hand_bench(inverting):
    header = devices.liberty_header("sky130A")
    vdd = header.nom_voltage
    edges = testbench.edges_for(False)
    stimulus = testbench.Stimulus(header, vdd, inverting, (WINDOW,) * len(edges))
    nodes = testbench.Nodes("b0", "x0", "clk0", driver_slew=True)
    source = "einv src 0 vdd a 1" if inverting else "esrc src 0 a 0 1"
    lines = [source, f"rsource src x0 {R_SOURCE!r}", "xpi x0 clk0 0 handpi"]
    subcircuit = (f".subckt handpi in out ref\ncnear in ref {C_NEAR!r}\nrpi in out {R_PI!r}\n"
                  f"cfar out ref {C_FAR!r}\n.ends handpi\n")
    text, per_bench = testbench.render("hand bench", stimulus, lines, [subcircuit], [nodes],
                                       largest_step=testbench.largest_step("sky130A"))
    deck = spice.Deck(text=text, optional=testbench.optional_names(per_bench), name=f"hand-{inverting}")
    result = spice.run_one(deck)
    return header, stimulus, testbench.read(result, per_bench[0], stimulus)


@pytest.mark.parametrize("inverting", [False, True])
def test_template_measures_single_pole_bench(inverting):
    header, stimulus, bench = hand_bench(inverting)
    assert not bench.failures, bench.failures
    for edge in stimulus.edges:
        if not edge.timed:
            continue
        name = f"{edge.clock}_{edge.transition_ps:g}"
        delay, slew = hand_figures(header, stimulus, edge)
        measured = bench.figures
        assert abs(measured[f"driver_delay_{name}"] - delay) < DELAY_TOLERANCE, \
            f"driver delay {name} differs from the closed form: {measured[f'driver_delay_{name}']:.4g} s against {delay:.4g} s"
        assert measured[f"load_slew_{name}"] == pytest.approx(slew, rel=SLEW_SHARE, abs=0), \
            f"load slew {name} differs from the closed form: {measured[f'load_slew_{name}']:.4g} s against {slew:.4g} s"
        assert measured[f"driver_slew_{name}"] == pytest.approx(slew, rel=SLEW_SHARE, abs=0), \
            f"driver slew {name} differs from the closed form: {measured[f'driver_slew_{name}']:.4g} s against {slew:.4g} s"
        assert measured[f"wire_delay_{name}"] == pytest.approx(LAG, rel=LAG_SHARE, abs=0), \
            f"wire delay {name} differs from R C of the far end: {measured[f'wire_delay_{name}']:.4g} s against {LAG:.4g} s"


def test_hand_forms_tell_a_swapped_threshold_and_edge():
    # the closed forms themselves must separate what the faults would do
    header = devices.liberty_header("sky130A")
    stimulus = testbench.Stimulus(header, header.nom_voltage, False, (WINDOW,) * 5)
    edge = stimulus.edges[0]
    delay, slew = hand_figures(header, stimulus, edge)
    ramp = stimulus.ramp_s(edge)
    wide = abs(crossing(0.9, ramp, TAU) - crossing(0.1, ramp, TAU))
    assert slew == pytest.approx(TAU * math.log(4), rel=0.01, abs=0)
    assert abs(wide - slew) > SLEW_SHARE * slew * 10
    assert delay == pytest.approx(TAU * math.log(2) + 0.0, rel=0.2, abs=0)
    assert delay > 10 * DELAY_TOLERANCE


# clock-to-Q against a second simulation

C2Q_LENGTH_MM = 2.0
C2Q_TOLERANCE = 0.5e-12


def second_clock_to_q(kit, setup, network):
    """The same driver, pi and flip-flop with our own edges and measure lines, in a deck written here."""
    roles = cells.roles(kit)
    vdd = setup.vdd
    driver = roles.drivers["buf_8"]
    edge_30 = 30e-12 * setup.header.slew_derate / (setup.header.slew_upper["rise"] - setup.header.slew_lower["rise"])
    edge_150 = 5 * edge_30
    # rise (loads D = 0), fall, D up, rise at 150 ps (Q rises), fall, D down, rise at 30 ps (Q falls)
    period = 3e-9
    points = [(0, 0), (0.1e-9, 0), (0.1e-9 + edge_30, vdd), (period, vdd), (period + edge_30, 0),
              (2 * period, 0), (2 * period + edge_150, vdd), (3 * period, vdd), (3 * period + edge_150, 0),
              (4 * period, 0), (4 * period + edge_30, vdd)]
    data = [(0, 0), (1.5 * period, 0), (1.5 * period + 20e-12, vdd), (3.5 * period, vdd), (3.5 * period + 20e-12, 0)]
    pwl = " ".join(f"{time!r} {value!r}" for time, value in points)
    data_pwl = " ".join(f"{time!r} {value!r}" for time, value in data)
    half = 0.5 * vdd
    load = cells.instance(kit, roles.load, "flop", {"CLK": "clk", "D": "d", "Q": "q"})
    text = "\n".join([
        "second clock-to-Q simulation",
        devices.models_line(kit),
        cells.netlist_line(kit),
        f".temp {setup.temperature:g}",
        network.subcircuit.rstrip("\n"),
        f"vdd vdd 0 {vdd}",
        f"va a 0 pwl({pwl})",
        f"vd d 0 pwl({data_pwl})",
        cells.instance(kit, driver, "drive", {"A": "a", "X": "x"}),
        f"xwire x clk 0 {network.name}",
        load,
        ".control",
        "save v(clk) v(q)",
        "tran 1p 13n 0 1p",
        f"meas tran q_up trig v(clk) val={half} td={2 * period!r} rise=1 targ v(q) val={half} td={2 * period!r} rise=1",
        f"meas tran q_down trig v(clk) val={half} td={4 * period!r} rise=1 targ v(q) val={half} td={4 * period!r} fall=1",
        ".endc",
        ".end",
    ]) + "\n"
    deck = spice.Deck(text=text, measures=("q_up", "q_down"), init=devices.init_lines(kit), name="second-c2q")
    return spice.run_one(deck)["measures"]


def test_clock_to_q_against_second_simulation():
    kit = "sky130A"
    sky = study.prepare(kit, "narrow", (1.0,))
    bench = sky.variant_bench(study.variant("elmore_pi"), "buf_8", "narrow", None, C2Q_LENGTH_MM)
    plan = study.own_decks(sky, [bench])[0]
    [outcome] = study.run_decks([plan], jobs=1)
    assert not outcome.result.failures, outcome.result.failures
    ours = outcome.result.figures
    second = second_clock_to_q(kit, sky.setup, bench.network)
    # the second deck's Q-rising edge is a 150 ps edge and its Q-falling edge a 30 ps one, as in ours
    assert abs(ours["clock_to_q_rise_150"] - second["q_up"]) < C2Q_TOLERANCE, (ours, second)
    assert abs(ours["clock_to_q_fall_30"] - second["q_down"]) < C2Q_TOLERANCE, (ours, second)
    # rising and falling Q differ by far more than the tolerance, so a swapped direction shows
    assert abs(second["q_up"] - second["q_down"]) > 10 * C2Q_TOLERANCE


# failures in a deck

def two_bench_deck(stuck_second: bool, extra: str = ""):
    header = devices.liberty_header("sky130A")
    edges = testbench.edges_for(False)
    stimulus = testbench.Stimulus(header, header.nom_voltage, False, (WINDOW,) * len(edges))
    nodes = [testbench.Nodes("b0", "x0", "clk0"), testbench.Nodes("b1", "x1", "clk1")]
    # the second bench's source is tied low when stuck, so its output never switches
    second = "rsource1 0 x1" if stuck_second else "rsource1 src x1"
    lines = ["esrc src 0 a 0 1", f"rsource0 src x0 {R_SOURCE!r}", "xpi0 x0 clk0 0 handpi",
             f"{second} {R_SOURCE!r}", "xpi1 x1 clk1 0 handpi"]
    subcircuit = (f".subckt handpi in out ref\ncnear in ref {C_NEAR!r}\nrpi in out {R_PI!r}\n"
                  f"cfar out ref {C_FAR!r}\n.ends handpi\n")
    text, per_bench = testbench.render("two benches", stimulus, lines, [subcircuit], nodes,
                                       largest_step=testbench.REFERENCE_STEP_S)
    text = text.replace(".endc", f"{extra}\n.endc") if extra else text
    deck = spice.Deck(text=text, optional=testbench.optional_names(per_bench), name=f"two-{stuck_second}")
    return deck, per_bench, stimulus


def test_untriggered_measure_fails_only_its_own_bench():
    deck, per_bench, stimulus = two_bench_deck(stuck_second=True)
    result = spice.run_one(deck)
    first, second = (testbench.read(result, items, stimulus) for items in per_bench)
    assert not first.failures and len(first.figures) == len(testbench.figure_names(stimulus.edges, flop=False))
    assert second.failed and not second.figures
    assert any("did not trigger" in reason for reason in second.failures.values()), second.failures


def test_unparsed_measure_line_fails_the_deck():
    deck, _, _ = two_bench_deck(stuck_second=False, extra="echo b0_wire_delay_rise_30 = nonsense")
    with pytest.raises(spice.SpiceError, match="printed 'nonsense', not a number"):
        spice.run_one(deck)
