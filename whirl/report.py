"""Release-1 report: stack, fT, chosen orders and worst errors of every built kit."""

from __future__ import annotations

from pathlib import Path

from . import devices, kits, proof

BUILT_KITS = ("sky130A",)


def release1(out: str | Path, jobs: int | None = None) -> int:
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    text = ["# WHIRL release 1: synthesized lines against their targets", ""]
    for kit in BUILT_KITS:
        stack = kits.read_stack(kit)
        f_top = devices.cutoff_frequency(kit, jobs=jobs)
        results = proof.run_proof(stack, f_top, jobs=jobs)
        text += [f"## {kit}", "", f"fT of {devices.setup(kit).nmos}: {f_top / 1e9:.2f} GHz (our ngspice AC run, h21 = 1).", ""]
        text += ["| quantity | value | read from |", "|---|---|---|"]
        for name, value in (
            ("thickness (um)", stack.thickness_um),
            ("height (um)", stack.height_um),
            ("sheet resistance (ohm/sq)", stack.sheet_ohm),
            ("oxide permittivity", round(stack.permittivity, 4)),
            ("minimum width (um)", stack.min_width_um),
            ("minimum spacing (um)", stack.min_spacing_um),
        ):
            source = stack.sources.get(name.split(" (")[0].replace(" ", "_"), "")
            text.append(f"| {name} | {value:g} | {source} |")
        text += ["", "| case | ohm cm | orders (Z, Y) | sections | length (um) | R % | L % | C % | G % |", "|---|---|---|---|---|---|---|---|---|"]
        for result in results:
            line = result.line
            worst = " | ".join(f"{100 * result.worst(q):.3f}" for q in ("r", "l", "c", "g"))
            text.append(
                f"| {line.case} | {line.resistivity_ohm_cm:g} | ({line.choice.z.order}, {line.choice.y.order}) |"
                f" {line.sections} | {line.length_m * 1e6:.1f} | {worst} |"
            )
        text.append("")
    (out / "release1.md").write_text("\n".join(text))
    print(f"wrote {out / 'release1.md'}")
    return 0
