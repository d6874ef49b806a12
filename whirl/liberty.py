"""Liberty libraries of the characterized cells, one per kit and corner."""

from __future__ import annotations

import json
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, corners, spice
from .cells import CellError, CellSpec
from .kits import pdk_root

CELL_LEF = {
    "sky130A": "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
    "ihp-sg13g2": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
}
# each library's name ends in its corner's process: whirl_sky130A_tt, whirl_sg13g2_ss
LIBRARY_NAMES = {"sky130A": "whirl_sky130A", "ihp-sg13g2": "whirl_sg13g2"}

# power and ground pins: name, pg_type and the voltage they carry
PG_PINS = {
    "sky130A": (("VPWR", "primary_power", "VPWR"), ("VGND", "primary_ground", "VGND"),
                ("VPB", "nwell", "VPWR"), ("VNB", "pwell", "VGND")),
    "ihp-sg13g2": (("VDD", "primary_power", "VDD"), ("VSS", "primary_ground", "VSS")),
}

TIME_UNIT_S = 1e-9
CAPACITANCE_UNIT_F = 1e-12
ENERGY_UNIT_J = 1e-12  # capacitive load unit times volt squared
LEAKAGE_UNIT_W = 1e-9


def cell_area_um2(kit: str, cell: str, path=None) -> float:
    """Area from the SIZE of the cell's MACRO in the kit LEF."""
    path = Path(path) if path else pdk_root() / CELL_LEF[kit]
    if not path.is_file():
        raise CellError(f"{path}: LEF file not found")
    inside = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["END"] and words[1:2] == [cell]:
            break
        elif inside and words[:1] == ["SIZE"]:
            match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            try:
                width, height = float(match.group(1)), float(match.group(2))
            except (AttributeError, ValueError):
                raise CellError(f"{path}:{number}: SIZE of {cell} is not 'SIZE w BY h ;'") from None
            if width <= 0 or height <= 0:
                raise CellError(f"{path}:{number}: SIZE of {cell} is not positive")
            return width * height
    raise CellError(f"{path}: no SIZE of MACRO {cell}")


@dataclass
class CellData:
    spec: CellSpec
    area_um2: float
    arcs: cells.Refined
    constraints: dict  # Search to seconds
    leakage: dict  # State to watts
    pins: dict  # input pin to farads
    times: dict = field(default_factory=dict)  # part to seconds of wall time


def library_name(corner: corners.Corner) -> str:
    return f"{LIBRARY_NAMES[corner.kit]}_{corner.process}"


def characterize_library(kit: str, jobs: int | None = None, root=None, at: cells.Conditions | None = None,
                         names=None) -> list[CellData]:
    """Every cell of the kit, its parts run side by side.

    The parts (each cell's arcs, the flip-flop's constraints, and the pins and leakage of each
    cell) run at once and share `jobs` ngspice processes, so that no core waits while one part
    runs the last decks of a round.
    """
    at = at or cells.conditions(kit)
    specs = cells.cell_specs(kit)
    if names is not None:
        unknown = sorted(set(names) - {spec.name for spec in specs})
        if unknown:
            raise CellError(f"{kit} has no characterized cell {', '.join(unknown)}")
        specs = tuple(spec for spec in specs if spec.name in names)
    jobs = jobs or spice.available_cores()
    tasks = {}
    for spec in specs:
        tasks[(spec.name, "arcs")] = (cells.characterize_arcs, spec)
        if spec.checks:
            tasks[(spec.name, "constraints")] = (cells.characterize_constraints, spec)
        tasks[(spec.name, "pins")] = (cells.characterize_pin_capacitance, spec)
        tasks[(spec.name, "leakage")] = (cells.characterize_leakage, spec)

    def run(key):
        function, spec = tasks[key]
        start = time.perf_counter()
        return function(kit, spec, at, jobs=jobs, root=root), time.perf_counter() - start

    # the longest parts first, so that their decks queue ahead of the short ones
    order = sorted(tasks, key=lambda key: ("constraints", "arcs", "leakage", "pins").index(key[1]))
    with cells.shared_slots(jobs), ThreadPoolExecutor(max_workers=len(tasks)) as parts:
        futures = {key: parts.submit(run, key) for key in order}
        done = {key: future.result() for key, future in futures.items()}
    out = []
    for spec in specs:
        times = {part: done[(spec.name, part)][1] for part in ("arcs", "constraints", "pins", "leakage")
                 if (spec.name, part) in done}
        constraints = done[(spec.name, "constraints")][0] if spec.checks else {}
        out.append(CellData(spec, cell_area_um2(kit, spec.name), done[(spec.name, "arcs")][0], constraints,
                            done[(spec.name, "leakage")][0], done[(spec.name, "pins")][0], times))
    return out


def split_misses(datas: list[CellData]) -> tuple[list[CellData], list[str]]:
    """Cells whose every table meets its bound between points, and a line for each miss of the others.

    The grid refinement is an accuracy check of our own, so a cell with a table that still misses
    once its axis is full is left out of the library.
    """
    kept, lines = [], []
    for data in datas:
        if not data.arcs.misses:
            kept.append(data)
            continue
        grid = f"{len(data.arcs.xs)} transitions by {len(data.arcs.ys)} loads"
        for figure, point, ratio in data.arcs.misses:
            lines.append(f"{data.spec.name} left out of the library: {figure.replace('|', ' ')} at "
                         f"{point[0] * 1e12:.4g} ps and {point[1] * 1e15:.4g} fF lies {ratio:.3f} times its "
                         f"allowance from the interpolation, with the grid full at {grid}")
    return kept, lines


# tables

def summary(datas: list[CellData], kept: list[CellData], corner: corners.Corner) -> dict:
    """What the corner table reads of a characterization: each cell's grid, its worst judged point, and
    whether it was kept."""
    out = {"kit": corner.kit, "corner": corner.name, "process": corner.process, "cells": {}}
    for data in datas:
        worst = max(data.arcs.worst.items(), key=lambda item: item[1][0], default=None)
        out["cells"][data.spec.name] = {
            "kept": data in kept,
            "transitions": len(data.arcs.xs),
            "loads": len(data.arcs.ys),
            "worst_point": None if worst is None else worst[1][0],
            "worst_table": None if worst is None else worst[0].split("|", 1)[1].replace("|", " "),
            "misses": [[figure.replace("|", " "), ratio] for figure, _, ratio in data.arcs.misses],
            "seconds": data.times,
        }
    return out


def write_summary(path: Path, datas: list[CellData], kept: list[CellData], corner: corners.Corner) -> Path:
    target = path.with_name("summary.json")
    target.write_text(json.dumps(summary(datas, kept, corner), indent=1, sort_keys=True) + "\n")
    return target


def time_table(data: CellData, label: str, table: str) -> list[list[float]]:
    name = f"time|{label}|{table}"
    return [[data.arcs.known[(x, y)][name] for y in data.arcs.ys] for x in data.arcs.xs]


def mean_leakage(data: CellData) -> float:
    return sum(data.leakage.values()) / len(data.leakage)


def internal_energy(data: CellData, vdd: float, loaded: str, segment: str, rising: bool, x: float, y: float) -> float:
    """Energy from the supply over a segment, less leakage over it and, where the output rises, the load's C V^2."""
    figures = data.arcs.known[(x, y)]
    energy = figures[f"energy|{loaded}|{segment}"] - mean_leakage(data) * figures[f"length|{loaded}|{segment}"]
    if rising:
        energy -= y * vdd * vdd
    return energy


def arc_segments(spec: CellSpec, arc: cells.Arc) -> dict[str, str]:
    """Segment that times the arc, for each of its edges."""
    plan = cells.program(spec)
    return {edge: plan.segments[number].name for (timed, edge), number in cells.timed_segments(spec, plan).items()
            if timed == arc}


def quiet_segments(spec: CellSpec) -> dict[tuple[str, str], str]:
    """Segments in which an input moves at its table transition and no output does: (pin, edge) to name."""
    plan = cells.program(spec)
    levels, out = plan.outputs, {}
    for segment in plan.segments:
        if levels is not None and not segment.fast and not cells.changes(levels, segment):
            out.setdefault((segment.pin, segment.edge), segment.name)
        levels = dict(segment.levels)
    return out


# writing

def _number(value: float) -> str:
    return f"{value:.6g}"


def _row(values) -> str:
    return ", ".join(_number(value) for value in values)


def _table(kind: str, template: str, rows, indent: str) -> list[str]:
    lines = [f"{indent}{kind} ({template}) {{", f'{indent}  values ( \\']
    for number, row in enumerate(rows):
        end = ", \\" if number < len(rows) - 1 else " \\"
        lines.append(f'{indent}    "{_row(row)}"{end}')
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def _index(values, unit) -> str:
    return _row(value / unit for value in values)


def header_lines(kit: str, command: str, names: list[str], at: cells.Conditions, part: str = "") -> list[str]:
    header, corner = at.header, at.corner
    name = library_name(corner) + (f"_{part}" if part else "")
    vdd = at.vdd
    lines = [
        "/*",
        f" * {name}: {', '.join(names)} at the {corner.name} corner of {kit}",
        f" * ({vdd:g} V, {at.temperature:g} C, models {corner.section}), characterized with ngspice on the kit's SPICE netlists.",
        " * Generated by whirl/liberty.py; do not edit.",
        f" * Command: {command}",
        " */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_voltage : {_number(vdd)};",
        f"  nom_temperature : {_number(at.temperature)};",
    ]
    for attribute, field_name in (("input_threshold_pct", "input_threshold"), ("output_threshold_pct", "output_threshold"),
                                  ("slew_lower_threshold_pct", "slew_lower"), ("slew_upper_threshold_pct", "slew_upper")):
        for edge in ("rise", "fall"):
            lines.append(f"  {attribute}_{edge} : {_number(100 * getattr(header, field_name)[edge])};")
    lines += [
        f"  slew_derate_from_library : {_number(header.slew_derate)};",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        f"  operating_conditions ({corner.process}) {{",
        "    process : 1;",
        f"    voltage : {_number(vdd)};",
        f"    temperature : {_number(at.temperature)};",
        "  }",
        f"  default_operating_conditions : {corner.process};",
    ]
    for supply in dict.fromkeys(voltage for _, _, voltage in PG_PINS[kit]):
        level = 0.0 if supply in ("VGND", "VSS") else vdd
        lines.append(f"  voltage_map ({supply}, {_number(level)});")
    return lines


def cell_lines(kit: str, data: CellData, vdd: float) -> list[str]:
    spec = data.spec
    xs, ys = data.arcs.xs, data.arcs.ys
    short = spec.name
    power, ground = PG_PINS[kit][0][0], PG_PINS[kit][1][0]
    lines = [f"  cell ({spec.name}) {{", f"    area : {_number(data.area_um2)};",
             f"    cell_leakage_power : {_number(mean_leakage(data) / LEAKAGE_UNIT_W)};"]
    for state, watts in data.leakage.items():
        lines += ["    leakage_power () {", f'      when : "{state.when(spec)}";',
                  f"      value : {_number(watts / LEAKAGE_UNIT_W)};", "    }"]
    for name, pg_type, supply in PG_PINS[kit]:
        lines += [f"    pg_pin ({name}) {{", f"      pg_type : {pg_type};", f"      voltage_name : {supply};", "    }"]
    if spec.clock:
        ff = ['    ff (IQ, IQN) {', f'      next_state : "D";', f'      clocked_on : "{spec.clock}";']
        if spec.clear:
            ff.append(f'      clear : "!{spec.clear}";')
        lines += ff + ["    }"]

    # inputs
    quiet = quiet_segments(spec)
    small = ys[0]
    for pin in spec.inputs:
        lines += [f"    pin ({pin}) {{", "      direction : input;", f"      related_power_pin : {power};",
                  f"      related_ground_pin : {ground};",
                  f"      capacitance : {_number(data.pins[pin] / CAPACITANCE_UNIT_F)};",
                  f"      max_transition : {_number(xs[-1] / TIME_UNIT_S)};"]
        if pin == spec.clock:
            lines.append("      clock : true;")
        pin_power = [(edge, quiet[(pin, edge)]) for edge in ("rise", "fall") if (pin, edge) in quiet]
        if pin_power:
            lines.append("      internal_power () {")
            for edge, segment in pin_power:
                values = [internal_energy(data, vdd, spec.outputs[0], segment, False, x, small) / ENERGY_UNIT_J for x in xs]
                lines += [f"        {edge}_power ({short}_pin_power) {{", f'          values ("{_row(values)}");', "        }"]
            lines.append("      }")
        for check in spec.checks:
            if check.pin != pin:
                continue
            found = {(search.edge, search.data, search.clock): value for search, value in data.constraints.items()
                     if search.check == check}
            grid = cells.CONSTRAINT_TRANSITIONS[kit]
            lines += ["      timing () {", f'        related_pin : "{check.related}";',
                      f"        timing_type : {check.timing_type};"]
            for edge in check.edges:
                rows = [[found[(edge, data_transition, clock)] / TIME_UNIT_S for clock in grid] for data_transition in grid]
                lines += _table(f"{edge}_constraint", f"{short}_constraint", rows, "        ")
            lines.append("      }")
        lines.append("    }")

    # outputs
    for pin, function in spec.functions:
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";',
                  f"      related_power_pin : {power};", f"      related_ground_pin : {ground};",
                  f"      max_capacitance : {_number(ys[-1] / CAPACITANCE_UNIT_F)};"]
        for arc in spec.arcs:
            if arc.pin != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{arc.related}";',
                      f"        timing_sense : {arc.timing_sense};", f"        timing_type : {arc.timing_type};"]
            if arc.when:
                lines.append(f'        when : "{arc.condition}";')
            for edge in ("rise", "fall"):
                if edge not in arc.edges:
                    continue
                delay, transition = cells.TABLE_NAMES[edge]
                lines += _table(delay, f"{short}_delay", [[value / TIME_UNIT_S for value in row]
                                                         for row in time_table(data, arc.label, delay)], "        ")
                lines += _table(transition, f"{short}_delay", [[value / TIME_UNIT_S for value in row]
                                                              for row in time_table(data, arc.label, transition)], "        ")
            lines.append("      }")
        # the energy of an event goes to the first output, measured with the load on it
        if pin == spec.outputs[0]:
            for arc in spec.arcs:
                if arc.pin != pin or not arc.power:
                    continue
                segments = arc_segments(spec, arc)
                lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
                for edge in ("rise", "fall"):
                    if edge not in segments:
                        continue
                    rows = [[internal_energy(data, vdd, pin, segments[edge], edge == "rise", x, y) / ENERGY_UNIT_J
                             for y in ys] for x in xs]
                    lines += _table(f"{edge}_power", f"{short}_power", rows, "        ")
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def template_lines(kit: str, data: CellData) -> list[str]:
    short = data.spec.name
    xs, ys = data.arcs.xs, data.arcs.ys
    lines = [
        f"  lu_table_template ({short}_delay) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_index(xs, TIME_UNIT_S)}");',
        f'    index_2 ("{_index(ys, CAPACITANCE_UNIT_F)}");',
        "  }",
        f"  power_lut_template ({short}_power) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_index(xs, TIME_UNIT_S)}");',
        f'    index_2 ("{_index(ys, CAPACITANCE_UNIT_F)}");',
        "  }",
    ]
    if quiet_segments(data.spec):
        lines += [
            f"  power_lut_template ({short}_pin_power) {{",
            "    variable_1 : input_transition_time;",
            f'    index_1 ("{_index(xs, TIME_UNIT_S)}");',
            "  }",
        ]
    if data.spec.checks:
        grid = cells.CONSTRAINT_TRANSITIONS[kit]
        lines += [
            f"  lu_table_template ({short}_constraint) {{",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{_index(grid, TIME_UNIT_S)}");',
            f'    index_2 ("{_index(grid, TIME_UNIT_S)}");',
            "  }",
        ]
    return lines


def library_text(kit: str, datas: list[CellData], command: str, at: cells.Conditions | None = None,
                 part: str = "") -> str:
    at = at or cells.conditions(kit)
    lines = header_lines(kit, command, [data.spec.name for data in datas], at, part)
    for data in datas:
        lines += template_lines(kit, data)
    for data in datas:
        lines += cell_lines(kit, data, at.vdd)
    lines.append("}")
    return "\n".join(lines) + "\n"


def library_path(kit: str, root="build/lib", corner: corners.Corner | None = None, part: str = "") -> Path:
    """build/lib/KIT_PROCESS/NAME.lib; a part of the library (the drivers) adds its name to both."""
    corner = corner or corners.corner(kit)
    tag = f"_{part}" if part else ""
    return Path(root) / f"{kit}_{corner.process}{tag}" / f"{library_name(corner)}{tag}.lib"
