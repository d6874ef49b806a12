import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from whirl import spice

CASES = Path(__file__).parent / "cases"
RC = dict(label="tiny", resistance="1k", capacitance="1p")


def rc_deck(name="rc", **values):
    text = spice.render(CASES / "rc_ac.sp", **{**RC, **values})
    return spice.Deck(text, measures=("gain_mid", "f_corner"),
                      raw=(("rc_ac.raw", ("frequency", "v(out)", "v(in)")),), name=name)


def entries(root):
    return sorted(path.name for path in root.iterdir() if re.fullmatch(r"[0-9a-f]{64}", path.name))


def refuse(folder):
    raise AssertionError("ngspice was started for a cached deck")


# templates

def test_render_fills_template_and_keeps_title_first():
    text = spice.render(CASES / "rc_ac.sp", **RC)
    assert text.splitlines()[0] == "rc low-pass tiny"
    assert "R1 in out 1k" in text


def test_render_finds_bare_name_in_decks():
    text = spice.render(
        "ft.sp", device="nfet", width_um="5", length_um="0.15", models="* none", vdd="1.8", width="5", length="0.15",
        temperature="25",
    )
    assert text.splitlines()[0] == "WHIRL unity current gain of nfet at W = 5 um, L = 0.15 um"
    assert "xm d g 0 0 nfet w=5 l=0.15" in text


def test_render_missing_parameter_raises():
    with pytest.raises(KeyError, match="capacitance"):
        spice.render(CASES / "rc_ac.sp", label="x", resistance="1k")


# header

def test_stamp_puts_hashes_after_title():
    lines = spice.stamp(rc_deck()).splitlines()
    assert lines[0] == "rc low-pass tiny"
    assert re.fullmatch(r"\* whirl: ngspice [0-9a-f]{64} includes [0-9a-f]{64}", lines[1])
    assert lines[2] == "V1 in 0 DC 0 AC 1"


def test_stamp_refuses_card_as_title():
    with pytest.raises(spice.SpiceError, match="title"):
        spice.stamp(spice.Deck(".include x.spice\n.end\n"))


def test_stamp_changes_with_init_lines():
    plain = spice.stamp(rc_deck())
    assert spice.stamp(spice.Deck(rc_deck().text, init=("set ngbehavior=hsa",))) != plain


def test_init_may_not_set_threads():
    with pytest.raises(ValueError, match="num_threads"):
        spice.stamp(spice.Deck(rc_deck().text, init=("set num_threads=4",)))


# cache

def test_second_run_is_cache_hit(tmp_path, monkeypatch):
    first = spice.run_one(rc_deck(), root=tmp_path)
    [key] = entries(tmp_path)
    results = tmp_path / key / "results.json"
    written = results.stat().st_mtime_ns
    assert sorted(path.name for path in (tmp_path / key).iterdir()) == ["deck.sp", "ngspice.log", "results.json"]

    monkeypatch.setattr(spice, "_simulate", refuse)
    second = spice.run_one(rc_deck(), root=tmp_path)
    assert second == first
    assert results.stat().st_mtime_ns == written
    assert entries(tmp_path) == [key]


def test_entry_key_is_hash_of_stamped_deck(tmp_path):
    spice.run_one(rc_deck(), root=tmp_path)
    [key] = entries(tmp_path)
    stored = (tmp_path / key / "deck.sp").read_text()
    assert stored == spice.stamp(rc_deck())
    assert key == hashlib.sha256(stored.encode()).hexdigest()


def test_runs_root_from_environment_or_working_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("WHIRL_RUNS", str(tmp_path / "elsewhere"))
    spice.run_one(rc_deck())
    assert len(entries(tmp_path / "elsewhere")) == 1

    monkeypatch.delenv("WHIRL_RUNS")
    spice.run_one(rc_deck())
    assert len(entries(tmp_path / "build" / "runs")) == 1


def test_pool_needs_a_worker(tmp_path):
    with pytest.raises(ValueError, match="jobs"):
        spice.run([rc_deck()], jobs=0, root=tmp_path)


def test_garbled_entry_raises(tmp_path):
    spice.run_one(rc_deck(), root=tmp_path)
    [key] = entries(tmp_path)
    (tmp_path / key / "results.json").write_text('{"measures": ')
    with pytest.raises(spice.SpiceError, match="not valid JSON"):
        spice.run_one(rc_deck(), root=tmp_path)


# include tree

def copied_kit(tmp_path):
    kit = tmp_path / "kit"
    shutil.copytree(CASES / "kit", kit)
    text = spice.render(CASES / "kit_op.sp", kit=kit)
    return kit, spice.Deck(text, measures=("vdivider",), name="kit")


def test_nested_include_change_gives_miss(tmp_path):
    kit, deck = copied_kit(tmp_path)
    runs = tmp_path / "runs"
    tree = spice.include_tree(deck)
    assert sorted(tree) == [str(kit / "a.spice"), str(kit / "sub" / "b.spice")]
    before = spice.stamp(deck)
    assert spice.run_one(deck, root=runs)["measures"]["vdivider"] == pytest.approx(0.5, rel=1e-9)

    nested = kit / "sub" / "b.spice"
    nested.write_text(nested.read_text().replace("rload=1k", "rload=3000"))
    assert spice.stamp(deck) != before
    assert spice.run_one(deck, root=runs)["measures"]["vdivider"] == pytest.approx(0.75, rel=1e-9)
    assert len(entries(runs)) == 2


def test_section_not_selected_is_still_read_for_include(tmp_path):
    # ngspice reads every .include of a library file, in any section
    kit, deck = copied_kit(tmp_path)
    nested = kit / "sub" / "b.spice"
    nested.write_text(nested.read_text() + ".lib broken\n.include gone.spice\n.endl broken\n")
    with pytest.raises(spice.SpiceError, match="gone.spice"):
        spice.stamp(deck)


def test_section_not_selected_skips_nested_lib(tmp_path):
    kit, deck = copied_kit(tmp_path)
    nested = kit / "sub" / "b.spice"
    nested.write_text(nested.read_text() + ".lib broken\n.lib gone.lib any\n.endl broken\n")
    assert len(spice.include_tree(deck)) == 2
    nested.write_text(nested.read_text().replace(".param rload=1k", ".param rload=1k\n.lib gone.lib any"))
    with pytest.raises(spice.SpiceError, match="gone.lib"):
        spice.stamp(deck)


def test_missing_include_raises_naming_it(tmp_path):
    deck = spice.Deck(f"missing include\n.include {tmp_path}/nothere.spice\n.end\n", name="lost")
    with pytest.raises(spice.SpiceError, match="nothere.spice") as error:
        spice.run_one(deck, root=tmp_path / "runs")
    assert "lost" in str(error.value)
    assert not (tmp_path / "runs").exists()


def test_include_found_through_sourcepath(tmp_path):
    kit, _ = copied_kit(tmp_path)
    deck = spice.Deck("sourcepath probe\n.include a.spice\n.end\n",
                      init=(f"setcs sourcepath = ( $sourcepath {kit} )",))
    assert str(kit / "sub" / "b.spice") in spice.include_tree(deck)
    with pytest.raises(spice.SpiceError, match="a.spice"):
        spice.stamp(spice.Deck(deck.text))


def test_osdi_file_is_hashed(tmp_path):
    model = tmp_path / "model.osdi"
    model.write_bytes(b"first")
    deck = spice.Deck(rc_deck().text, init=(f"osdi '{model}'",))
    before = spice.stamp(deck)
    model.write_bytes(b"second build")
    assert spice.stamp(deck) != before
    with pytest.raises(spice.SpiceError, match="absent.osdi"):
        spice.stamp(spice.Deck(rc_deck().text, init=(f"osdi {tmp_path}/absent.osdi",)))


def test_sky130_tree_reaches_nested_model_files():
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = spice.Deck(f"sky130 models\n.lib {library} tt\n.end\n")
    tree = spice.include_tree(deck)
    named = set(re.findall(r"^\s*\.include\s+\"?([^\"\s]+)", library.read_text(), re.M | re.I))
    direct = {os.path.abspath(library.parent / name) for name in named} | {str(library)}
    deeper = set(tree) - direct
    assert len(tree) > 10
    assert len(deeper) > 10
    assert any("/libs.ref/sky130_fd_pr/spice/" in path for path in deeper)


# failures

def test_syntax_error_raises_and_leaves_no_entry(tmp_path):
    text = rc_deck().text.replace("C1 out 0 1p", "C1 out 0 1p\nQ1 out in")
    with pytest.raises(spice.SpiceError, match="deck broken") as error:
        spice.run_one(spice.Deck(text, measures=("gain_mid",), name="broken"), root=tmp_path)
    message = str(error.value)
    assert "q1 out in" in message.lower()
    assert len(message.split("log:\n", 1)[1].splitlines()) <= spice.LOG_TAIL
    assert entries(tmp_path) == []
    assert [path.name for path in tmp_path.iterdir()] == ["failed"]
    assert len(list((tmp_path / "failed").glob("*.log"))) == 1


def test_measure_that_cannot_trigger_raises(tmp_path):
    text = rc_deck().text.replace(".control", ".meas ac never when vm(out)=2\n.control")
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run_one(spice.Deck(text, measures=("gain_mid",), name="never"), root=tmp_path)
    assert entries(tmp_path) == []


def test_missing_measure_raises(tmp_path):
    deck = spice.Deck(rc_deck().text, measures=("gain_mid", "absent"), name="short")
    with pytest.raises(spice.SpiceError, match="measure absent was not printed"):
        spice.run_one(deck, root=tmp_path)
    assert entries(tmp_path) == []


def test_missing_raw_vector_raises(tmp_path):
    deck = spice.Deck(rc_deck().text, raw=(("rc_ac.raw", ("v(nowhere)",)),))
    with pytest.raises(spice.SpiceError, match="no vector v\\(nowhere\\)"):
        spice.run_one(deck, root=tmp_path)
    assert entries(tmp_path) == []


def test_missing_raw_file_raises(tmp_path):
    deck = spice.Deck(rc_deck().text, raw=(("other.raw", ("v(out)",)),))
    with pytest.raises(spice.SpiceError, match="other.raw was not written"):
        spice.run_one(deck, root=tmp_path)


def test_pool_failure_keeps_other_entries(tmp_path, monkeypatch):
    good = [rc_deck("low", resistance="1k"), rc_deck("high", resistance="2k")]
    broken = spice.Deck(good[0].text.replace("R1 in out 1k", "R1 in out"), name="broken")
    with pytest.raises(spice.SpiceError, match="1 of 3 decks failed") as error:
        spice.run([good[0], broken, good[1]], jobs=2, root=tmp_path)
    assert "deck broken" in str(error.value)
    assert len(entries(tmp_path)) == 2

    monkeypatch.setattr(spice, "_simulate", refuse)
    low, high = spice.run(good, jobs=2, root=tmp_path)
    assert low["measures"]["f_corner"] > high["measures"]["f_corner"]


# results

def test_pool_returns_results_in_order(tmp_path):
    resistances = ["4k", "1k", "2k", "1k"]
    decks = [rc_deck(f"r{value}", resistance=value) for value in resistances]
    results = spice.run(decks, jobs=3, root=tmp_path)
    corners = [result["measures"]["f_corner"] for result in results]
    for value, corner in zip(resistances, corners):
        expected = 1 / (2 * math.pi * float(value[:-1]) * 1e3 * 1e-12)
        assert corner == pytest.approx(expected, rel=0.01)
    assert corners[1] == corners[3]
    assert len(entries(tmp_path)) == 3


def test_raw_vectors_round_trip_exactly(tmp_path):
    fresh = spice.run_one(rc_deck(), root=tmp_path)
    cached = spice.run_one(rc_deck(), root=tmp_path)
    output = cached["raw"]["rc_ac.raw"]["v(out)"]
    assert output == fresh["raw"]["rc_ac.raw"]["v(out)"]
    assert all(len(point) == 2 for point in output)
    assert any(point[1] != 0.0 for point in output)
    frequency = cached["raw"]["rc_ac.raw"]["frequency"]
    assert all(isinstance(point, float) for point in frequency)
    assert frequency[0] == 1e6 and len(frequency) == 41
    [key] = entries(tmp_path)
    assert not list((tmp_path / key).glob("*.raw"))
    assert json.loads((tmp_path / key / "results.json").read_text()) == cached


def threads_deck():
    text = "\n".join([
        "thread count as ngspice holds it",
        "v1 in 0 1",
        "r1 in 0 1k",
        ".control",
        "op",
        "echo threads $num_threads",
        ".endc",
        ".end",
    ]) + "\n"
    return spice.Deck(text, name="threads")


def test_ngspice_runs_with_one_thread(tmp_path):
    # ngspice 45 ignores OMP_NUM_THREADS and reads num_threads from .spiceinit, so the variable it
    # holds during the run is the fact to check, whatever the speed of the machine
    spice.run_one(threads_deck(), root=tmp_path)
    log = (tmp_path / entries(tmp_path)[0] / "ngspice.log").read_text().splitlines()
    assert [line.strip() for line in log if line.startswith("threads")] == ["threads 1"]


def test_thread_check_sees_a_second_thread(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "spiceinit", lambda deck: "set num_threads=2\n")
    spice.run_one(threads_deck(), root=tmp_path)
    log = (tmp_path / entries(tmp_path)[0] / "ngspice.log").read_text()
    assert "threads 2" in log


def test_gmin_warning_before_source_stepping_is_not_a_failure(tmp_path):
    deck = spice.Deck((CASES / "gmin_recovers.sp").read_text(), measures=("vsolved",), name="recovers")
    solved = spice.run_one(deck, root=tmp_path)["measures"]["vsolved"]
    assert "gmin stepping failed" in (tmp_path / entries(tmp_path)[0] / "ngspice.log").read_text()
    # node equation v/1k + v^3 - 2 v + 2 = 0, within the default reltol of 1e-3
    [root] = [value.real for value in numpy.roots([1, 0, -2 + 1e-3, 2]) if value.imag == 0]
    assert solved == pytest.approx(root, rel=1e-3)


def test_operating_point_without_solution_raises(tmp_path):
    deck = spice.Deck((CASES / "no_solution.sp").read_text(), name="unsolvable")
    with pytest.raises(spice.SpiceError, match="deck unsolvable"):
        spice.run_one(deck, root=tmp_path)
    assert entries(tmp_path) == []


def test_pool_runs_others_when_one_deck_cannot_be_stamped(tmp_path):
    lost = spice.Deck(f"missing include\n.include {tmp_path}/nothere.spice\n.end\n", name="lost")
    with pytest.raises(spice.SpiceError, match="1 of 2 decks failed") as error:
        spice.run([lost, rc_deck()], jobs=2, root=tmp_path)
    assert "deck lost: include file" in str(error.value)
    assert len(entries(tmp_path)) == 1


def test_lib_card_without_name_raises(tmp_path):
    kit, deck = copied_kit(tmp_path)
    (kit / "a.spice").write_text("* garbled\n.lib\n")
    with pytest.raises(spice.SpiceError, match="a.spice: .lib card without a name"):
        spice.stamp(deck)


def test_simulator_digest_follows_code_models(tmp_path, monkeypatch):
    prefix = tmp_path / "prefix"
    (prefix / "bin").mkdir(parents=True)
    (prefix / "lib" / "ngspice").mkdir(parents=True)
    binary = prefix / "bin" / "ngspice"
    binary.write_text("binary")
    model = prefix / "lib" / "ngspice" / "analog.cm"
    model.write_text("first")
    monkeypatch.setattr(spice, "ngspice", lambda: str(binary))
    first = spice.simulator_digest()
    model.write_text("second")
    assert spice.simulator_digest() != first


# optional measures

RAMP = """rc ramp
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.control
tran 1p 3n 0 1p
meas tran good trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
meas tran never trig v(a) val=0.5 td=2.5n rise=1 targ v(b) val=0.5 rise=1
.endc
.end
"""

# v(a) never reaches 2 V
UNREACHABLE = "meas tran other trig v(a) val=2 rise=1 targ v(b) val=0.5 rise=1\n.endc"


def ramp_deck(text=RAMP, **fields):
    return spice.Deck(text, **{"measures": ("good",), "name": "ramp", **fields})


def test_optional_measure_failure_is_returned_and_cached(tmp_path, monkeypatch):
    first = spice.run_one(ramp_deck(optional=("never",)), root=tmp_path)
    assert list(first["failed"]) == ["never"]
    assert "out of interval" in first["failed"]["never"]
    assert list(first["measures"]) == ["good"]
    assert first["measures"]["good"] > 0
    assert len(entries(tmp_path)) == 1

    monkeypatch.setattr(spice, "_simulate", refuse)
    second = spice.run_one(ramp_deck(optional=("never",)), root=tmp_path)
    assert second["failed"] == first["failed"]
    assert second == first


def test_failing_required_measure_fails_deck(tmp_path):
    with pytest.raises(spice.SpiceError, match="deck ramp: ngspice reported: .*never"):
        spice.run_one(ramp_deck(measures=("good", "never")), root=tmp_path)
    assert entries(tmp_path) == []


def test_failing_measure_named_nowhere_fails_deck(tmp_path):
    with pytest.raises(spice.SpiceError, match="deck ramp: ngspice reported: .*never"):
        spice.run_one(ramp_deck(), root=tmp_path)
    assert entries(tmp_path) == []


def test_optional_measure_does_not_cover_other_failure(tmp_path):
    deck = ramp_deck(RAMP.replace(".endc", UNREACHABLE), optional=("never",))
    with pytest.raises(spice.SpiceError, match="ngspice reported: .*other"):
        spice.run_one(deck, root=tmp_path)
    assert entries(tmp_path) == []


# crossings and usage

def test_crossings_of_rc_ramp(tmp_path):
    results = spice.run_one(ramp_deck(optional=("never",)), root=tmp_path)
    tau, rise = 1e-9, 1e-9
    # past the ramp v(t) = 1 - (tau / rise) (exp(rise / tau) - 1) exp(-t / tau)
    target = tau * math.log(2 * (tau / rise) * (math.exp(rise / tau) - 1))
    crossings = results["crossings"]
    assert list(crossings) == ["good"]
    assert crossings["good"]["trig"] == pytest.approx(0.5e-9, abs=2e-12)
    assert crossings["good"]["targ"] == pytest.approx(target, abs=2e-12)
    assert results["measures"]["good"] == pytest.approx(target - 0.5e-9, abs=2e-12)


def test_garbled_crossing_time_raises():
    line = "good                =  7.344721e-10 targ=  1.234472e-09 trig=  5.0000x0e-10"
    with pytest.raises(spice.SpiceError, match="measure good printed garbled crossing times"):
        spice._crossings(ramp_deck(), [line])


def test_peak_memory_is_reported(tmp_path):
    seconds = spice.run_one(rc_deck(), root=tmp_path)["seconds"]
    assert 1 < seconds["peak_mb"] < 2000


# memory-aware pool

def test_pool_size_at_budget_edges():
    assert spice.POOL_MEMORY_MB == 3000
    assert spice.pool_size(1500, 4) == 2
    assert spice.pool_size(1501, 4) == 1
    assert spice.pool_size(3001, 4) == 1
    assert spice.pool_size(1e6, 4) == 1
    assert spice.pool_size(0.1, 4) == 4
    assert spice.pool_size(0, 1) == 1


def test_batches_largest_pool_first_in_any_order():
    sizes = dict(small=200, big=2000, mid=1000, tiny=10)
    work = [(spice.Deck(rc_deck().text, name=name, memory_mb=size), None, None, None) for name, size in sizes.items()]

    expected = [(8, ["small", "tiny"]), (3, ["mid"]), (1, ["big"])]
    for order in (work, work[::-1]):
        batches = spice._batches(order, 8)
        assert [(workers, sorted(item[0].name for item in batch)) for workers, batch in batches] == expected


def test_deck_over_memory_limit_is_not_run(tmp_path, monkeypatch):
    huge = spice.Deck(rc_deck().text, measures=("gain_mid",), name="huge", memory_mb=4001)
    fits = rc_deck("fits", resistance="2k")
    with pytest.raises(spice.SpiceError, match="1 of 2 decks failed") as error:
        spice.run([huge, fits], jobs=2, root=tmp_path)
    assert "deck huge" in str(error.value)
    assert "limit of 4000 MB" in str(error.value)
    assert len(entries(tmp_path)) == 1

    monkeypatch.setattr(spice, "_simulate", refuse)
    assert spice.run_one(fits, root=tmp_path)["measures"]["f_corner"] > 0


def test_deck_at_memory_limit_is_run(tmp_path):
    edge = spice.Deck(rc_deck().text, measures=("gain_mid",), name="edge", memory_mb=4000)
    assert spice.run_one(edge, root=tmp_path)["measures"]["gain_mid"] > 0
    assert len(entries(tmp_path)) == 1


def test_peak_memory_is_that_of_ngspice_not_of_its_parent(tmp_path):
    # a large parent must not show in the run's peak, which the pool sizes itself by
    ballast = numpy.ones(64 * 2**20)
    lines = ["long rc ramp", "v1 a 0 pwl(0 0 1n 1)", "r1 a b 1k", "c1 b 0 1p", ".control",
             "tran 1p 400n 0 1p", "meas tran far find v(b) at=300n", ".endc", ".end"]
    deck = spice.Deck("\n".join(lines) + "\n", measures=("far",), name="long")
    seconds = spice.run_one(deck, root=tmp_path)["seconds"]
    assert ballast.nbytes > 400 * 2**20
    assert 1 < seconds["peak_mb"] < 200, seconds


def test_default_pool_follows_the_cores_this_process_may_use():
    script = ("import os; os.sched_setaffinity(0, {sorted(os.sched_getaffinity(0))[0]}); "
              "from whirl import spice; print(spice.available_cores())")
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "1"


def test_error_on_stderr_names_the_cause():
    stdout = ["p0_d1 = 1e-10", " meas tran p0_s4_q find v(p0_q) at=2.4e-08 failed!"]
    stderr = ["doAnalyses: TRAN:  Timestep too small; time = 1.8725e-08", "Error: measure  p0_s4_q  find(AT) : out of interval"]
    assert spice.first_error(stdout, stderr).startswith("doAnalyses: TRAN:  Timestep too small")
    # with nothing on stderr the first error of stdout stands, and skipped lines are passed over
    assert spice.first_error(stdout, []) == "meas tran p0_s4_q find v(p0_q) at=2.4e-08 failed!"
    assert spice.first_error(stdout, [], skipped={1}) is None
    assert spice.first_error(stdout, ["Warning: gmin stepping failed"]) == "meas tran p0_s4_q find v(p0_q) at=2.4e-08 failed!"


def test_stalled_deck_is_told_from_other_failures():
    assert spice.stalled(spice.SpiceError("deck x: ngspice reported: doAnalyses: TRAN:  Timestep too small; time = 1e-08"))
    assert not spice.stalled(spice.SpiceError("deck x: measure b0_settle_q_1 was not printed"))
    assert not spice.stalled({"measures": {}})


def test_failures_are_raised_together():
    spice.raise_failures([{"measures": {}}])
    with pytest.raises(spice.SpiceError, match="2 of 3 decks failed\ndeck a: one\ndeck c: two"):
        spice.raise_failures([spice.SpiceError("deck a: one"), {"measures": {}}, spice.SpiceError("deck c: two")])


def test_cached_entry_must_hold_every_declared_measure(tmp_path):
    # the key is the deck text alone, so a deck that declares a measure its text never had
    # must not take an entry that lacks it
    spice.run_one(rc_deck(), root=tmp_path)
    [key] = entries(tmp_path)
    deck = rc_deck()
    wider = spice.Deck(deck.text, measures=deck.measures + ("never_measured",), name="wider")
    with pytest.raises(spice.SpiceError, match=f"cache entry {key} lacks never_measured, which the deck declares"):
        spice.run_one(wider, root=tmp_path)
    optional = spice.Deck(deck.text, measures=deck.measures, optional=("never_measured",), name="optional")
    with pytest.raises(spice.SpiceError, match="lacks never_measured"):
        spice.run_one(optional, root=tmp_path)


def test_cached_entry_gives_only_the_declared_measures(tmp_path):
    spice.run_one(rc_deck(), root=tmp_path)
    narrower = spice.Deck(rc_deck().text, measures=("gain_mid",), raw=rc_deck().raw, name="narrower")
    assert set(spice.run_one(narrower, root=tmp_path)["measures"]) == {"gain_mid"}


def test_progress_counts_runs_failures_and_cache_hits(tmp_path):
    good = rc_deck()
    other = rc_deck(resistance="2k")
    bad = spice.Deck(other.text, measures=("never_measured",), name="bad")
    seen = []
    results = spice.run_each([good, bad], jobs=2, root=tmp_path, progress=seen.append)
    assert isinstance(results[1], spice.SpiceError)
    assert [(state.done, state.total, state.failed, state.cached) for state in seen] in (
        [(1, 2, 0, 0), (2, 2, 1, 0)], [(1, 2, 1, 0), (2, 2, 1, 0)])
    seen.clear()
    spice.run_each([good, bad], jobs=2, root=tmp_path, progress=seen.append)
    # the good deck now comes from the cache, and the failed one, which left no entry, runs again
    assert [(state.done, state.total, state.failed, state.cached) for state in seen] == [(1, 1, 1, 1)]
