import pytest

from benches.results_table import TableError, markdown, read_status, read_values

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reference spur | at most -42 | -90 | dBc | tt | -93 | -90 | met on the schematic |
"""


def test_corners_and_samples_go_to_their_columns(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nref_spur,ss_hot,-90,dBc,schematic\n"
                                         "ref_spur,tt,-93,dBc,schematic\nref_spur,tt sample 2,-91,dBc,schematic\n"
                                         "ref_spur,tt sample 1,-95,dBc,schematic\n")
    (tmp_path / "table.md").write_text(TABLE)
    values, units = read_values(tmp_path / "values.csv")
    status = read_status(tmp_path / "table.md", {"Reference spur": "ref_spur"})
    line = markdown(values, units, status).splitlines()[2]
    assert line == "| `ref_spur` (dBc) | at most -42 | -93 | -90 |  |  |  | -95 to -91 (2) | met on the schematic |"


def test_a_figure_that_is_not_a_number_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nref_spur,tt,low,dBc,schematic\n")
    with pytest.raises(TableError):
        read_values(tmp_path / "values.csv")


def test_a_missing_or_foreign_table_fails(tmp_path):
    with pytest.raises(TableError):
        read_values(tmp_path / "values.csv")
    (tmp_path / "table.md").write_text(TABLE)
    with pytest.raises(TableError):
        read_status(tmp_path / "table.md", {})
