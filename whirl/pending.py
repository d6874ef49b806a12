"""The list of open items in signoff/pending."""

from __future__ import annotations

import re
from pathlib import Path

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"

# accuracy gates of the sign-off, which must never stand on the list
ACCURACY_SPECS = ("study_unseen", "corner_unseen", "pi_delay", "sta_dcalc", "sta_path", "sta_wire")
ACCURACY_CHECKS = ("arcs", "reference")
# and our own: the grid refinement of every table (whirl:grid_CELL), the timed paths of the Johnson
# counter against ngspice (whirl:johnson_path_KIT), their power to show swapped rise and fall tables
# (whirl:johnson_swap_KIT) and the timing benches' steps against 1 ps (whirl:step_control_KIT)
OWN_ACCURACY_PREFIXES = ("grid_", "johnson_path", "johnson_swap", "step_control")

KEY = re.compile(r"[A-Za-z0-9_*.\-]+(:[A-Za-z0-9_*./\-]+)+")


class PendingError(ValueError):
    pass


def rows(path=None) -> dict[str, str]:
    """Key to reason of every row; a row without a well-formed key or a reason is an error."""
    path = Path(path or PENDING)
    if not path.is_file():
        raise PendingError(f"{path}: the list of open items is missing")
    found: dict[str, str] = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not KEY.fullmatch(key):
            raise PendingError(f"{path}:{number}: garbled key {key!r}")
        if not reason.strip():
            raise PendingError(f"{path}:{number}: row {key} gives no reason")
        if key in found:
            raise PendingError(f"{path}:{number}: row {key} is listed twice")
        found[key] = reason.strip()
    return found


def accuracy_rows(listed: dict[str, str]) -> list[str]:
    """Keys that hold an accuracy gate: a spec row of ACCURACY_SPECS, an arcs or reference check, or
    one of our own accuracy checks."""
    flagged = []
    for key in listed:
        parts = key.split(":")
        check = parts[1] if len(parts) > 1 else ""
        if check == "spec" and len(parts) > 2 and parts[2] in ACCURACY_SPECS:
            flagged.append(key)
        elif check in ACCURACY_CHECKS or check.startswith(OWN_ACCURACY_PREFIXES):
            flagged.append(key)
    return flagged
