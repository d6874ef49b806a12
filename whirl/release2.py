"""Release-2 report: the whole timing study of both kits, its answer per group, its figures and their costs."""

from __future__ import annotations

import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import cells, corners, dcalc, mapping, sta_study, study  # noqa: E402
from .report import BUILT_KITS, write_committed  # noqa: E402

# the plan's families, in the order of the architecture's table
FAMILIES = ("pi", "rc_ladder", "section_sweep", "order_sweep", "simplification")
# models without inductance: what an RC extraction flow can write
RC_ONLY = ("elmore_pi", "moment_matched_pi", "rc_2", "rc_4", "rc_8", "rc_16", "rc_rule")
# bins of the error ratio histograms; a failed bench counts as infinite
RATIO_EDGES = (0.0, 0.1, 0.25, 0.5, 1.0, 2.0, 5.0, 10.0, math.inf)
# the drive figure reads the driver's delay table at the first transition at or above the study's fast edge
DRIVE_TRANSITION_S = 30e-12


class ReportError(study.StudyError):
    pass


# what the groups say

def model_order(name: str) -> str:
    """The order split of the histograms: pi, (0,0) RC, (0,0) RLC, or a ladder's (Z,Y)."""
    item = study.variant(name)
    if item.family in ("pi", "extractor"):
        return "pi"
    if item.form == "rc":
        return "(0,0) RC"
    if item.form == "rlc":
        return "(0,0) RLC"
    return f"({item.orders[0]},{item.orders[1]})"


@dataclass
class Verdict:
    """The gate of the whole study and the rows it leaves on the printed list."""

    failures: list[str] = field(default_factory=list)  # each fails the run
    pending: dict[str, str] = field(default_factory=dict)  # key -> reason

    @property
    def passed(self) -> bool:
        return not self.failures


def group_key(group: study.Group) -> str:
    return f"{group.kit}_{group.case}_{group.driver}_{group.resistivity:g}_{group.length_class}"


# the report's word for the corner of each process
CORNER_WORDS = {"tt": "typical", "ss": "slow", "ff": "fast"}


def typical(results: dict[tuple[str, str], study.SampleResult]) -> dict[str, study.SampleResult]:
    """Each kit's result at its typical corner."""
    return {result.kit: result for result in results.values() if corners.corner(result.kit, result.corner).typical}


def by_group(results: dict[tuple[str, str], study.SampleResult]) -> dict[tuple, dict[str, study.Group]]:
    """Each group at every corner it ran, by the group apart from its corner and then by corner name."""
    same = study.same_groups(group for result in results.values() for group in result.groups)
    return {key: {group.corner: group for group in groups} for key, groups in same.items()}


def verdict(results: dict[tuple[str, str], study.SampleResult]) -> Verdict:
    """A named model that misses an unseen length at the typical corner fails the run, and so does the
    (3,2) ladder of a group with a named model at any corner, and a group where no model is judged. A
    named model that misses at a slow or fast corner is left out of its group's answer and stands on the
    printed list with its ratio. A group where nothing
    passes its training lengths at every corner is a result on the printed list with its best model's
    worst ratio over the corners, as is a class whose reference did not converge or whose peer missed at
    a corner, and every failed bench."""
    out = Verdict()
    groups = by_group(results)
    for result in results.values():
        kit, at = result.kit, corners.tag(result.kit, result.corner, after="_")
        for group in result.groups:
            if not group.judged:
                out.failures.append(f"{group.label()}: no model is judged on the unseen lengths")
                continue
            if group.named is None:
                name, ratio = group.best_training
                same = groups[group.key()]
                if any(not item.judged for item in same.values()):
                    continue
                ladder = max(item.judged[study.ALWAYS_JUDGED] for item in same.values())
                out.pending[f"whirl:study_no_model_{group_key(group)}"] = (
                    f"study result: no variant of the plan passes the training lengths at every corner "
                    f"({', '.join(same)}); the best is {name} at {ratio:.4f}, and {study.ALWAYS_JUDGED} reads "
                    f"{ladder:.4f} on the unseen lengths, worst over the corners")
                continue
            if group.left_out:
                out.pending[f"whirl:study_left_out_{group_key(group)}"] = (
                    f"miss: {group.left_out}; it passes the training lengths at every corner, and is left out of "
                    "the group's answer")
            for name, ratio in study.judged_ratios(group).items():
                if not ratio <= 1.0:
                    out.failures.append(f"{group.label()}: {name} reads {ratio:.4f} on the unseen lengths")
        for case in result.studies:
            for length_class, (training, _) in study.CLASSES.items():
                if not any(key[1] == case and key[3] == max(training) for key in result.twins):
                    continue
                judged = {"reference_change": lambda: study.reference_change(result, (max(training),), case),
                          "peer": lambda: study.peer_difference(result, training, case)}
                for label, compute in judged.items():
                    key = f"whirl:study_{label}_{kit}_{at}{case}_{length_class}"
                    try:
                        ratio, where = compute()
                    except study.StudyError as error:
                        out.pending[key] = f"not judged in the whole study: {error}"
                        continue
                    if not ratio <= 1.0:
                        out.pending[key] = f"miss: {label} ratio {ratio:.4f} at {where} (whole study)"
        for (driver, case, length), reason in sorted(result.peer_gaps.items()):
            out.pending[f"whirl:study_peer_span_{kit}_{at}{case}_{driver}_{length:g}"] = (
                f"not run: the peer does not fit ngspice's LTRA span: {reason}")
        if result.failures:
            out.pending[f"whirl:study_failed_{kit}{corners.tag(kit, result.corner, '_')}"] = (
                "miss: benches that failed in the whole study: " + "; ".join(result.failures))
    return out


# tables

def answer_rows(results) -> list[list[str]]:
    """A row a group: its model named over the corners, the worst training ratio over the corners, the
    unseen ratio at the typical, slow and fast corners, and the (3,2) ladder and the extractor pi worst
    over the corners."""
    rows = []
    references = {kit: reference_elements(result) for kit, result in typical(results).items()}
    for key, at_corners in by_group(results).items():
        kit, driver, case, resistivity, length_class = key
        training = study.CLASSES[length_class][0]
        first = next(iter(at_corners.values()))
        by_process = {corners.corner(kit, name).process: group for name, group in at_corners.items()}
        ladder_unseen = f"{max(group.judged[study.ALWAYS_JUDGED] for group in at_corners.values()):.3f}"
        extractor = _worst({(name, length): value for name, group in at_corners.items()
                            for length, value in group.extractor.items()})
        if first.named:
            named = f"{first.named} ({first.costs[first.named]})"
            if first.left_out:
                named = f"none; {named} misses an unseen length"
            worst = max(study.worst_over(group.ratios[first.named], training) for group in at_corners.values())
            worst_training = f"{worst:.3f}"
            unseen = [f"{by_process[process].judged[first.named]:.3f}" if process in by_process else "-"
                      for process in CORNER_WORDS]
        else:
            name, ratio = first.best_training
            named, worst_training, unseen = f"none; best {name}", f"{ratio:.3f}", ["-"] * len(CORNER_WORDS)
        rows.append([kit, case, driver, f"{resistivity:g}", length_class, named, worst_training, *unseen,
                     ladder_unseen, str(references[kit][(driver, case, resistivity, length_class)]), extractor])
    return rows


def _worst(ratios: dict) -> str:
    if not ratios:
        return "-"
    return f"{max(value for value, _ in ratios.values()):.3f}"


def reference_elements(result: study.SampleResult) -> dict[tuple, int]:
    """Largest element count of the reference over each group's lengths."""
    out: dict[tuple, int] = {}
    for bench, _, _ in result.runs:
        if bench.model != "reference":
            continue
        point = bench.point
        for length_class, (training, unseen) in study.CLASSES.items():
            if point.length_mm in training + unseen:
                key = (point.driver, point.case, point.resistivity, length_class)
                out[key] = max(out.get(key, 0), bench.network.elements)
    return out


def merged_ratios(result: study.SampleResult) -> dict[tuple, dict[str, dict[float, float]]]:
    """Each variant's ratio at every length it ran, over the classes of one kit, case, driver and resistivity."""
    out: dict[tuple, dict[str, dict[float, float]]] = {}
    for group in result.groups:
        by_variant = out.setdefault((group.case, group.driver, group.resistivity), {})
        for name, ratios in group.ratios.items():
            by_variant.setdefault(name, {}).update({length: value for length, (value, _) in ratios.items()})
    return out


def finest(members, elements: dict[str, int]) -> str:
    """The member of most elements; a tie goes to the later one in the plan."""
    if not members:
        raise ReportError("a family without members has no finest")
    return max(members, key=lambda name: (elements[name], study.PLAN_ORDER[name]))


def first_length(ratios: dict[float, float], passing: bool) -> float | None:
    """Shortest length whose ratio passes (or misses, with passing False); None where there is none."""
    lengths = [length for length, value in sorted(ratios.items()) if (value <= 1.0) == passing]
    return lengths[0] if lengths else None


def family_rows(results) -> list[list[str]]:
    """Per kit, case, driver, resistivity and family, over the training lengths of all classes: the
    shortest length at which a member misses, the finest member and the shortest length at which it passes."""
    rows = []
    for kit, result in typical(results).items():
        elements: dict[tuple, dict[str, int]] = {}
        for group in result.groups:
            costs = elements.setdefault((group.case, group.driver, group.resistivity), {})
            for name, count in group.costs.items():
                costs[name] = max(costs.get(name, 0), count)
        trained = {length for group in result.groups for length in study.CLASSES[group.length_class][0]}
        for key, by_variant in merged_ratios(result).items():
            case, driver, resistivity = key
            for family in FAMILIES:
                members = [item.name for item in study.PLAN if item.family == family]
                misses = [first_length({length: value for length, value in by_variant[name].items()
                                        if length in trained}, False) for name in members]
                misses = [length for length in misses if length is not None]
                best = finest(members, elements[key])
                passes = first_length({length: value for length, value in by_variant[best].items()
                                       if length in trained}, True)
                rows.append([kit, case, driver, f"{resistivity:g}", family,
                             f"{min(misses):g}" if misses else "none", best,
                             f"{passes:g}" if passes is not None else "none"])
    return rows


def extractor_rows(results) -> list[list[str]]:
    """The extractor-style pi beside the Elmore pi of the loop resistance, worst over every length of each
    group at the typical corner."""
    rows = []
    for kit, result in typical(results).items():
        for group in result.groups:
            if not group.extractor:
                continue
            worst_length = max(group.extractor, key=lambda length: (group.extractor[length][0], length))
            training = study.CLASSES[group.length_class][0]
            elmore = study.worst_over(group.ratios["elmore_pi"], training)
            rows.append([kit, group.case, group.driver, f"{group.resistivity:g}", group.length_class,
                         f"{group.extractor[worst_length][0]:.3f}", f"{worst_length:g}",
                         group.extractor[worst_length][1], f"{elmore:.3f}"])
    return rows


# the drivers' measured drive

@dataclass(frozen=True)
class Drive:
    kit: str
    cell: str
    edge: str  # rise or fall of the output
    transition_s: float  # the table row read
    ohms: float  # least-squares slope of the cell delay against load


def drive_slope(transitions, loads, values, at_s: float = DRIVE_TRANSITION_S) -> tuple[float, float]:
    """Slope (s/F, that is ohms) of the delay against load by least squares over every load, at the first
    table row whose transition is at or above at_s, with that transition."""
    transitions, loads, values = (np.asarray(item, dtype=float) for item in (transitions, loads, values))
    if values.shape != (len(transitions), len(loads)):
        raise ReportError(f"a delay table of {len(transitions)} by {len(loads)} holds {values.shape}")
    if len(loads) < 2 or not np.all(np.diff(loads) > 0) or not np.all(np.diff(transitions) > 0):
        raise ReportError("a delay table needs at least two loads, and rising axes")
    rows = np.nonzero(transitions >= at_s)[0]
    if not len(rows):
        raise ReportError(f"no transition of the table reaches {at_s * 1e12:g} ps")
    row = rows[0]
    slope, _ = np.polyfit(loads, values[row], 1)
    return float(slope), float(transitions[row])


def drives(kit: str, path=None) -> list[Drive]:
    """Each driver's drive from our committed Liberty, both output edges."""
    path = path or mapping.COMMITTED[kit]
    out = []
    for driver, cell in cells.roles(kit).drivers.items():
        for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
            transitions, loads, values = mapping.delay_table(path, cell, table)
            ohms, transition = drive_slope(transitions, loads, values)
            out.append(Drive(kit, cell, edge, transition, ohms))
    return out


# the inductance window of Ismail, Friedman and Neves

def inductance_window(r: float, l: float, c: float, rise_s: float) -> tuple[float, float]:
    """Lengths (m) between which inductance can matter: tr / (2 sqrt(LC)) < length < (2 / R) sqrt(L / C),
    per unit length R, L and C."""
    if min(r, l, c, rise_s) <= 0 or not all(math.isfinite(value) for value in (r, l, c, rise_s)):
        raise ReportError(f"the window needs positive finite R, L, C and rise time, got {r}, {l}, {c}, {rise_s}")
    return rise_s / (2 * math.sqrt(l * c)), 2 / r * math.sqrt(l / c)


def window_rows(results) -> list[list[str]]:
    """Per kit, case and driver: the upper bound of the window, the training lengths inside it (each with
    the fastest driver-output transition of the Elmore pi's bench at that length), and the training lengths
    at which no RC-only model passes, at either resistivity, at the typical corner."""
    rows = []
    for kit, result in typical(results).items():
        for case, prepared in result.studies.items():
            target = prepared.target(None)
            slews: dict[tuple, float] = {}
            for bench, bench_result, _ in result.runs:
                if bench.model != "elmore_pi" or bench.point.case != case or bench_result.failed:
                    continue
                values = [value for name, value in bench_result.figures.items() if name.startswith("driver_slew_")]
                if values:
                    slews[(bench.point.driver, bench.point.length_mm)] = min(values)
            merged = merged_ratios(result)
            for driver in sorted({group.driver for group in result.groups if group.case == case}):
                trained = sorted({length for group in result.groups if group.case == case and group.driver == driver
                                  for length in study.CLASSES[group.length_class][0]})
                inside, upper = [], None
                for length in trained:
                    if (driver, length) not in slews:
                        raise ReportError(f"no driver-output transition of the Elmore pi at {kit} {case} {driver} "
                                          f"{length:g} mm")
                    lower, upper = inductance_window(target.r_dc, target.l_0, target.c_0, slews[(driver, length)])
                    if lower < length * 1e-3 < upper:
                        inside.append(length)
                rc_miss = []
                for length in trained:
                    for resistivity in prepared.targets:
                        by_variant = merged[(case, driver, resistivity)]
                        if min(by_variant[name][length] for name in RC_ONLY) > 1.0:
                            rc_miss.append(length)
                            break
                agree = sum((length in inside) == (length in rc_miss) for length in trained)
                rows.append([kit, case, driver, f"{upper * 1e3:.3g}",
                             ", ".join(f"{length:g}" for length in inside) or "none",
                             ", ".join(f"{length:g}" for length in rc_miss) or "none",
                             f"{agree} of {len(trained)}"])
    return rows


# costs

def bench_kind(bench: study.Bench) -> str:
    if bench.model in ("reference", "twin"):
        return bench.model
    if bench.model in ("ltra", "rlc_dense"):
        return "peer"
    return study.variant(bench.model).family


def cost_rows(results) -> list[list[str]]:
    """Benches and ngspice CPU-s per kit, corner and kind of bench, from the runs' own usage."""
    table: dict[tuple, list[float]] = {}
    for result in results.values():
        for bench, _, seconds in result.runs:
            entry = table.setdefault((result.kit, result.corner, bench_kind(bench)), [0, 0.0])
            entry[0] += 1
            entry[1] += seconds
    rows = []
    for (kit, corner, kind), (count, seconds) in sorted(table.items(), key=lambda item: (
            item[0][0], corners.names(item[0][0]).index(item[0][1]), item[0][2])):
        rows.append([kit, corner, kind, str(int(count)), f"{seconds:.0f}"])
    return rows


# histograms and the CSV

def ratio_points(results) -> list[dict]:
    """Every plan variant's worst ratio at every length it ran, with its kit, order and resistivity."""
    points = []
    for result in results.values():
        corner = CORNER_WORDS[corners.corner(result.kit, result.corner).process]
        for group in result.groups:
            for name, ratios in group.ratios.items():
                for length, (value, _) in ratios.items():
                    points.append({"kit": result.kit, "corner": corner, "order": model_order(name),
                                   "resistivity": f"{group.resistivity:g} ohm cm", "ratio": value, "model": name,
                                   "length_mm": length})
    return points


def bin_counts(values, edges=RATIO_EDGES) -> list[int]:
    """Counts in [edge, next edge) of each bin; the last bin holds infinity too."""
    counts = [0] * (len(edges) - 1)
    for value in values:
        if math.isnan(value) or value < edges[0]:
            raise ReportError(f"ratio {value} lies outside the bins")
        for index in range(len(counts)):
            if value < edges[index + 1] or index == len(counts) - 1:
                counts[index] += 1
                break
    return counts


HISTOGRAM_SPLITS = ("kit", "corner", "order", "resistivity")


def histogram_tables(points) -> list[str]:
    lines = []
    header = [f"{low:g} to {high:g}" if math.isfinite(high) else f"{low:g} and more, failed runs too"
              for low, high in zip(RATIO_EDGES, RATIO_EDGES[1:])]
    for split in HISTOGRAM_SPLITS:
        lines += [f"By {split}:", ""]
        rows = []
        for value in sorted({point[split] for point in points}):
            rows.append([value] + [str(count) for count in bin_counts([p["ratio"] for p in points if p[split] == value])])
        lines += _table([split] + header, rows) + [""]
    return lines


def histogram_images(points, out: Path) -> list[Path]:
    paths = []
    bins = np.logspace(-3, 3, 37)
    for split in HISTOGRAM_SPLITS:
        figure, axis = plt.subplots(figsize=(8, 4.5))
        for value in sorted({point[split] for point in points}):
            ratios = np.array([p["ratio"] for p in points if p[split] == value])
            axis.hist(np.clip(ratios, bins[0], bins[-1]), bins=bins, histtype="step", label=value)
        axis.axvline(1.0, color="k", linestyle=":")
        axis.set_xscale("log")
        axis.set_xlabel("error ratio against the reference (1 is the pass mark)")
        axis.set_ylabel("variant, group and length")
        axis.legend(fontsize=7)
        axis.set_title(f"Whole study: error ratio by {split}")
        figure.tight_layout()
        path = out / f"ratio_by_{split}.png"
        figure.savefig(path, dpi=90)
        plt.close(figure)
        paths.append(path)
    return paths


CSV_COLUMNS = ("kit", "corner", "case", "driver", "resistivity_ohm_cm", "length_mm", "model", "against", "figure",
               "model_ps", "against_ps", "ratio", "bench_cpu_s")


def csv_rows(results) -> list[dict]:
    """Every figure of every bench against what it is judged by: a model or the extractor pi against the
    reference of each resistivity, a twin against its reference, the LTRA line against its dense twin."""
    rows = []

    def add(bench, result, other, other_result, resistivity, share, floor, seconds):
        base = {"kit": bench.point.kit, "corner": bench.point.corner, "case": bench.point.case, "driver": bench.point.driver,
                "resistivity_ohm_cm": "" if resistivity is None else f"{resistivity:g}",
                "length_mm": f"{bench.point.length_mm:g}", "model": bench.model, "against": other,
                "bench_cpu_s": f"{seconds:.2f}"}
        for figure in sorted(set(result.figures) & set(other_result.figures)):
            model, against = result.figures[figure], other_result.figures[figure]
            rows.append({**base, "figure": figure, "model_ps": f"{model * 1e12:.4f}",
                         "against_ps": f"{against * 1e12:.4f}",
                         "ratio": f"{study.error_ratio(model, against, share, floor):.4f}"})
        # a failed figure on either side reads as an infinite ratio, as the study counts it
        for figure, reason in sorted(result.failures.items()):
            rows.append({**base, "figure": figure, "model_ps": "failed: " + reason, "against_ps": "", "ratio": "inf"})
        for figure, reason in sorted(other_result.failures.items()):
            rows.append({**base, "figure": figure, "model_ps": "", "against_ps": "failed: " + reason, "ratio": "inf"})

    for result in results.values():
        for bench, result_, seconds in result.runs:
            point = bench.point
            if bench.model == "twin":
                key = (point.driver, point.case, point.resistivity, point.length_mm)
                add(bench, result_, "reference", result.references[key], point.resistivity,
                    study.CONVERGED_SHARE, study.CONVERGED_FLOOR_S, seconds)
            elif bench.model == "ltra":
                dense = result.peers[(point.driver, point.case, point.length_mm)][1]
                add(bench, result_, "rlc_dense", dense, None, study.PEER_SHARE, study.PEER_FLOOR_S, seconds)
            elif bench.model in ("reference", "rlc_dense"):
                continue
            else:
                for resistivity in ([point.resistivity] if point.resistivity is not None else
                                    sorted(result.studies[point.case].targets)):
                    key = (point.driver, point.case, resistivity, point.length_mm)
                    if key in result.references:
                        add(bench, result_, "reference", result.references[key], resistivity,
                            study.PASS_SHARE, study.PASS_FLOOR_S, seconds)
    return rows


# the report

def _table(header, rows) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def sta_sections(timed: sta_study.StaResult) -> list[str]:
    lines = ["## SPEF and delay calculator per group", "",
             "Each pi (Elmore, moment-matched and the extractor's) and each RC ladder (rc_2 to rc_16 and rc_rule) is "
             "written as SPEF at every length of every group, a ladder as one detailed net with a capacitance on "
             "every node and a resistance on every section, and timed by OpenSTA on our committed Liberty under "
             f"{', '.join(dcalc.CALCULATORS)}, one calculator a process. The figures are read from report_checks "
             "alone. A pair of SPEF and calculator passes a length where the arrival and the slew at the CLK pin lie "
             "within the study's pass mark of the driver on the reference line, on both edges and both input "
             "transitions. Named: the passing pair of fewest SPEF elements on every training length, then the "
             "cheaper calculator, then the plan's order; worst training and unseen are its ratios. Transistor-level "
             "is the study's own named model. The arrival holds the driver's delay too, so its 5% is looser on "
             "the wire than the study's own mark, and the next column gives the named pair's wire delay against the "
             "reference's (the study's ratio on that figure alone), worst over every length of the class. The last "
             "column reads what a flow gets by default, the extractor's pi under dmp_ceff_elmore, worst over every "
             "length of the class. prima is not run, because on an NLDM "
             "library it falls back to dmp_ceff_elmore, and tests/test_sta_study.py shows the same report at one "
             "point. OpenSTA takes no inductance, so where the study names an RLC ladder the best RC SPEF is all "
             "a flow can carry.", ""]
    lines += _table(["kit", "case", "driver", "ohm cm", "class", "transistor-level", "SPEF (elements)", "calculator",
                     "worst training", "worst unseen", "wire against the reference", "extractor pi, default"],
                    sta_study.answer_rows(timed))
    table = sta_study.calculator_table(timed)
    lines += ["", "## Where a calculator stops tracking its own model", "",
              "Each calculator's worst ratio of OpenSTA's wire delay against the same model's own ngspice run "
              "(|OpenSTA - ngspice| / max(5% of ngspice, 2 ps)), over every SPEF, driver, length of the class, edge "
              "and input transition, with where it fell. The wire delay runs from the driver pin to the CLK pin at "
              "the Liberty's 50% thresholds.", ""]
    lines += _table(table[0], table[1:])
    return lines + [""]


def render(results, verdict_: Verdict, drive_list: list[Drive], images: list[Path],
           timed: sta_study.StaResult | None = None) -> str:
    ran = {}
    for kit, corner in results:
        ran.setdefault(kit, []).append(corner)
    kits_run = "; ".join(f"{kit} at {', '.join(names)}" for kit, names in ran.items())
    lines = ["# WHIRL release 2: how much wire model each length class needs", ""]
    lines += [f"The whole timing study on {kits_run}: both cases (narrow, wide), both drivers, both resistivities "
              "(1 and 13.5 ohm cm) and the three length classes, every plan variant at the training lengths and the "
              "named model with the (3,2) ladder at the unseen lengths, each against the dense reference at the "
              "same transistor corner. The wires are the typical ones at every corner. A ratio is |model - reference| / max(5% of the reference, 2 ps), worst over "
              "driver delay, wire delay, load slew and clock-to-Q, both edges and both input transitions (30 and "
              "150 ps); a model passes at 1 or less. The figures of every bench are in `build/report/release2/"
              "figures.csv`, the histograms beside it. The method is in `doc/timing_study.rst`.", ""]

    lines += ["## Drivers", "",
              "Each named model below is the answer for these drivers. The drive is the least-squares slope of the "
              "50% delay against load over every load of our committed Liberty's table, at its first input "
              "transition at or above 30 ps; it reads an effective resistance, not the transistors' own.", ""]
    lines += _table(["kit", "cell", "output edge", "table transition (ps)", "delay slope (ohm)"],
                    [[d.kit, d.cell, d.edge, f"{d.transition_s * 1e12:g}", f"{d.ohms:.0f}"] for d in drive_list])

    lines += ["", "## Named model per group", "",
              "Named: the plan variant of fewest elements (element count in brackets) that passes every training "
              "length at the typical, slow and fast corners; a tie goes to the earlier one in the plan. Worst "
              "training: that model's worst ratio over the training lengths and the corners. Typical, slow and "
              "fast unseen: its worst ratio over the unseen lengths at that corner. (3,2) unseen: the finest "
              "planned ladder on the unseen lengths, worst over the corners. Reference: the reference's largest "
              "element count over the class at the typical corner. Extractor pi: the pi of the signal's own "
              "resistance and C_0, worst over every length of the class and the corners (a reported figure, "
              "never named). Where no variant passes at every corner, the row gives the variant whose worst "
              "ratio over the corners is least. A named model that misses an unseen length at the slow or fast "
              "corner is left out of the group's answer, which is then none, and stands on the printed list; "
              "its ratios stay in the row.", ""]
    lines += _table(["kit", "case", "driver", "ohm cm", "class", "named (elements)", "worst training",
                     "typical unseen", "slow unseen", "fast unseen", "(3,2) unseen", "reference elements",
                     "extractor pi"], answer_rows(results))

    lines += ["", "## Families", "",
              "At the typical corner, over the nine training lengths of the three classes (0.5 to 10 mm), where "
              "every variant ran: the "
              "shortest length at which any member of the family misses, its finest member (the one of most "
              "elements) and the shortest length at which that member passes.", ""]
    lines += _table(["kit", "case", "driver", "ohm cm", "family", "first miss of a member (mm)", "finest member",
                     "finest first passes (mm)"], family_rows(results))

    lines += ["", "## The extractor's pi", "",
              "The pi that an RC extractor writes for the route holds the signal's own resistance, without the "
              "shields in series, which carry the return current. Worst ratio over every length of each group at "
              "the typical corner, "
              "the length and figure where it falls, beside the Elmore pi of the loop resistance (R_dc) over the "
              "training lengths.", ""]
    lines += _table(["kit", "case", "driver", "ohm cm", "class", "extractor pi worst", "at (mm)", "figure",
                     "Elmore pi worst"], extractor_rows(results))

    lines += ["", "## Where inductance can matter", "",
              "The window of \"Figures of merit to characterize the importance of on-chip inductance\" (Ismail, "
              "Friedman and Neves): tr / (2 sqrt(LC)) < l < (2 / R) sqrt(L / C), here with R_dc, L_0 and C_0 per "
              "unit length and tr the fastest driver-output transition of the Elmore pi's bench at each length "
              "at the typical corner, "
              "at the Liberty header's slew thresholds (20 to 80%). A training length counts as inside where it "
              "lies in the window of its own tr. Beside it, the training lengths at which no RC-only model "
              "(both pi models, the RC ladders and rc_rule) passes at either resistivity. Agreement counts the "
              "training lengths where both say the same.", ""]
    lines += _table(["kit", "case", "driver", "upper bound (mm)", "lengths inside (mm)",
                     "no RC-only model passes (mm)", "agree"], window_rows(results))

    lines += ["", "## Error ratio histograms", "",
              "Counts of each plan variant's worst ratio at every length it ran, over every group and corner. A variant "
              "without silicon counts once for each resistivity, against that resistivity's reference.", ""]
    lines += histogram_tables(ratio_points(results))
    lines += [f"Images: {', '.join(f'`{path.name}`' for path in images)} in `build/report/release2/`.", ""]

    if timed is not None:
        lines += sta_sections(timed)

    lines += ["## Cost", "",
              "ngspice CPU-s per kit, corner and kind of bench, summed from the runs' own usage as the run "
              "cache holds it (a deck run in two parts counts both; a deck that ran again with its edges later "
              "counts its last run; variants of one network at a point share a deck, which counts once, under the "
              "earliest of them in the plan, and the rest count as benches of no CPU-s).", ""]
    lines += _table(["kit", "corner", "kind", "benches", "CPU-s"], cost_rows(results))
    if timed is not None:
        lines += ["", "The models that OpenSTA times ran at every length through the same cache. Their benches, those "
                  "the study had not run, and the ngspice CPU-s of each, as the cache holds them:", ""]
        lines += _table(["kit", "benches", "not in the study", "CPU-s", "CPU-s not in the study"],
                        sta_study.cost_rows(timed))
        lines += ["", f"OpenSTA ran {timed.sta_runs} processes, one a SPEF, calculator and input transition, in "
                  f"{timed.seconds['opensta']:.0f} s ({timed.sta_cpu_s:.0f} CPU-s), and the whole stage with the "
                  f"models' runs took {timed.seconds['all']:.0f} s.", ""]

    lines += ["", "## Misses", ""]
    if verdict_.failures:
        lines += ["The run fails on:", ""] + [f"- {failure}" for failure in verdict_.failures] + [""]
    if verdict_.pending:
        lines += ["On the printed list (`signoff/pending`):", ""]
        lines += [f"- `{key}` {reason}" for key, reason in sorted(verdict_.pending.items())] + [""]
    if not verdict_.failures and not verdict_.pending:
        lines += ["None: every named model passed its unseen lengths, and every class's reference and peer held.", ""]
    return "\n".join(lines) + "\n"


def run(out: str | Path = "build/report", jobs: int | None = None, committed: str | Path = "report",
        kit_names=BUILT_KITS, command: str = "make study", commit: str | None = None) -> int:
    """The whole study of every built kit, its report and its short committed copy; 1 where the gate fails.
    commit names the run's commit, taken before any report of the run is written."""
    out = Path(out) / "release2"
    out.mkdir(parents=True, exist_ok=True)
    results = study.run_study(kit_names, study.WHOLE_STUDY, jobs=jobs, progress=study.ProgressPrinter())
    verdict_ = verdict(results)
    verdict_.failures += study.corner_point_check(results)
    timed = sta_study.run(typical(results), study.WHOLE_STUDY, jobs=jobs)
    failures, pending = sta_study.verdict(timed)
    verdict_.failures += failures + sta_study.long_point_check(timed)
    verdict_.pending.update(pending)
    print(f"OpenSTA over the whole study took {timed.seconds['all']:.0f} s, {timed.seconds['ngspice']:.0f} s of it "
          f"in the models' own runs")
    drive_list = [drive for kit in kit_names for drive in drives(kit)]
    images = histogram_images(ratio_points(results), out)
    with open(out / "figures.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=CSV_COLUMNS)
        writer.writeheader()
        writer.writerows(csv_rows(results))
    with open(out / "sta_figures.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=sta_study.CSV_COLUMNS)
        writer.writeheader()
        writer.writerows(sta_study.csv_rows(timed))
    body = render(results, verdict_, drive_list, images, timed)
    (out / "release2.md").write_text(body)
    path = write_committed(body, committed, "release2.md", "whirl/release2.py", commit, command)
    print(f"wrote {out / 'release2.md'}, {out / 'figures.csv'}, {out / 'sta_figures.csv'} and {path}")
    for key, reason in sorted(verdict_.pending.items()):
        print(f"pending: {key} {reason}")
    for failure in verdict_.failures:
        print(f"study failed: {failure}")
    return 0 if verdict_.passed else 1
