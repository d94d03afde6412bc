import math
import pathlib

import numpy as np
import pytest

from benches import vref, waveform
from benches.figures import FigureError
from benches.spice import BenchError, Corner

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "vref_stub.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return Corner()


def start(target, tau, edge=10e-9, overshoot=0.0, stop=600e-9, supply=1.8):
    time = np.linspace(0, stop, 6001)
    after = np.clip(time - edge, 0, None)
    level = np.where(time < edge, 0.0, target - (target - overshoot) * np.exp(-after / tau))
    enable = np.where(time < edge, 0.0, supply)
    return time, level, enable


def test_line_regulation_of_a_known_slope():
    supply = np.linspace(1.71, 1.89, 11)
    assert vref.line_regulation(supply, 1.2 + 4e-3 * (supply - 1.8)) == pytest.approx(4e-3)
    assert vref.line_regulation(supply, 1.2 - 4e-3 * (supply - 1.8)) == pytest.approx(-4e-3)


def test_line_sweep_that_falls_or_is_short_fails():
    with pytest.raises(waveform.WaveformError):
        vref.line_regulation([1.89, 1.71], [1.2, 1.2])
    with pytest.raises(waveform.WaveformError):
        vref.line_regulation([1.8], [1.2])


def test_rejection_of_a_known_response():
    frequency = np.logspace(3, 8, 101)
    assert vref.rejection_db(frequency, np.full(frequency.size, 0.01)) == pytest.approx(40.0)
    assert vref.rejection_db(frequency, np.full(frequency.size, 0.02)) == pytest.approx(33.98, abs=0.01)

    # one zero at 100 khz: |h| = 1e-3 * sqrt(1 + (f / 100 khz)^2)
    gain = 1e-3 * np.sqrt(1 + (frequency / 1e5) ** 2)
    assert vref.rejection_db(frequency, gain) == pytest.approx(-20 * math.log10(1e-3 * math.sqrt(101)), abs=0.01)


def test_rejection_outside_the_sweep_or_of_a_zero_gain_fails():
    frequency = np.logspace(3, 5, 41)
    with pytest.raises(waveform.WaveformError):
        vref.rejection_db(frequency, np.full(frequency.size, 0.01))
    frequency = np.logspace(3, 8, 101)
    gain = np.full(frequency.size, 0.01)
    gain[50] = 0.0
    with pytest.raises(waveform.WaveformError):
        vref.rejection_db(frequency, gain)


def test_settling_of_a_known_start():
    time, level, enable = start(1.2, 20e-9)
    settle = vref.settle_time(time, level, enable, 1.2, 1.8)
    assert settle == pytest.approx(20e-9 * math.log(100), abs=0.2e-9)


def test_settling_from_an_overshoot():
    time, level, enable = start(1.2, 30e-9, overshoot=1.6)
    settle = vref.settle_time(time, level, enable, 1.2, 1.8)
    assert settle == pytest.approx(30e-9 * math.log(0.4 / 0.012), abs=0.2e-9)


def test_settling_is_taken_from_the_enable_edge():
    time, level, enable = start(1.2, 20e-9, edge=50e-9)
    assert vref.settle_time(time, level, enable, 1.2, 1.8) == pytest.approx(20e-9 * math.log(100), abs=0.2e-9)


def test_falling_enable_fails():
    time, level, enable = start(1.2, 20e-9)
    with pytest.raises(waveform.WaveformError):
        vref.settle_time(time, level, 1.8 - enable, 1.2, 1.8)


def test_unsettled_start_fails():
    time, level, enable = start(1.2, 200e-9)
    with pytest.raises(waveform.WaveformError):
        vref.settle_time(time, level, enable, 1.2, 1.8)
    with pytest.raises(waveform.WaveformError):
        vref.settle_time(time, np.full(time.size, 1.2), enable, 1.2, 1.8)


def test_deck_reads_the_stand_in(corner):
    figures = vref.run_figures(corner)
    assert figures["level"] == pytest.approx(0.618, abs=1e-4)
    assert figures["line"] == pytest.approx(0.01, rel=0.01)
    assert figures["rejection"] == pytest.approx(40.0, abs=0.1)
    assert figures["settle"] == pytest.approx(10e-9 * math.log(100), rel=0.05)
    assert figures["supply"] == pytest.approx(20e-6, rel=1e-3)
    assert figures["off"] == pytest.approx(0.1e-6, rel=1e-3)
    assert figures["noise"] == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3), rel=0.05)


class Recording:
    def __init__(self, folder, vdd=1.8):
        self.folder = folder
        self.vdd = vdd
        self.names = []

    def run(self, deck, name, values, timeout):
        self.names.append(name)
        return ""


def test_missing_printed_figures_fail(tmp_path):
    with pytest.raises(FigureError):
        vref.run_figures(Recording(tmp_path))


def test_garbled_sweep_fails(tmp_path):
    class Garbled(Recording):
        def run(self, deck, name, values, timeout):
            for part in ("line", "ac", "noise"):
                (self.folder / f"{name}_{part}.txt").write_text("1.71 1.2\n1.8 oops\n1.89 1.2\n")
            return "vref_v = 1.2\nsupply_current_a = -2e-5\noff_current_a = -1e-9\n"

    with pytest.raises(waveform.WaveformError):
        vref.run_figures(Garbled(tmp_path))


def test_missing_sweep_fails(tmp_path):
    class NoFiles(Recording):
        def run(self, deck, name, values, timeout):
            return "vref_v = 1.2\nsupply_current_a = -2e-5\noff_current_a = -1e-9\n"

    with pytest.raises(waveform.WaveformError):
        vref.run_figures(NoFiles(tmp_path))


def test_corner_temperature_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(BenchError):
        vref.corner_temperature()
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(BenchError):
        vref.corner_temperature()
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert vref.corner_temperature() == 125


def test_temperature_runs_skip_the_corner_s_own(tmp_path):
    runs = Recording(tmp_path)
    levels = vref.temperature_levels(runs, 125, 1.23, lambda corner, temperature: 1.0 + temperature / 1e3)
    assert levels == {"cold": pytest.approx(0.96), "hot": 1.23}
    levels = vref.temperature_levels(runs, -40, 1.23, lambda corner, temperature: 1.0 + temperature / 1e3)
    assert levels == {"cold": 1.23, "hot": pytest.approx(1.125)}
    levels = vref.temperature_levels(runs, 27, 1.23, lambda corner, temperature: 1.0 + temperature / 1e3)
    assert levels == {"cold": pytest.approx(0.96), "hot": pytest.approx(1.125)}
