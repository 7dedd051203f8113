import tomllib
from pathlib import Path

import pytest

from recoverfit.errors import RecoverfitError
from recoverfit.pending import accuracy_rows, read_pending

PENDING = Path(__file__).parent.parent / "signoff" / "pending"


def test_committed_list_reads_and_holds_no_accuracy_check():
    rows = read_pending(PENDING.read_text())
    assert rows
    assert accuracy_rows(rows) == []


def test_plan_rows_name_every_cell_not_built():
    config = tomllib.loads((PENDING.parents[1] / "configs" / "sg13g2.toml").read_text())
    keys = {key for key, _ in read_pending(PENDING.read_text())}
    for cell in config["cells"]:
        assert (f"recoverfit-plan:{cell}" in keys) is (cell not in config["characterised"]), cell


@pytest.mark.parametrize("key", [
    "recoverfit:reference:tt/plain",
    "recoverfit:goals:kit_median_error_tt_constraints_pct",
    "recoverfit:arcs:sg13g2_dfrbp_1/tt/delay/CLK-Q/rise",
    "recoverfit:arcs:sg13g2_dfrbp_1/tt/slew/CLK-Q_N/fall/between",
    "recoverfit-miss:sg13g2_dfrbp_1/recovery/heldout",
    "recoverfit-plan:timed_paths",
])
def test_accuracy_row_is_found(key):
    assert accuracy_rows(read_pending(f"{key}   reason\n")) == [(key, "reason")]


@pytest.mark.parametrize("key", [
    "recoverfit-plan:min_pulse_width",
    "recoverfit:liberty:sg13g2_sdfbbp_1/tt/present",
    "recoverfit:arcs:sg13g2_dfrbp_1/tt/recovery/CLK-RESET_B/rise",
])
def test_other_rows_are_not_accuracy_checks(key):
    assert accuracy_rows(read_pending(f"{key}   reason\n")) == []


@pytest.mark.parametrize("text", ["recoverfit-plan:min_pulse_width\n", "otherproject:arcs   reason\n", "recoverfit   x\n"])
def test_garbled_row_fails(text):
    with pytest.raises(RecoverfitError):
        read_pending(text)
