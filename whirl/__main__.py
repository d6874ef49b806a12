"""Command line: python -m whirl bench NAME --kit KIT, pi-search, long-search, settle, lib, clock-to-q, johnson-path (each --kit KIT), map LIB, study."""

from __future__ import annotations

import argparse
import sys

from . import cells, corners, devices, kits, proof, spice
from .clock_to_q import CheckError as ClockToQError
from .study import StudyError
from .testbench import MeasureError

BENCHES = ("ac_proof", "timing", "pi_delay", "sta", "corner_points")


def bench_ac_proof(kit: str, corner: str, jobs: int | None) -> int:
    stack = kits.read_stack(kit, corner)
    f_top = devices.cutoff_frequency(kit, jobs=jobs)
    results = proof.run_proof(stack, f_top, jobs=jobs)
    print(f"# ac_proof on {kit}, {corner} interconnect: fT {f_top / 1e9:.2f} GHz from our ngspice run")
    for result in results:
        line = result.line
        worst = "  ".join(f"{q.upper()} {100 * result.worst(q):.3f}%" for q in ("r", "l", "c", "g"))
        print(
            f"# {line.case} at {line.resistivity_ohm_cm:g} ohm cm: orders (Z {line.choice.z.order}, Y {line.choice.y.order}),"
            f" {line.sections} sections over {line.length_m * 1e6:.1f} um, worst {worst}"
        )
        for note in line.choice.notes:
            print(f"#   {note}")
    for quantity, worst in proof.worst_errors(results).items():
        print(f"{quantity}_err_pct = {100 * worst:.4f}")
    return 0


def _print_figures(figures: dict, comments: list[str], missing: list[str]) -> int:
    for line in comments:
        print(f"# {line}")
    for line in missing:
        print(f"# not computed: {line}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 1 if missing else 0


def bench_timing(kit: str, jobs: int | None) -> int:
    from . import study

    corner = study.signoff_corner(kit)
    results = study.run_sample(kit, jobs=jobs)
    figures, comments, missing = study.timing_figures(results[corner.name])
    print(f"# the CI sample ran at {', '.join(results)}; each group names its model over all of them, and the "
          f"figures below are those of {corner.name}")
    return _print_figures(figures, comments, missing)


def bench_pi_delay(kit: str, jobs: int | None) -> int:
    from . import study

    corner = study.signoff_corner(kit)
    ratio, comments = study.pi_delay(kit, jobs=jobs, corner=corner)
    return _print_figures({"err_ratio": ratio}, [f"pi points at {corner.label}"] + comments, [])


def bench_corner_points(kit: str, jobs: int | None) -> int:
    from . import study

    corner = study.signoff_corner(kit)
    ratio, comments = study.corner_points(kit, corner, jobs=jobs)
    return _print_figures({"unseen_err_ratio": ratio}, [f"corner points at {corner.label}"] + comments, [])


def bench_sta(kit: str, jobs: int | None) -> int:
    from . import dcalc, study
    from .mapping import MappingError

    corner = study.signoff_corner(kit)
    if not corner.typical:
        print(f"sta bench failed: it times our committed library of the typical corner, and the sign-off asks for "
              f"{corner.label}", file=sys.stderr)
        return 1
    try:
        figures, comments, missing = dcalc.run(kit, jobs=jobs)
    except MappingError as error:
        print(f"sta bench failed: {error}", file=sys.stderr)
        return 1
    return _print_figures(figures, comments, missing)


def pi_search(kit: str, jobs: int | None) -> int:
    from . import study

    columns = ("kit", "driver", "case", "resistivity_ohm_cm", "length_mm", "elmore_ratio", "moment_matched_ratio", "swapped_ratio")
    print(",".join(columns))
    for row in study.pi_search(kit, jobs=jobs):
        print(",".join(f"{row[name]:.4f}" if isinstance(row[name], float) and name.endswith("ratio") else f"{row[name]:g}"
                       if isinstance(row[name], float) else str(row[name]) for name in columns))
    return 0


def long_search(kit: str, jobs: int | None) -> int:
    from . import study

    rows, chosen = study.long_search(kit, jobs=jobs)
    print(f"# {study.LONG_MODEL} against the reference: the least wire delay over every edge and transition, "
          f"and the pi_delay ratio")
    for row in rows:
        mark = "  <- long point" if row is chosen else ""
        print(f"# {row['driver']} {row['case']} {row['resistivity_ohm_cm']:g} ohm cm {row['length_mm']:g} mm: "
              f"wire {row['wire_ps']:.2f} ps, ratio {row['ratio']:.4f} ({row['figure']}){mark}")
    if chosen is None:
        print(f"no length of the long class holds a wire delay above {study.LONG_WIRE_S * 1e12:g} ps with a "
              "passing Elmore pi", file=sys.stderr)
        return 1
    print("kit,driver,case,resistivity_ohm_cm,length_mm,elmore_wire_ps,elmore_ratio")
    print(f"{kit},{chosen['driver']},{chosen['case']},{chosen['resistivity_ohm_cm']:g},{chosen['length_mm']:g},"
          f"{chosen['wire_ps']:.2f},{chosen['ratio']:.4f}")
    return 0


def settle(kit: str, case: str, reference: float | None, jobs: int | None, corner_name: str = corners.TYPICAL) -> int:
    from . import study

    corner = corners.corner(kit, corner_name)
    rows = study.settle_run(kit, jobs=jobs, case=case, reference=reference, corner=corner)
    print(f"# settle run at {corner.label}")
    for row in rows:
        print(f"# {case} {row.model} {row.driver} {row.length_mm:g} mm, {row.edge.clock} {row.edge.transition_ps:g} ps: "
              f"{row.node} settled after {row.seconds * 1e12:.1f} ps")
    for driver, lines in study.settle_coefficients(rows).items():
        for clock, (intercept, slope) in lines.items():
            print(f"{driver}_{clock}_ns = {intercept:.4f} + {slope:.4f} L")
    return 0


def characterize(kit: str, out: str, jobs: int | None, corner_name: str = corners.TYPICAL, part: str = "") -> int:
    from . import liberty

    at = cells.conditions(kit, corners.corner(kit, corner_name))
    corner = at.corner
    names = tuple(cells.roles(kit).drivers.values()) if part == "drivers" else None
    datas = liberty.characterize_library(kit, jobs=jobs, at=at, names=names)
    for data in datas:
        spec = data.spec
        times = ", ".join(f"{part} {seconds:.0f} s" for part, seconds in data.times.items())
        print(f"# {spec.name}: {len(data.arcs.xs)} transitions by {len(data.arcs.ys)} loads after "
              f"{data.arcs.rounds} rounds, {len(data.arcs.known)} points simulated; parts done after {times}")
        for figure, (ratio, point) in sorted(data.arcs.worst.items()):
            _, label, table = figure.split("|")
            print(f"#   {label} {table}: worst point {ratio:.3f} of its allowance, at "
                  f"{point[0] * 1e12:.4g} ps and {point[1] * 1e15:.4g} fF")
    kept, misses = liberty.split_misses(datas)
    path = liberty.library_path(kit, out, corner, part)
    path.parent.mkdir(parents=True, exist_ok=True)
    command = f"python3 -m whirl lib --kit {kit}" + ("" if corner.typical else f" --corner {corner.name}")
    command += f" --part {part}" if part else ""
    path.write_text(liberty.library_text(kit, kept, command, at, part))
    liberty.write_summary(path, datas, kept, corner)
    print(f"# wrote {path} with {len(kept)} of {len(datas)} cells, and summary.json beside it")
    for line in misses:
        print(f"grid miss: {line}", file=sys.stderr)
    if misses and not corner.typical:
        # the sign-off holds a cell left out to its row in signoff/pending
        print(f"# {len(misses)} tables miss at the {corner.name} corner, so their cells are left out of {path.name}",
              file=sys.stderr)
        return 0
    return 1 if misses else 0


def johnson_path(kit: str, lib: str | None, corner_name: str = corners.TYPICAL) -> int:
    from . import johnson_path as path_check
    from .mapping import MappingError

    try:
        return path_check.run(kit, lib, cells.conditions(kit, corners.corner(kit, corner_name)))
    except MappingError as error:
        print(f"Johnson counter path check failed: {error}", file=sys.stderr)
        return 1


def map_library(paths: list[str]) -> int:
    from . import mapping

    status = 0
    for path in paths:
        try:
            result = mapping.map_any(path)
        except mapping.MappingError as error:
            print(f"mapping onto {path} failed: {error}", file=sys.stderr)
            status = 1
            continue
        design = "Johnson counter" if result.flip_flops else "inverter and buffer chain"
        print(f"# {design} mapped onto {path}: {result.cells}; OpenSTA {result.startpoint} to {result.endpoint}, "
              f"arrival {result.arrival} ns, slack {result.slack}")
    return status


def corner_rows(lib_root: str, signoff_root: str) -> int:
    from . import corner_table

    try:
        rows = corner_table.table(lib_root, signoff_root)
    except corner_table.TableError as error:
        print(f"corner table failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(corner_table.lines(rows)))
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="whirl")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="run one bench and print its figures as name = value")
    bench.add_argument("name", choices=BENCHES)
    bench.add_argument("--kit", required=True)
    bench.add_argument("--corner", default="typical", help="interconnect corner of the stack (sky130A: typical, hrhc, lrlc)")
    bench.add_argument("--jobs", type=int, default=None)
    search = commands.add_parser("pi-search", help="both pi models, the swapped moment-matched pi and the reference over the search lengths")
    search.add_argument("--kit", required=True)
    search.add_argument("--jobs", type=int, default=None)
    longer = commands.add_parser("long-search", help="the Elmore pi over the long class, for the sta bench's long point")
    longer.add_argument("--kit", required=True)
    longer.add_argument("--jobs", type=int, default=None)
    settling = commands.add_parser("settle", help="settle time of every node after every edge, and the window lines")
    settling.add_argument("--kit", required=True)
    settling.add_argument("--case", default="narrow", choices=("narrow", "wide"))
    settling.add_argument("--reference", type=float, default=None, metavar="OHM_CM",
                          help="settle the reference at this resistivity too, beside rc_16")
    settling.add_argument("--corner", default=corners.TYPICAL, help="transistor corner of the kit")
    settling.add_argument("--jobs", type=int, default=None)
    library = commands.add_parser("lib", help="characterize the kit's driver and load cells and write their Liberty")
    library.add_argument("--kit", required=True)
    library.add_argument("--jobs", type=int, default=None)
    library.add_argument("--out", default="build/lib")
    library.add_argument("--corner", default=corners.TYPICAL, help="transistor corner of the kit (sky130A: tt, ss, ff; "
                         "ihp-sg13g2: typ, slow, fast)")
    library.add_argument("--part", default="", choices=("", "drivers"), help="the kit's two drivers alone")
    clock = commands.add_parser("clock-to-q", help="hold the study's clock-to-Q to the sign-off's own simulation of our library")
    clock.add_argument("--kit", required=True)
    clock.add_argument("--jobs", type=int, default=None)
    clock.add_argument("--signoff", default="build/signoff", help="folder of the sign-off's run folders")
    clock.add_argument("--corner", default=corners.TYPICAL, help="transistor corner of the kit")
    path = commands.add_parser("johnson-path", help="hold OpenSTA's arrival at D of two Johnson counter paths to ngspice")
    path.add_argument("--kit", required=True)
    path.add_argument("--lib", default=None, help="library to map onto (the kit's committed library by default)")
    path.add_argument("--corner", default=corners.TYPICAL, help="transistor corner of the kit, which the library's must be")
    mapper = commands.add_parser("map", help="map the Johnson counter, or the inverter and buffer chain onto a library "
                                             "without a flip-flop, with Yosys and time it with OpenSTA")
    mapper.add_argument("libs", nargs="+")
    table = commands.add_parser("corners", help="the table of every library written with its sign-off figures")
    table.add_argument("--lib", default="build/lib")
    table.add_argument("--signoff", default="build/signoff")
    study = commands.add_parser("study", help="the release-1 proof and the whole timing study of every built kit, "
                                               "and their reports")
    study.add_argument("--jobs", type=int, default=None)
    study.add_argument("--out", default="build/report")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "clock-to-q":
            from . import clock_to_q

            return clock_to_q.run(arguments.kit, arguments.signoff, jobs=arguments.jobs,
                                  corner=corners.corner(arguments.kit, arguments.corner))
        if arguments.command == "johnson-path":
            return johnson_path(arguments.kit, arguments.lib, arguments.corner)
        if arguments.command == "map":
            return map_library(arguments.libs)
        if arguments.command == "corners":
            return corner_rows(arguments.lib, arguments.signoff)
        if arguments.command == "lib":
            return characterize(arguments.kit, arguments.out, arguments.jobs, arguments.corner, arguments.part)
        if arguments.command == "settle":
            return settle(arguments.kit, arguments.case, arguments.reference, arguments.jobs, arguments.corner)
        if arguments.command == "long-search":
            return long_search(arguments.kit, arguments.jobs)
        if arguments.command == "pi-search":
            return pi_search(arguments.kit, arguments.jobs)
        if arguments.command == "bench" and arguments.name == "timing":
            return bench_timing(arguments.kit, arguments.jobs)
        if arguments.command == "bench" and arguments.name == "pi_delay":
            return bench_pi_delay(arguments.kit, arguments.jobs)
        if arguments.command == "bench" and arguments.name == "corner_points":
            return bench_corner_points(arguments.kit, arguments.jobs)
        if arguments.command == "bench" and arguments.name == "sta":
            return bench_sta(arguments.kit, arguments.jobs)
        if arguments.command == "bench":
            return bench_ac_proof(arguments.kit, arguments.corner, arguments.jobs)
        from . import release2, report

        commit = report._commit()  # before either report changes a committed file
        first = report.release1(arguments.out, jobs=arguments.jobs, commit=commit)
        if first:
            return first
        return release2.run(arguments.out, jobs=arguments.jobs, commit=commit)
    except spice.SpiceError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    except ClockToQError as error:
        print(f"clock-to-Q check failed: {error}", file=sys.stderr)
        return 1
    except cells.CellError as error:
        print(f"characterization failed: {error}", file=sys.stderr)
        return 1
    except kits.KitError as error:
        print(f"kit error: {error}", file=sys.stderr)
        return 2
    except (StudyError, MeasureError) as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
