import math
import pathlib
import shutil

import numpy as np
import pytest

from benches import waveform
from benches.pump import (F_REF, RIPPLE, RIPPLE_CYCLES, T_RIPPLE, fm_deviation, mismatch_sample, sideband_dbc,
                          supply_run)
from benches.spice import BenchError

CASES = pathlib.Path(__file__).parent / "cases"
STOP = T_RIPPLE + RIPPLE_CYCLES / F_REF + 1e-9
STEP = 4e-12


def carrier(deviation=0.0, offset=0.0, depth=0.0, drift=0.0, phase=0.6):
    """A 2.4 GHz tank with phase modulation of `deviation` rad at F_REF, amplitude modulation of
    `depth` and a frequency ramp of `drift` Hz/s, sampled as ngspice writes it."""
    time = np.arange(0, STOP, STEP)
    angle = 2 * np.pi * ((2.4e9 + offset) * time + 0.5 * drift * time ** 2) \
        + deviation * np.sin(2 * np.pi * F_REF * time + phase)
    amplitude = 1.4 * (1 + depth * np.cos(2 * np.pi * F_REF * time))
    return time, amplitude * np.sin(angle)


def deviation_of(time, tank):
    return fm_deviation(waveform.rising_edges(time, tank, 0.0), F_REF, T_RIPPLE, RIPPLE_CYCLES)


@pytest.mark.parametrize("offset", [0.0, 3e6, -7e6])
def test_deviation_of_a_known_tone(offset):
    assert deviation_of(*carrier(4e-3, offset)) == pytest.approx(4e-3, rel=0.01)
    assert deviation_of(*carrier(8e-3, offset, phase=2.1)) == pytest.approx(8e-3, rel=0.01)


def test_deviation_under_a_drift():
    assert deviation_of(*carrier(3e-3, 1e6, drift=5e6 / 40e-9)) == pytest.approx(3e-3, rel=0.02)


def test_amplitude_modulation_alone_gives_no_sideband():
    deviation = deviation_of(*carrier(0.0, 2e6, depth=0.2))
    assert deviation < 1e-5
    assert sideband_dbc(deviation) < -100


def test_sideband_of_a_known_deviation():
    assert sideband_dbc(0.2) == pytest.approx(20 * math.log10(0.0995008 / 0.9900250), abs=1e-3)
    assert sideband_dbc(4e-3) == pytest.approx(20 * math.log10(2e-3), abs=1e-4)
    assert sideband_dbc(8e-3) - sideband_dbc(4e-3) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("deviation", [0.0, -1e-3, float("nan"), 2.5])
def test_sideband_without_a_small_tone_fails(deviation):
    with pytest.raises(BenchError):
        sideband_dbc(deviation)


def test_deviation_of_garbled_crossings_fails():
    edges = waveform.rising_edges(*carrier(4e-3), 0.0)
    for garbled in ([], edges[::-1], np.where(np.arange(edges.size) == 40, np.nan, edges), edges[edges < 80e-9],
                    edges[::100]):
        with pytest.raises(waveform.WaveformError):
            fm_deviation(garbled, F_REF, T_RIPPLE, RIPPLE_CYCLES)


@pytest.mark.parametrize("name, sample", [("pump_header_sample.spice", True), ("pump_header_corner.spice", False)])
def test_mismatch_sample_from_the_header(name, sample):
    assert mismatch_sample((CASES / name).read_text()) is sample


def test_mismatch_sample_without_the_switch_fails():
    with pytest.raises(BenchError):
        mismatch_sample((CASES / "pump_header_no_switch.spice").read_text())
    with pytest.raises(BenchError):
        mismatch_sample(".param MC_MM_SWITCH={one}\n")


class FakeCorner:
    """Writes a supply run's columns in place of ngspice."""

    def __init__(self, folder, ripple=1.1e-3, deviation=3e-3, vdd=1.8):
        self.folder, self.vdd = folder, vdd
        self.ripple, self.deviation = ripple, deviation
        self.decks = []

    def run(self, deck, name, values, timeout):
        self.decks.append((deck, values))
        time, tank = carrier(self.deviation, 1e6, depth=0.05)
        vdd = self.vdd - 2e-3 + self.ripple * np.sin(2 * np.pi * F_REF * time)
        vtune = 0.56 + 1e-4 * np.sin(2 * np.pi * F_REF * time)
        rows = np.column_stack([time, tank, time, vdd, time, vtune])
        np.savetxt(self.folder / f"{name}.txt", rows, fmt="%.10e")
        return ""


def test_supply_run_of_a_known_tone(tmp_path):
    corner = FakeCorner(tmp_path)
    result = supply_run(corner, 16, 0.5584)
    assert result["ripple"] == pytest.approx(1.1e-3, rel=0.01)
    assert result["deviation"] == pytest.approx(3e-3 * F_REF, rel=0.01)
    assert result["sideband"] == pytest.approx(20 * math.log10(1.5e-3), abs=0.1)
    deck, values = corner.decks[0]
    assert deck == "pump_supply.sp"
    assert float(values["ripple"]) == RIPPLE
    assert [float(values[f"b{bit}"]) for bit in range(5)] == [0.0, 0.0, 0.0, 0.0, 1.8]


def test_supply_run_without_the_tone_on_vdd_fails(tmp_path):
    with pytest.raises(BenchError):
        supply_run(FakeCorner(tmp_path, ripple=0.0), 16, 0.5584)


def test_supply_run_with_a_garbled_file_fails(tmp_path):
    class Garbled(FakeCorner):
        def run(self, deck, name, values, timeout):
            shutil.copy(CASES / "pump_supply_garbled.txt", self.folder / f"{name}.txt")
            return ""

    with pytest.raises(waveform.WaveformError):
        supply_run(Garbled(tmp_path), 16, 0.5584)
