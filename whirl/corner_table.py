"""The table of corners: each library written, its grids and worst points, and its sign-off figures."""

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import corners

# a table entry's allowance, as the study's pass mark
ARC_SHARE, ARC_FLOOR_PS = 0.05, 2.0


class TableError(RuntimeError):
    pass


def arc_ratio(item: dict) -> float:
    """A delay or slew item's table entry against the nearest of its ngspice side states, over 5% of
    that state or 2 ps. Where a pin's other inputs give several states, the sign-off simulates each,
    and the table stands for one of them."""
    table, values = item.get("table_ps"), item.get("ngspice_ps")
    if not isinstance(table, (int, float)) or not isinstance(values, list) or not values or \
            not all(isinstance(value, (int, float)) for value in values):
        raise TableError(f"arc item {item.get('name')!r} has no table_ps and ngspice_ps")
    return min(abs(table - value) / max(ARC_SHARE * abs(value), ARC_FLOOR_PS) for value in values)


def worst_arc(report: dict, corner: str) -> tuple[float, str]:
    """Largest ratio over the delay and slew items of one corner, with the item's name."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise TableError("the sign-off report has no arcs items") from None
    found = []
    for item in items:
        parts = str(item.get("name", "")).split("/") if isinstance(item, dict) else []
        # cell/corner/kind/arc/edge, and /between for a point between the grid's
        if len(parts) >= 5 and parts[1] == corner and parts[2] in ("delay", "slew"):
            found.append((arc_ratio(item), item["name"]))
    if not found:
        raise TableError(f"the sign-off report has no delay or slew item at corner {corner}")
    return max(found, key=lambda pair: pair[0])


def kit_median(report: dict, corner: str) -> float:
    name = f"kit_median_error_{corner}_plain_pct"
    value = report.get("figures", {}).get(name)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"the sign-off report gives no {name}")
    return float(value)


def worst_over(values: dict[str, float]) -> tuple[str, float]:
    """The corner of the largest value; the first given wins a tie."""
    if not values:
        raise TableError("no corners to take the worst over")
    corner = max(values, key=lambda key: values[key])
    return corner, values[corner]


@dataclass(frozen=True)
class Row:
    kit: str
    corner: str
    library: str
    kept: list[str]
    left_out: list[str]
    grids: dict[str, str]  # cell to transitions by loads
    worst_point: tuple[float, str]
    median_pct: float
    arc: tuple[float, str]


def row(library: Path, signoff_root: Path) -> Row:
    summary_path = library.parent / "summary.json"
    if not summary_path.is_file():
        raise TableError(f"{summary_path}: no characterization summary beside {library.name}")
    summary = json.loads(summary_path.read_text())
    corner = corners.corner(summary["kit"], summary["corner"])
    part = "" if corner.typical else ("drivers" if library.parent.name.endswith("_drivers") else "corners")
    report_path = signoff_root / corners.signoff_config(corner.kit, part) / "report.json"
    if not report_path.is_file():
        raise TableError(f"{report_path}: the sign-off report of {library.name} is missing; run signoff first")
    report = json.loads(report_path.read_text())
    cells = summary["cells"]
    points = {name: (cell["worst_point"], f"{name} {cell['worst_table']}") for name, cell in cells.items()
              if cell["kept"] and cell["worst_point"] is not None}
    if not points:
        raise TableError(f"{summary_path}: no cell was kept")
    return Row(corner.kit, corner.name, library.name, [name for name, cell in cells.items() if cell["kept"]],
               [name for name, cell in cells.items() if not cell["kept"]],
               {name: f"{cell['transitions']} x {cell['loads']}" for name, cell in cells.items()},
               max(points.values()), kit_median(report, corner.process), worst_arc(report, corner.process))


def table(lib_root="build/lib", signoff_root="build/signoff") -> list[Row]:
    libraries = sorted(Path(lib_root).glob("*/*.lib"))
    if not libraries:
        raise TableError(f"{lib_root}: no library written")
    return [row(path, Path(signoff_root)) for path in libraries]


def lines(rows: list[Row]) -> list[str]:
    out = ["| kit | corner | library | cells kept | grids | worst point | kit median (%) | worst arc |",
           "|---|---|---|---|---|---|---|---|"]
    for item in rows:
        kept = ", ".join(item.kept) + (f"; left out {', '.join(item.left_out)}" if item.left_out else "")
        grids = ", ".join(f"{name} {grid}" for name, grid in item.grids.items())
        out.append(f"| {item.kit} | {item.corner} | {item.library} | {kept} | {grids} | "
                   f"{item.worst_point[0]:.3f} ({item.worst_point[1]}) | {item.median_pct:.2f} | "
                   f"{item.arc[0]:.3f} ({item.arc[1]}) |")
    for kit in dict.fromkeys(item.kit for item in rows):
        mine = [item for item in rows if item.kit == kit]
        arc = worst_over({f"{item.corner} {item.library}": item.arc[0] for item in mine})
        median = worst_over({f"{item.corner} {item.library}": item.median_pct for item in mine})
        out.append(f"\n{kit}: worst arc over its corners {arc[1]:.3f} ({arc[0]}), largest kit median "
                   f"{median[1]:.2f}% ({median[0]})")
    return out
