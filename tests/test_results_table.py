import pytest

from tools.results_table import datasheet_table, read_values, table, worst

HEADER = "row,where,value,unit,netlist\n"


def record(value, where="tt_027C_1v80 vcm=0.3"):
    return {"row": "r", "where": where, "value": str(value), "unit": "mV", "netlist": "schematic"}


def test_worst_of_a_max_row_in_both_orders():
    row = {"max": 1.0}
    assert worst(row, [record(0.7), record(1.4)])["value"] == "1.4"
    assert worst(row, [record(1.4), record(0.7)])["value"] == "1.4"


def test_worst_of_a_min_row_in_both_orders():
    row = {"min": 10.0}
    assert worst(row, [record(9.6), record(14.8)])["value"] == "9.6"
    assert worst(row, [record(14.8), record(9.6)])["value"] == "9.6"


def test_typical_column_and_worst_corner():
    rows = {"r": {"max": 1.0, "unit": "mV"}}
    lines = table(rows, [record(0.8), record(1.3, "ff_085C_1v98 vcm=0.3")])
    assert lines[2] == "| r | at most 1 | mV | 0.8 | 1.3 | ff_085C_1v98 vcm=0.3 | schematic |"


def test_row_not_run_is_said():
    lines = table({"r": {"max": 1.0}, "s": {"min": 0}}, [record(0.8)])
    assert "not run" in lines[3]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "values.csv")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER)
    with pytest.raises(ValueError):
        read_values(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "r,tt_027C_1v80,1.2.3,mV,schematic\n")
    with pytest.raises(ValueError):
        read_values(path)


def test_datasheet_row_names_its_source():
    rows = {"trim_range": {"min": 10.0, "unit": "mV"}}
    records = [dict(record(11.2), row="trim_range"), dict(record(10.9, "fs_085C_1v62 temp=-40"), row="trim_range")]
    lines = datasheet_table(rows, records)
    assert lines[-7:] == ["   * - ``trim_range``", "     - at least 10 mV", "     - 11.2 mV", "     - 10.9 mV",
                          "     - fs_085C_1v62 temp=-40", "     - ", "     - extracted core"]


def test_datasheet_row_without_figure_fails():
    with pytest.raises(ValueError):
        datasheet_table({"trim_range": {"min": 10.0}}, [record(0.8)])


def test_datasheet_flow_row_has_no_corner():
    rows = {"flow_hold_slack": {"min": 0.0, "unit": "ns"}}
    lines = datasheet_table(rows, [dict(record(0.26, "tt_027C_1v80"), row="flow_hold_slack")])
    assert lines[-5:] == ["     - no corner", "     - 0.26 ns", "     - slow and fast Liberty views", "     - ",
                          "     - OpenROAD flow"]


def test_datasheet_puts_the_fast_row_beside_its_normal_row():
    rows = {"trim_step": {"max": 1.0, "unit": "mV"}, "trim_step_fast": {"max": 1.0, "unit": "mV"},
            "mode_change": {"max": 1000, "unit": "ns"}}
    records = [dict(record(0.86), row="trim_step"), dict(record(0.91, "ff_085C_1v98 vcm=0.6"), row="trim_step_fast"),
               dict(record(0.88, "fs_085C_1v62 vcm=0.3"), row="trim_step_fast"), dict(record(9.0), row="mode_change")]
    lines = datasheet_table(rows, records)
    assert lines[3:10] == ["   * - Row", "     - Limit", "     - Typical", "     - Worst", "     - Worst at",
                           "     - Fast mode, worst", "     - Source"]
    assert lines[10:17] == ["   * - ``trim_step``", "     - at most 1 mV", "     - 0.86 mV", "     - 0.86 mV",
                            "     - tt_027C_1v80 vcm=0.3", "     - 0.91 mV (at most 1 mV) at ff_085C_1v98 vcm=0.6",
                            "     - extracted core"]
    assert lines[17:] == ["   * - ``mode_change``", "     - ", "     - ", "     - ", "     - ",
                          "     - 9 ns (at most 1000 ns) at tt_027C_1v80 vcm=0.3", "     - extracted core"]


def test_datasheet_fast_row_without_figure_fails():
    rows = {"trim_step": {"max": 1.0}, "trim_step_fast": {"max": 1.0}}
    with pytest.raises(ValueError, match="trim_step_fast"):
        datasheet_table(rows, [dict(record(0.86), row="trim_step")])
