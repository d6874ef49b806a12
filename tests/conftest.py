import os
from pathlib import Path

# one BLAS thread a process, as for ngspice; set before numpy is first imported
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import pytest  # noqa: E402

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def pending_rows():
    rows = {}
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


def listed_miss(key: str, passed: bool, figure: str):
    """A check that misses must stand in signoff/pending under its key with its measured figure, and leave it once it passes."""
    rows = pending_rows()
    if passed:
        assert key not in rows, f"{key} passes now ({figure}), so its row must leave signoff/pending"
    else:
        assert key in rows, f"{key} misses ({figure}) and is not listed in signoff/pending"
        assert figure in rows[key], f"{key} misses with {figure}, which its pending row does not state: {rows[key]}"


@pytest.fixture(scope="session")
def stack():
    """The sky130A typical stack, read from the kit."""
    from whirl.kits import read_stack

    return read_stack("sky130A")
