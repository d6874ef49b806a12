"""Command line: python -m whirl bench NAME --kit KIT, python -m whirl study."""

from __future__ import annotations

import argparse
import sys

from . import devices, kits, proof, spice

BENCHES = ("ac_proof",)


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


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="whirl")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="run one bench and print its figures as name = value")
    bench.add_argument("name", choices=BENCHES)
    bench.add_argument("--kit", required=True)
    bench.add_argument("--corner", default="typical", help="interconnect corner of the stack (sky130A: typical, hrhc, lrlc)")
    bench.add_argument("--jobs", type=int, default=None)
    study = commands.add_parser("study", help="run the release-1 proof of every built kit and write the report")
    study.add_argument("--jobs", type=int, default=None)
    study.add_argument("--out", default="build/report")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            return bench_ac_proof(arguments.kit, arguments.corner, arguments.jobs)
        from . import report

        return report.release1(arguments.out, jobs=arguments.jobs)
    except spice.SpiceError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    except kits.KitError as error:
        print(f"kit error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
