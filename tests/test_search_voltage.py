import pathlib
import re

import numpy as np
import pytest

from benches import waveform
from benches.search import BIAS_WAIT, DECISION_WAIT, FIRST_COUNT, VCO_WAIT, precharge_margin
from benches.spice import SEARCH_EDGE, BenchError, Corner, lock_figures, search_figures, search_voltage

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "search_stub.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return Corner()


def settling(final, start, tau, stop=1.5e-6):
    time = np.linspace(0, stop, 3001)
    zero = np.where(time < SEARCH_EDGE, start, final + (start - final) * np.exp(-(time - SEARCH_EDGE) / tau))
    return time, zero


def test_known_settling():
    time, zero = settling(0.5, 1.1, 100e-9)
    figures = search_figures(time, zero, zero + 1e-3, np.full(time.size, -400e-6))
    assert figures["search"] == pytest.approx(0.5, abs=1e-6)
    assert figures["offset"] == pytest.approx(1e-3, abs=1e-6)
    assert figures["current"] == pytest.approx(400e-6)
    assert figures["settle"] == pytest.approx(100e-9 * np.log(0.6 / 5e-3), rel=0.01)


def test_settling_from_below_takes_the_same_time():
    time, zero = settling(0.8, 0.2, 100e-9)
    figures = search_figures(time, zero, zero, np.full(time.size, -1e-6))
    assert figures["search"] == pytest.approx(0.8, abs=1e-6)
    assert figures["settle"] == pytest.approx(100e-9 * np.log(0.6 / 5e-3), rel=0.01)


def test_voltage_still_moving_fails():
    time, zero = settling(0.5, 1.1, 600e-9)
    with pytest.raises(waveform.WaveformError, match="still moving"):
        search_figures(time, zero, zero, np.zeros(time.size))


def test_precharge_margin_of_a_known_settling():
    time, zero = settling(0.56, 0.0, 150e-9, stop=3e-6)
    settle = search_figures(time, zero, zero, np.full(time.size, -1.6e-3))["settle"]
    assert settle == pytest.approx(150e-9 * np.log(0.56 / 5e-3), rel=0.01)
    margin, slowest = precharge_margin({"low": settle})
    assert margin == pytest.approx(1.18e-6 - 150e-9 * np.log(0.56 / 5e-3), abs=5e-9)
    assert slowest == "low"


def test_precharge_margin_takes_the_slower_start_in_either_order():
    assert precharge_margin({"low": 0.7e-6, "high": 0.9e-6}) == (pytest.approx(0.28e-6), "high")
    assert precharge_margin({"low": 0.9e-6, "high": 0.7e-6}) == (pytest.approx(0.28e-6), "low")


def test_late_settling_gives_a_negative_margin():
    assert precharge_margin({"low": 1.5e-6, "high": 1.2e-6})[0] == pytest.approx(-0.32e-6)


def test_precharge_margin_without_settling_fails():
    with pytest.raises(BenchError):
        precharge_margin({})


def test_first_count_follows_the_reset_waits_of_the_logic():
    text = (ROOT / "rtl" / "brusk_apb.sv").read_text()
    waits = {name: int(value) for name, value in re.findall(r"(\w+_wait)\s*<=\s*8'd(\d+);", text)}
    assert waits == {"bias_wait": BIAS_WAIT, "vco_wait": VCO_WAIT, "decision_wait": DECISION_WAIT}
    assert FIRST_COUNT == pytest.approx(1.18e-6)


def test_deck_reads_the_stand_in_divider(corner):
    figures = search_voltage(corner, 27, figures=True)
    assert figures["search"] == pytest.approx(0.54, abs=1e-3)
    assert figures["current"] == pytest.approx(1.8 / 33.333e3, rel=0.02)
    assert figures["settle"] == pytest.approx(7e3 * 21.3e-12 * np.log(0.56 / 5e-3), rel=0.05)


def test_lock_run_reads_the_stand_in_divider(corner):
    # the stand-in ignores hold, so it is still relaxing from 1.1 v over the 100 to 200 ns window
    tau = 7e3 * 21.3e-12
    level = 0.54 + 0.56 * tau / 100e-9 * (np.exp(-100e-9 / tau) - np.exp(-200e-9 / tau))
    figures = lock_figures(corner)
    assert figures["vsearch"] == pytest.approx(level, abs=3e-3)
    assert figures["current"] == pytest.approx((1.8 - level) / 23.333e3, rel=0.02)


class GarbledCorner:
    def __init__(self, folder, text):
        self.folder = folder
        self.text = text

    def run(self, deck, name, values, timeout):
        (self.folder / f"{name}.txt").write_text(self.text)
        return ""


def test_garbled_output_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        search_voltage(GarbledCorner(tmp_path, "0.0 0.5 0.0 0.5 0.0 -1e-3 0.0 0.5\n1e-9 oops 1e-9 0.5 1e-9 -1e-3 1e-9 0.5\n" * 3))


def test_missing_output_fails(tmp_path):
    class Silent(GarbledCorner):
        def run(self, deck, name, values, timeout):
            return ""

    with pytest.raises(waveform.WaveformError):
        search_voltage(Silent(tmp_path, ""))
