import pathlib

import pytest

from benches.figures import read_figures
from benches import spice
from benches.spice import BenchError, Corner

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return Corner()


def test_deck_runs_and_prints(corner):
    log = corner.run(CASES / "divider.sp", "divider", {"supply": 2.0}, timeout=60)
    assert read_figures(log, ["ratio"])["ratio"] == pytest.approx(0.75, rel=1e-6)


def test_unfilled_field_fails(corner):
    with pytest.raises(BenchError, match="unfilled"):
        corner.run(CASES / "divider.sp", "divider", {}, timeout=60)


def test_simulator_error_fails(corner):
    with pytest.raises(BenchError):
        corner.run(CASES / "unknown_model.sp", "unknown", {}, timeout=60)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError):
        Corner()


SUBCKT_TEXT = """* two cells
.subckt Other a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends Other
.subckt cell a b
+ vdd vss
* a comment
XM1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 $ note
+ l=0.15
.ends cell
"""


def test_subckt_lines_joins_continuations_of_ports_and_devices():
    ports, lines = spice.subckt_lines(SUBCKT_TEXT, "CELL")
    assert ports == ["a", "b", "vdd", "vss"]
    assert lines == ["XM1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15"]
    assert spice.subckt_lines(SUBCKT_TEXT, "other")[1][0].startswith("XM1 a b vss")


def test_subckt_lines_of_a_missing_cell_fails():
    with pytest.raises(spice.BenchError):
        spice.subckt_lines(SUBCKT_TEXT, "nocell")
