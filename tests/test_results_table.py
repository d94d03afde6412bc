import os

import pytest

from benches import results_table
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


def test_bench_figures_by_corner_and_a_missing_figure_fails(tmp_path):
    from benches.results_table import bench_figures, bench_markdown

    for corner, value in (("ss_hot", 2.5), ("tt", 1.5)):
        (tmp_path / "loop" / corner).mkdir(parents=True)
        (tmp_path / "loop" / corner / "command.log").write_text(f"band = 17\nresidual_phase_ps = {value}\n")
    table = bench_figures(tmp_path, "loop", ["residual_phase_ps"])
    assert bench_markdown(table, ["residual_phase_ps"]).splitlines()[2] == "| `residual_phase_ps` | 1.5 | 2.5 |"
    with pytest.raises(TableError):
        bench_figures(tmp_path, "loop", ["agreement_pct"])
    with pytest.raises(TableError):
        bench_figures(tmp_path, "model", ["band"])


def test_source_column_names_model_estimates_and_transistors(tmp_path):
    from benches.results_table import row_sources

    sources = row_sources()
    assert sources["jitter"] == "model, estimate"
    assert sources["bandwidth"] == "model"
    assert sources["bands_overlap"] == "transistors"
    assert sources["model_agreement"] == "transistors against the model"
    assert sources["bank_dnl"] == "extracted layout"
    assert sources["flow_setup"] == "routed logic, OpenROAD"
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nref_spur,tt,-93,dBc,schematic\n")
    (tmp_path / "table.md").write_text(TABLE)
    values, units = read_values(tmp_path / "values.csv")
    status = read_status(tmp_path / "table.md", {"Reference spur": "ref_spur"})
    lines = markdown(values, units, status, {"ref_spur": "transistors"}).splitlines()
    assert lines[0].endswith("| mismatch samples | from | status |")
    assert lines[1].count("---") == 10
    assert lines[2].endswith("|  | transistors | met on the schematic |")


def test_a_bench_of_unknown_source_fails(tmp_path):
    from benches.results_table import row_sources

    (tmp_path / "x.toml").write_text('[[spec]]\nname = "odd"\nfigure = "mystery.value"\nabout = "odd"\n')
    with pytest.raises(TableError):
        row_sources(tmp_path)


def write_run(folder, bench, corner, wall, cpu):
    run = folder / bench / corner
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("python3 benches/x.py\n")
    log = run / "command.log"
    log.write_text("figure = 1\n" + ("" if cpu is None else f"cpu_s = {cpu}\n"))
    os.utime(run / "command.log.cmd", (1000, 1000))
    os.utime(log, (1000 + wall, 1000 + wall))


def test_run_times_by_bench(tmp_path):
    write_run(tmp_path, "vco", "tt", 300, 290.5)
    write_run(tmp_path, "vco", "ss_hot", 120, 100)
    write_run(tmp_path, "filter", "tt", 3, 2.5)
    times = results_table.run_times(tmp_path)
    assert sorted(times["vco"]) == [(120, 100), (300, 290.5)]
    table = results_table.times_markdown(times)
    lines = table.splitlines()
    assert lines[2] == "| vco | 2 | 120 to 300 | 100 to 290 | 390 |"
    assert lines[3].startswith("| filter | 1 | 3 to 3 |")


def test_run_times_order_by_processor_time_either_way(tmp_path):
    write_run(tmp_path, "alpha", "tt", 10, 5)
    write_run(tmp_path, "beta", "tt", 10, 50)
    lines = results_table.times_markdown(results_table.run_times(tmp_path)).splitlines()
    assert lines[2].startswith("| beta |") and lines[3].startswith("| alpha |")


def test_run_without_processor_time_fails(tmp_path):
    write_run(tmp_path, "vco", "tt", 300, None)
    with pytest.raises(results_table.TableError):
        results_table.run_times(tmp_path)


def test_run_without_command_file_fails(tmp_path):
    write_run(tmp_path, "vco", "tt", 300, 10)
    (tmp_path / "vco" / "tt" / "command.log.cmd").unlink()
    with pytest.raises(results_table.TableError):
        results_table.run_times(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.run_times(tmp_path)
