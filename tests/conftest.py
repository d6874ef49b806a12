import os

# one BLAS thread a process, as for ngspice; set before numpy is first imported
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import pytest  # noqa: E402


def pending_rows():
    from whirl import pending

    return pending.rows()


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
