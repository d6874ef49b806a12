"""OpenSTA over the whole study: every model a SPEF can carry, at every length, under each delay calculator."""

from __future__ import annotations

import math
import os
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import dcalc, johnson_path, mapping, spef, study, testbench

# the pis, the extractor's pi and the RC ladders; nothing else of the plan is RC only
MODELS = ("elmore_pi", "moment_matched_pi", "extractor_pi", "rc_2", "rc_4", "rc_8", "rc_16", "rc_rule")
MODEL_ORDER = {name: index for index, name in enumerate(MODELS)}
OUT = mapping.ROOT / "build" / "sta_study"


class StaStudyError(study.StudyError):
    pass


@dataclass(frozen=True)
class Site:
    """Where a model is timed; a model without silicon is the same at every resistivity."""

    kit: str
    case: str
    driver: str
    length_mm: float

    def label(self) -> str:
        return f"{self.kit} {self.driver} {self.case} {self.length_mm:g} mm"


@dataclass
class Timing:
    """OpenSTA's report_checks of one model at one site under one calculator, by transition (ps) and edge."""

    site: Site
    model: str
    calculator: str
    paths: dict[tuple[float, str], dcalc.Arrival] = field(default_factory=dict)
    failure: str = ""


@dataclass(frozen=True)
class Row:
    """One transition and edge of the CLK pin: OpenSTA against the model's own ngspice run and against
    the reference of one resistivity, in s."""

    site: Site
    resistivity: float
    model: str
    calculator: str
    transition_ps: float
    edge: str
    sta: dict[str, float]  # arrival, load_slew, wire_delay
    reference: dict[str, float]  # the same
    own_wire: float | None  # the model's own ngspice wire delay, None where its run failed

    def label(self) -> str:
        return (f"{self.model} under {self.calculator} at {self.site.driver} {self.site.case} "
                f"{self.resistivity:g} ohm cm {self.site.length_mm:g} mm {self.edge} {self.transition_ps:g} ps")

    @property
    def pass_ratio(self) -> tuple[float, str]:
        """Arrival and slew at the CLK pin against the reference, with the study's pass mark."""
        return max((study.error_ratio(self.sta[name], self.reference[name]), name) for name in ("arrival", "load_slew"))

    @property
    def calculator_ratio(self) -> float:
        """OpenSTA's wire delay against the same model's ngspice run: what the calculator loses."""
        if self.own_wire is None:
            return math.inf
        return study.error_ratio(self.sta["wire_delay"], self.own_wire)

    @property
    def model_ratio(self) -> float:
        """OpenSTA's wire delay against the reference's: what the model and the calculator lose together."""
        return study.error_ratio(self.sta["wire_delay"], self.reference["wire_delay"])


def rows_of(timing: Timing, resistivity: float, own: testbench.BenchResult,
            reference: testbench.BenchResult) -> list[Row]:
    """Every transition and edge of one timing against one reference; a failed reference figure fails."""
    rows = []
    for (transition_ps, edge), path in sorted(timing.paths.items()):
        name = f"{edge}_{transition_ps:g}"
        wanted = [f"{kind}_{name}" for kind in ("driver_delay", "wire_delay", "load_slew")]
        absent = [key for key in wanted if key not in reference.figures]
        if absent:
            raise StaStudyError(f"the reference at {timing.site.label()} {resistivity:g} ohm cm gave no "
                                f"{', '.join(absent)}")
        figures = reference.figures
        rows.append(Row(timing.site, resistivity, timing.model, timing.calculator, transition_ps, edge,
                        {"arrival": path.load_ns * 1e-9, "load_slew": path.load_slew_ns * 1e-9,
                         "wire_delay": path.wire_ns * 1e-9},
                        {"arrival": figures[f"driver_delay_{name}"] + figures[f"wire_delay_{name}"],
                         "load_slew": figures[f"load_slew_{name}"], "wire_delay": figures[f"wire_delay_{name}"]},
                        own.figures.get(f"wire_delay_{name}")))
    return rows


# the answer per group

Pair = tuple[str, str]  # model, calculator


def pair_cost(pair: Pair, elements: dict[str, int]) -> tuple[int, int, int]:
    """A pair's place in the order of cost: the SPEF's elements, then the calculator, then the plan."""
    model, calculator = pair
    return elements[model], dcalc.CALCULATORS.index(calculator), MODEL_ORDER[model]


@dataclass
class SpefGroup:
    """One group of the study, kit, case, driver, resistivity and length class, as OpenSTA times it."""

    group: study.Group
    ratios: dict[Pair, dict[float, tuple[float, str]]] = field(default_factory=dict)  # length -> pass ratio
    elements: dict[str, int] = field(default_factory=dict)  # model -> largest element count over the lengths
    named: Pair | None = None
    judged: float | None = None  # the named pair's worst over the unseen lengths
    best: tuple[Pair, float] | None = None  # the best pair on the training lengths, where none passes

    def label(self) -> str:
        return self.group.label()


def cheapest_pair(ratios: dict[Pair, dict[float, tuple[float, str]]], elements: dict[str, int],
                  training) -> Pair | None:
    passing = [pair for pair, by_length in ratios.items() if study.worst_over(by_length, training) <= 1.0]
    if not passing:
        return None
    return min(passing, key=lambda pair: pair_cost(pair, elements))


def best_pair(ratios: dict[Pair, dict[float, tuple[float, str]]], elements: dict[str, int],
              training) -> tuple[Pair, float]:
    if not ratios:
        raise StaStudyError("no pair of model and calculator to judge")
    scores = {pair: study.worst_over(by_length, training) for pair, by_length in ratios.items()}
    pair = min(scores, key=lambda key: (scores[key], pair_cost(key, elements)))
    return pair, scores[pair]


def judge(spef_group: SpefGroup) -> None:
    """Name the cheapest pair that passes every training length, and read it on the unseen ones."""
    training, unseen = study.CLASSES[spef_group.group.length_class]
    spef_group.named = cheapest_pair(spef_group.ratios, spef_group.elements, training)
    if spef_group.named is None:
        spef_group.best = best_pair(spef_group.ratios, spef_group.elements, training)
        return
    spef_group.judged = study.worst_over(spef_group.ratios[spef_group.named], unseen)


def group_ratio(rows: list[Row]) -> tuple[float, str]:
    """Worst pass ratio over the rows of one length, with where it fell."""
    if not rows:
        raise StaStudyError("no rows to judge")
    worst = max(((*row.pass_ratio, row) for row in rows), key=lambda item: item[0])
    ratio, name, row = worst
    if not math.isfinite(ratio):
        raise StaStudyError(f"{row.label()}: {name} ratio is {ratio}")
    return ratio, f"{name}_{row.edge}_{row.transition_ps:g}"


# the calculators' own loss

def calculator_rows(rows: list[Row]) -> dict[tuple[str, str, str, str], tuple[float, str]]:
    """Worst wire-delay ratio against the model's own ngspice run per kit, case, class and calculator,
    over every model, driver, length, transition and edge with a run of the model."""
    worst: dict[tuple[str, str, str, str], tuple[float, str]] = {}
    for row in rows:
        if row.own_wire is None:
            continue
        key = (row.site.kit, row.site.case, study.length_class(row.site.length_mm), row.calculator)
        ratio = row.calculator_ratio
        if key not in worst or ratio > worst[key][0]:
            worst[key] = (ratio, f"{row.model} {row.site.driver} {row.site.length_mm:g} mm {row.edge} "
                                 f"{row.transition_ps:g} ps")
    return worst


# the runs

@dataclass
class StaResult:
    """Everything the stage gave for the kits of one study run."""

    groups: list[SpefGroup]
    rows: list[Row]
    timings: list[Timing]
    failures: dict[str, list[str]]  # kit -> every model whose ngspice or OpenSTA run failed, by name
    benches: dict[str, tuple[int, int, float, float]]  # kit -> benches, those the study had not run, CPU-s of each
    sta_runs: int = 0
    sta_cpu_s: float = 0.0
    seconds: dict[str, float] = field(default_factory=dict)  # wall time of each part


def model_benches(result: study.SampleResult, sample: study.Sample) -> dict[tuple[Site, str], study.Bench]:
    benches = {}
    for case, prepared in result.studies.items():
        for driver in sample.drivers_of(result.kit):
            for length_class in sample.length_classes:
                for length in sorted(sum(study.CLASSES[length_class], ())):
                    site = Site(result.kit, case, driver, length)
                    for model in MODELS:
                        benches[(site, model)] = prepared.variant_bench(study.variant(model), driver, case, None,
                                                                        length)
    return benches


def time_model(site: Site, model: str, calculator: str, spef_path: Path, netlist: Path, liberty: Path,
               bench: dcalc.Bench, folder: Path) -> Timing:
    """Both transitions of one SPEF under one calculator; a failed OpenSTA run gives a failure, not a figure."""
    timing = Timing(site, model, calculator)
    try:
        for transition_ps in study.timed_transitions(site.kit):
            text = dcalc.run_sta(liberty, netlist, spef_path, bench, transition_ps * 1e-12,
                                 folder / f"{calculator}_{transition_ps:g}ps", calculator, with_dcalc=False)
            for edge, path in dcalc.read_paths(text, bench, transition_ps * 1e-3).items():
                timing.paths[(transition_ps, edge)] = path
    except mapping.MappingError as error:
        timing.paths, timing.failure = {}, str(error)
    return timing


def check_calculators(calculators) -> None:
    unknown = [name for name in calculators if name not in dcalc.CALCULATORS]
    if unknown or not calculators:
        raise StaStudyError(f"no delay calculator {', '.join(unknown) or '(none given)'} to time the study under; "
                            f"the calculators are {', '.join(dcalc.CALCULATORS)}")


def run(results: dict[str, study.SampleResult], sample: study.Sample, jobs: int | None = None, out=OUT,
        calculators=dcalc.CALCULATORS) -> StaResult:
    """Each kit's models at every length of the sample: their own ngspice runs, their SPEF under each
    calculator, and the answer per group."""
    check_calculators(calculators)
    out = Path(out)
    started = time.monotonic()

    # the models' own runs, through the study's cache
    benches = {kit: model_benches(result, sample) for kit, result in results.items()}
    plans = []
    for kit, by_key in benches.items():
        for case, prepared in results[kit].studies.items():
            plans += study.own_decks(prepared, list({(bench.point, bench.network.name): bench
                                                     for (site, _), bench in by_key.items()
                                                     if site.case == case}.values()))
    costs: dict[tuple, float] = {}
    printer = study.ProgressPrinter()
    ran = study._run(list({plan.deck.text: plan for plan in plans}.values()), jobs, costs,
                     lambda state: printer("models' own runs for OpenSTA", state))
    seconds = {"ngspice": time.monotonic() - started}

    # OpenSTA on every SPEF
    tasks, failures, counts = [], {kit: [] for kit in results}, {}
    for kit, by_key in benches.items():
        liberty = mapping.COMMITTED[kit]
        johnson_path.check_thresholds(kit, liberty)
        library = mapping.read_cells(liberty)
        known = {(bench.point, bench.network.name) for bench, _, _ in results[kit].runs}
        keys = list(dict.fromkeys((bench.point, bench.network.name) for bench in by_key.values()))
        counts[kit] = (len(keys), sum(key not in known for key in keys), sum(costs.get(key, 0.0) for key in keys),
                       sum(costs.get(key, 0.0) for key in keys if key not in known))
        netlists = {}
        for (site, model), bench in by_key.items():
            sta_bench = dcalc.bench_of(kit, site.driver)
            folder = out / kit / site.case / site.driver / f"{site.length_mm:g}mm" / model
            folder.mkdir(parents=True, exist_ok=True)
            if site.driver not in netlists:
                netlists[site.driver] = out / kit / f"{dcalc.TOP}_{site.driver}.v"
                netlists[site.driver].write_text(dcalc.netlist_text(sta_bench, library))
            spef_path = folder / f"{model}.spef"
            comment = (f"Written by python3 -m whirl study (whirl/sta_study.py): {model} of the {site.case} line at "
                       f"{site.length_mm:g} mm from {sta_bench.cell} to {sta_bench.load} {dcalc.LOAD_PIN}")
            spef_path.write_text(spef.net_text(sta_bench.route, spef.ladder_of(bench.network.subcircuit), comment))
            for calculator in calculators:
                tasks.append((site, model, calculator, spef_path, netlists[site.driver], liberty, sta_bench, folder))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    begun = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        timings = list(pool.map(lambda task: time_model(*task), tasks))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds["opensta"] = time.monotonic() - begun

    # figures and groups
    rows, groups = [], []
    by_site = {(timing.site, timing.model, timing.calculator): timing for timing in timings}
    for timing in timings:
        if timing.failure:
            failures[timing.site.kit].append(f"OpenSTA on {timing.model} under {timing.calculator} at "
                                             f"{timing.site.label()}: {timing.failure.splitlines()[0]}")
    for kit, result in results.items():
        for (site, model), bench in benches[kit].items():
            own = ran[(bench.point, bench.network.name)]
            if own.failed:
                failures[kit].append(f"ngspice on {model} at {site.label()}: " +
                                     "; ".join(f"{key}: {value}" for key, value in sorted(own.failures.items())))
        for group in result.groups:
            spef_group = SpefGroup(group)
            for length in sorted(sum(study.CLASSES[group.length_class], ())):
                site = Site(kit, group.case, group.driver, length)
                reference = result.references[(group.driver, group.case, group.resistivity, length)]
                for model in MODELS:
                    bench = benches[kit][(site, model)]
                    spef_group.elements[model] = max(spef_group.elements.get(model, 0), bench.network.elements)
                    own = ran[(bench.point, bench.network.name)]
                    for calculator in calculators:
                        timing = by_site[(site, model, calculator)]
                        ratios = spef_group.ratios.setdefault((model, calculator), {})
                        if timing.failure:
                            ratios[length] = (math.inf, f"OpenSTA failed: {timing.failure.splitlines()[0]}")
                            continue
                        if reference.failed:
                            ratios[length] = (math.inf, "the reference failed: " + "; ".join(
                                f"{key}: {value}" for key, value in sorted(reference.failures.items())))
                            continue
                        found = rows_of(timing, group.resistivity, own, reference)
                        rows += found
                        ratios[length] = group_ratio(found)
            judge(spef_group)
            groups.append(spef_group)
    seconds["all"] = time.monotonic() - started
    return StaResult(groups, rows, timings, {kit: sorted(set(lines)) for kit, lines in failures.items()}, counts,
                     sum(len(study.timed_transitions(task[0].kit)) for task in tasks),
                     (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime), seconds)


# the gate and the printed list

def group_key(spef_group: SpefGroup) -> str:
    group = spef_group.group
    return f"{group.kit}_{group.case}_{group.driver}_{group.resistivity:g}_{group.length_class}"


def verdict(result: StaResult) -> tuple[list[str], dict[str, str]]:
    """A named pair that misses an unseen length fails the run. A group where no pair passes its training
    lengths and every failed run stand on the printed list."""
    failures, pending = [], {}
    for spef_group in result.groups:
        if spef_group.named is None:
            (model, calculator), ratio = spef_group.best
            training, _ = study.CLASSES[spef_group.group.length_class]
            by_length = spef_group.ratios[(model, calculator)]
            length = max(training, key=lambda key: by_length.get(key, (math.inf, ""))[0])
            figure = by_length.get(length, (math.inf, "no run"))[1]
            study_named = spef_group.group.named or "no model"
            pending[f"whirl:sta_no_spef_{group_key(spef_group)}"] = (
                f"study result: no SPEF passes the training lengths under any calculator; the best is {model} "
                f"under {calculator} at {ratio:.4f} ({length:g} mm, {figure}), where the transistor-level study "
                f"names {study_named}")
        elif not spef_group.judged <= 1.0:
            model, calculator = spef_group.named
            failures.append(f"{spef_group.label()}: the named SPEF {model} under {calculator} reads "
                            f"{spef_group.judged:.4f} on the unseen lengths")
    for kit, lines in result.failures.items():
        if lines:
            pending[f"whirl:sta_failed_{kit}"] = "miss: runs that failed in OpenSTA over the whole study: " + "; ".join(lines)
    return failures, pending


def long_point_check(result: StaResult, path=None) -> list[str]:
    """Each long point of the sta bench must be timed under the calculator that its group names."""
    problems = []
    kits = sorted({spef_group.group.kit for spef_group in result.groups})
    for kit in kits:
        for point, calculator in study.read_long_points(kit, path):
            found = [spef_group for spef_group in result.groups
                     if (spef_group.group.kit, spef_group.group.case, spef_group.group.driver,
                         spef_group.group.resistivity, spef_group.group.length_class) ==
                     (kit, point.case, point.driver, point.resistivity, "long")]
            if len(found) != 1:
                problems.append(f"the long point of {kit} at {point.length_mm:g} mm has {len(found)} groups in the study")
            elif found[0].named is None:
                problems.append(f"the long point of {kit} is timed under {calculator}, but its group "
                                f"{found[0].label()} names no SPEF")
            elif found[0].named[1] != calculator:
                problems.append(f"the long point of {kit} is timed under {calculator}, but its group "
                                f"{found[0].label()} names {found[0].named[0]} under {found[0].named[1]}")
    return problems


# the report

CSV_COLUMNS = ("kit", "case", "driver", "resistivity_ohm_cm", "length_mm", "model", "calculator", "transition_ps",
               "edge", "arrival_ps", "reference_arrival_ps", "load_slew_ps", "reference_load_slew_ps", "wire_ps",
               "own_wire_ps", "reference_wire_ps", "pass_ratio", "calculator_ratio", "model_ratio")


def csv_rows(result: StaResult) -> list[dict]:
    out = []
    for row in result.rows:
        own = "failed" if row.own_wire is None else f"{row.own_wire * 1e12:.4f}"
        out.append({"kit": row.site.kit, "case": row.site.case, "driver": row.site.driver,
                    "resistivity_ohm_cm": f"{row.resistivity:g}", "length_mm": f"{row.site.length_mm:g}",
                    "model": row.model, "calculator": row.calculator, "transition_ps": f"{row.transition_ps:g}",
                    "edge": row.edge, "arrival_ps": f"{row.sta['arrival'] * 1e12:.2f}",
                    "reference_arrival_ps": f"{row.reference['arrival'] * 1e12:.4f}",
                    "load_slew_ps": f"{row.sta['load_slew'] * 1e12:.2f}",
                    "reference_load_slew_ps": f"{row.reference['load_slew'] * 1e12:.4f}",
                    "wire_ps": f"{row.sta['wire_delay'] * 1e12:.2f}", "own_wire_ps": own,
                    "reference_wire_ps": f"{row.reference['wire_delay'] * 1e12:.4f}",
                    "pass_ratio": f"{row.pass_ratio[0]:.4f}", "calculator_ratio": f"{row.calculator_ratio:.4f}",
                    "model_ratio": f"{row.model_ratio:.4f}"})
    return out


DEFAULT_FLOW = ("extractor_pi", dcalc.DEFAULT_CALCULATOR)


def wire_against_reference(result: StaResult, spef_group: SpefGroup, pair: Pair) -> float:
    """Worst ratio of the pair's wire delay against the reference's over every length of the group."""
    group = spef_group.group
    lengths = set(sum(study.CLASSES[group.length_class], ()))
    ratios = [row.model_ratio for row in result.rows
              if (row.site.kit, row.site.case, row.site.driver, row.resistivity, row.model, row.calculator) ==
              (group.kit, group.case, group.driver, group.resistivity, *pair) and row.site.length_mm in lengths]
    return max(ratios) if ratios else math.inf


def answer_rows(result: StaResult) -> list[list[str]]:
    rows = []
    for spef_group in result.groups:
        group = spef_group.group
        training, _ = study.CLASSES[group.length_class]
        transistor = group.named or f"none; best {group.best_training[0]}"
        if spef_group.named:
            model, calculator = spef_group.named
            named = f"{model} ({spef_group.elements[model]})"
            worst_training = f"{study.worst_over(spef_group.ratios[spef_group.named], training):.3f}"
            worst_unseen = f"{spef_group.judged:.3f}"
        else:
            (model, calculator), ratio = spef_group.best
            named, worst_training, worst_unseen = f"none; best {model}", f"{ratio:.3f}", "-"
        wire = wire_against_reference(result, spef_group, (model, calculator))
        default = max(value for value, _ in spef_group.ratios[DEFAULT_FLOW].values())
        rows.append([group.kit, group.case, group.driver, f"{group.resistivity:g}", group.length_class, transistor,
                     named, calculator, worst_training, worst_unseen, f"{wire:.3f}", f"{default:.3f}"])
    return rows


def calculator_table(result: StaResult) -> list[list[str]]:
    worst = calculator_rows(result.rows)
    calculators = sorted({key[3] for key in worst}, key=dcalc.CALCULATORS.index)
    rows = []
    for kit, case, length_class in sorted({key[:3] for key in worst},
                                          key=lambda key: (key[0], key[1], list(study.CLASSES).index(key[2]))):
        cells_ = [kit, case, length_class]
        for calculator in calculators:
            entry = worst.get((kit, case, length_class, calculator))
            cells_.append("-" if entry is None else f"{entry[0]:.3f} ({entry[1]})")
        rows.append(cells_)
    return [["kit", "case", "class"] + list(calculators)] + rows


def cost_rows(result: StaResult) -> list[list[str]]:
    return [[kit, str(count), str(new), f"{cpu:.0f}", f"{cpu_new:.0f}"]
            for kit, (count, new, cpu, cpu_new) in result.benches.items()]
