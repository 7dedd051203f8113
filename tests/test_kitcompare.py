from pathlib import Path

import pytest

from recoverfit.errors import RecoverfitError
from recoverfit.kitcompare import arc_class, class_medians, kit_report, read_reference, relative_error

CASE = Path(__file__).parent / "cases" / "kit" / "reference.csv"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def row(timing_type, table, own, kit):
    return {"cell": "c", "arc": "A-B", "timing_type": timing_type, "table": table, "index": "0 0",
            "own_ps": own, "kit_ps": kit}


def test_classes_of_the_case():
    medians = class_medians(read_reference(CASE))
    assert {name: found["entries"] for name, found in medians.items()} == {
        "recovery": 1, "removal": 1, "setup": 1, "hold": 1, "non-sequential": 1, "pulse width": 1, "delay": 3,
        "slew": 1}
    # delay errors 10%, 3% and 30%: the median is the middle one, the furthest the last
    assert medians["delay"]["median"] == pytest.approx(0.10, rel=1e-9, abs=0)
    assert medians["delay"]["furthest"]["index"] == "1 1"
    assert medians["hold"]["median"] == pytest.approx(17 / 56, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_median_and_furthest_in_both_orders(order):
    rows = [row("rising_edge", "cell_rise", own, 100) for own in (101, 150, 104, 90)][::order]
    found = class_medians(rows)["delay"]
    # errors 1%, 50%, 4% and 10%: the median of an even count is the mean of the middle two
    assert found["median"] == pytest.approx(0.07, rel=1e-9, abs=0)
    assert found["furthest"]["own_ps"] == 150 and found["furthest_error"] == pytest.approx(0.5, rel=1e-9, abs=0)


def test_zero_kit_entry_does_not_divide_by_zero():
    assert relative_error(0.0005, 0.0) == pytest.approx(0.5, rel=1e-9, abs=0)
    assert relative_error(-30, -28) == pytest.approx(2 / 28, rel=1e-9, abs=0)


@pytest.mark.parametrize("timing_type, table", [("setup_rising", "cell_rise"), ("three_state_enable", "power")])
def test_entry_in_no_class_or_two_refused(timing_type, table):
    with pytest.raises(RecoverfitError, match="arc classes"):
        arc_class(row(timing_type, table, 1, 1))


@pytest.mark.parametrize("text, message", [
    ("cell,arc,timing_type,table,index,own_ps\n", "the columns are"),
    (HEADER + "c,A-B,setup_rising,rise_constraint,0 0,12,x\n", "line 2: own_ps and kit_ps must be numbers"),
    (HEADER + "c,A-B,setup_rising,rise_constraint,0 0,12\n", "line 2: own_ps and kit_ps must be numbers"),
    (HEADER, "holds no entry"),
    ("", "the columns are"),
])
def test_garbled_reference_refused(tmp_path, text, message):
    path = tmp_path / "reference.tt.csv"
    path.write_text(text)
    with pytest.raises(RecoverfitError, match=message):
        read_reference(path)


def test_missing_reference_refused(tmp_path):
    with pytest.raises(RecoverfitError, match="is missing: run signoff"):
        read_reference(tmp_path / "reference.tt.csv")


def test_report_names_source_and_classes():
    text = kit_report(read_reference(CASE), "reference.csv", "liberty/x.lib")
    assert "as signoff paired them in reference.csv" in text
    assert "| delay | 3 | 10.0% |" in text and "| pulse width | 1 |" in text


def test_report_splits_by_cell():
    rows = read_reference(CASE) + [{**row("rising_edge", "cell_rise", 150, 100), "cell": "sg13g2_dllrq_1"}]
    text = kit_report(rows, "reference.csv", "liberty/x.lib")
    assert "| sg13g2_dllrq_1 | none | none | none | none | none | none | 50.0% | none |" in text
    assert "| sg13g2_dfrbp_1 | " in text
