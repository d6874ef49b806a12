import pytest

from whirl import pending


def test_no_accuracy_gate_stands_on_the_list():
    flagged = pending.accuracy_rows(pending.rows())
    assert not flagged, f"accuracy gates may not stand in signoff/pending: {flagged}"


@pytest.mark.parametrize("key", [
    "whirl_sky130:spec:study_unseen",
    "whirl_sg13g2_drivers:spec:corner_unseen",
    "whirl_*:spec:pi_delay",
    "whirl_sg13g2:spec:sta_path",
    "whirl_sky130:spec:sta_wire",
    "whirl_*:spec:sta_dcalc",
    "whirl_sky130:arcs:sky130_fd_sc_hd__buf_8/tt/cell_rise",
    "whirl_sg13g2:reference",
    "whirl:grid_sky130_fd_sc_hd__clkinv_4",
    "whirl:grid_sg13g2_dfrbp_1",
    "whirl_sky130:grid_sky130_fd_sc_hd__buf_8",
    "whirl:johnson_path_ihp-sg13g2",
    "whirl:johnson_swap_ihp-sg13g2",
    "whirl:step_control_sky130A",
])
def test_accuracy_rows_are_flagged(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(f"# open items\nwhirl:asap7  not built yet\n{key}  measured 1.2\n")
    assert pending.accuracy_rows(pending.rows(path)) == [key]


@pytest.mark.parametrize("key", [
    "whirl_sky130:spec:reference_converged",
    "whirl_sky130:spec:peer_agreement",
    "whirl_sky130:liberty:sky130_fd_sc_hd__buf_8/tt/present",
    "whirl:study_unseen_judged",
    "whirl:pi_delay",
    "whirl:sta_wire",
    "whirl:gridless",
    "whirl:johnson",
    "whirl:steps",
])
def test_other_rows_pass(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(f"{key}  a reason\n")
    assert pending.accuracy_rows(pending.rows(path)) == []


@pytest.mark.parametrize("text, message", [
    ("whirl:asap7\n", "gives no reason"),
    ("whirl asap7 not built\n", "garbled key"),
    ("whirl:asap7 one\nwhirl:asap7 two\n", "listed twice"),
])
def test_garbled_list_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(pending.PendingError, match=message):
        pending.rows(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.rows(tmp_path / "pending")
