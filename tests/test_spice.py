import pathlib

import pytest

from benches.figures import read_figures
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
