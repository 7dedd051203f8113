import pytest

from recoverfit.compare import compare_report, compare_tables, read_tables
from recoverfit.errors import RecoverfitError

PS = 1e-12


def library(recovery, delay=0.1603, extra=""):
    rows = ", ".join(f'"{", ".join(f"{value:g}" for value in row)}"' for row in recovery)
    return f"""library (sample) {{
  time_unit : "1ns";
  cell (sg13g2_dfrbp_1) {{
    pin (RESET_B) {{
      direction : input;
      timing () {{
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {{
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ({rows});
        }}
      }}
    }}
    pin (Q) {{
      direction : output;
      timing () {{
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {{
          index_1 ("0.0186");
          index_2 ("0.001");
          values ("{delay:g}");
        }}
      }}
    }}
    {extra}
  }}
}}
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


OLD = [[0.1, 0.05], [0.25, -0.03]]


def test_difference_in_tenths_by_hand(tmp_path):
    # 100 ps recovery has a bound of 5 ps, so 0.6 ps is 1.2 tenths; -30 ps has the 5 ps floor, so 0.4 ps is 0.8
    new = [[0.1006, 0.05], [0.25, -0.0304]]
    entries, missing = compare_tables(read_tables(write(tmp_path, "old.lib", library(OLD))),
                                      read_tables(write(tmp_path, "new.lib", library(new))))
    tenths = {entry["place"]: entry["tenths"] for entry in entries if entry["kind"] == "recovery"}
    assert missing == []
    assert tenths[(0, 0)] == pytest.approx(1.2, abs=1e-6)
    assert tenths[(1, 1)] == pytest.approx(0.8, abs=1e-6)
    assert tenths[(0, 1)] == 0 and tenths[(1, 0)] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_entry_named_in_both_orders(tmp_path, order):
    # 250 ps has a bound of 12.5 ps: 1.3 ps is 1.04 tenths, just past one, and 1.2 ps is 0.96, just below
    first, second = [[0.1, 0.05], [0.2513, -0.03]], [[0.1, 0.05], [0.2512, -0.03]]
    old = write(tmp_path, "old.lib", library(OLD))
    text, entries = compare_report(old, write(tmp_path, "new.lib", library([first, second][::order][0])), "t")
    beyond = [entry for entry in entries if entry["tenths"] > 1]
    assert len(beyond) == (1 if order == 1 else 0)
    assert "(1, 0): 250.0 ps to 251." in text
    assert f"{len(beyond)} of 5 entries lie more than a tenth" in text


def test_delay_entries_take_the_delay_floor(tmp_path):
    entries, _ = compare_tables(read_tables(write(tmp_path, "old.lib", library(OLD, delay=0.02))),
                                read_tables(write(tmp_path, "new.lib", library(OLD, delay=0.0203))))
    delay, = [entry for entry in entries if entry["kind"] == "delay"]
    assert delay["tenths"] == pytest.approx(1.5, abs=1e-6)


def test_garbled_library_fails(tmp_path):
    old = write(tmp_path, "old.lib", library(OLD))
    new = write(tmp_path, "new.lib", library(OLD)[:200])
    with pytest.raises(RecoverfitError, match="new.lib: cannot parse the library"):
        compare_report(old, new, "t")


def test_missing_library_fails(tmp_path):
    with pytest.raises(RecoverfitError, match="cannot read .*absent.lib"):
        compare_report(tmp_path / "absent.lib", write(tmp_path, "new.lib", library(OLD)), "t")


def test_table_in_one_library_only_fails(tmp_path):
    extra = 'pin (D) { direction : input; timing () { related_pin : "CLK"; timing_type : setup_rising; ' \
            'rise_constraint (constraint_template) { index_1 ("0.0186"); index_2 ("0.0186"); values ("0.09"); } } }'
    old = write(tmp_path, "old.lib", library(OLD))
    new = write(tmp_path, "new.lib", library(OLD, extra=extra))
    with pytest.raises(RecoverfitError, match="differ in their tables: sg13g2_dfrbp_1 D CLK setup_rising"):
        compare_report(old, new, "t")


@pytest.mark.parametrize("worse", [(0, 0), (1, 1)])
def test_largest_named_first_and_last(tmp_path, worse):
    new = [[0.1008, 0.05], [0.25, -0.031]] if worse == (1, 1) else [[0.1009, 0.05], [0.25, -0.0304]]
    text, _ = compare_report(write(tmp_path, "old.lib", library(OLD)), write(tmp_path, "new.lib", library(new)), "t")
    row, = [line for line in text.splitlines() if line.startswith("| recovery")]
    assert f"rise_constraint ({worse[0]}, {worse[1]})" in row
    assert row.split(" | ")[3] == ("1.80" if worse == (0, 0) else "2.00")


@pytest.mark.parametrize("moved, tenths, beyond", [(0.113565, pytest.approx(1.0, rel=0, abs=0), 0),
                                                   (0.11357, pytest.approx(1.00885, rel=0, abs=1e-5), 1)],
                         ids=["exactly one tenth", "just past"])
def test_entry_exactly_one_tenth_away_is_not_beyond(tmp_path, moved, tenths, beyond):
    # 113 ps has a bound of 5.65 ps, and 0.565 ps is one tenth of it exactly in floating point
    old = [[0.113, 0.05], [0.25, -0.03]]
    new = [[moved, 0.05], [0.25, -0.03]]
    text, entries = compare_report(write(tmp_path, "old.lib", library(old)), write(tmp_path, "new.lib", library(new)),
                                   "t")
    entry, = [entry for entry in entries if entry["kind"] == "recovery" and entry["place"] == (0, 0)]
    assert entry["tenths"] == tenths
    row, = [line for line in text.splitlines() if line.startswith("| recovery")]
    assert row.split(" | ")[2] == str(beyond)
    assert f"{beyond} of 5 entries lie more than a tenth" in text
