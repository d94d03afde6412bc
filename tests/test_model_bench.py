import numpy as np
import pytest

from benches import waveform
from benches.blocks import (T_LEVEL, T_SETTLE, Tuning, band_step, level_windows, search_ends, staircase,
                            staircase_figures)
from benches.model import worst_of
from benches.spice import BenchError

F_START = 2.38e9
GAIN = 200e6
LEVELS = [0.44, 0.49, 0.54, 0.59, 0.64]


def staircase_waveforms(gain=GAIN, load=1.2e-12, levels=LEVELS, ripple=2e-3):
    """Tank whose frequency follows each vtune level with the given gain, and a vtune current that
    carries the charge of each step into the load, on a ripple at twice the tank frequency."""
    points, stop = staircase(levels)
    time = np.arange(0, stop, 1e-12)
    tau = 1e-9
    vtune = np.full(time.size, levels[0])
    current = np.full(time.size, 3e-6)
    for (start, _), (_, level), previous in zip(points[1::2], points[2::2], levels):
        after = time >= start
        settled = 1 - np.exp(-(time[after] - start) / tau)
        vtune[after] += (level - previous) * settled
        current[after] += load * (level - previous) * np.exp(-(time[after] - start) / tau) / tau
    frequency = F_START + gain * (vtune - levels[0])
    phase = 2 * np.pi * np.cumsum(frequency) * 1e-12
    current = current + ripple * np.sin(2 * phase)
    return time, np.sin(phase), vtune + 0.03 * np.sin(2 * phase), current


def test_staircase_holds_each_level_in_turn():
    points, stop = staircase([0.1, 0.2, 0.3])
    assert points[0] == (0.0, 0.1)
    assert points[1] == (T_SETTLE, 0.1)
    assert points[-1][1] == 0.3
    assert stop == pytest.approx(T_SETTLE + 2 * T_LEVEL)
    assert level_windows(3)[0][1] == pytest.approx(T_SETTLE)


def test_gain_and_load_of_a_known_staircase():
    time, tank, vtune, current = staircase_waveforms()
    levels, frequencies, loads = staircase_figures(time, tank, vtune, current, len(LEVELS))
    assert levels == pytest.approx(LEVELS, abs=2e-4)
    tuning = Tuning(levels, frequencies, loads)
    assert tuning.gain_at(0.54) == pytest.approx(GAIN, rel=0.01)
    assert tuning.load_at(0.54) == pytest.approx(1.2e-12, rel=0.03)
    assert tuning.vtune_at(F_START + GAIN * 0.1) == pytest.approx(0.54, abs=1e-3)


def test_staircase_with_half_the_load_and_gain():
    time, tank, vtune, current = staircase_waveforms(gain=GAIN / 2, load=0.6e-12)
    tuning = Tuning(*staircase_figures(time, tank, vtune, current, len(LEVELS)))
    assert tuning.gain_at(0.5) == pytest.approx(GAIN / 2, rel=0.01)
    assert tuning.load_at(0.5) == pytest.approx(0.6e-12, rel=0.03)


def test_falling_tuning_fails():
    time, tank, vtune, current = staircase_waveforms(gain=-GAIN)
    with pytest.raises(BenchError):
        Tuning(*staircase_figures(time, tank, vtune, current, len(LEVELS)))


def test_a_stuck_vtune_fails():
    time, tank, vtune, current = staircase_waveforms(levels=[0.5] * 5)
    with pytest.raises(waveform.WaveformError):
        staircase_figures(time, tank, vtune, current, 5)


def curved_tuning():
    levels = np.array([0.44, 0.49, 0.54, 0.59, 0.64])
    frequencies = 2.3e9 + 250e6 * levels - 100e6 * levels ** 2
    return Tuning(levels, frequencies, np.array([1.0, 1.2, 1.4, 1.6]) * 1e-12)


def test_chord_gain_is_the_slope_at_the_midpoint():
    tuning = curved_tuning()
    assert tuning.gain_at(0.515) == pytest.approx(250e6 - 200e6 * 0.515, rel=1e-9)
    assert tuning.gain_at(0.565) < tuning.gain_at(0.515)


def test_outside_the_staircase_fails():
    tuning = curved_tuning()
    with pytest.raises(BenchError):
        tuning.gain_at(0.7)
    with pytest.raises(BenchError):
        tuning.vtune_at(3e9)


@pytest.mark.parametrize("measured", [{16: 2.42e9, 17: 2.40e9, 18: 2.384e9}, {17: 2.40e9, 18: 2.384e9, 16: 2.42e9}])
def test_band_step_is_the_mean_of_both_neighbours(measured):
    assert band_step(measured, 17) == pytest.approx(18e6)


def test_band_step_with_one_neighbour():
    assert band_step({30: 2.2e9, 31: 2.184e9}, 31) == pytest.approx(16e6)
    assert band_step({0: 2.6e9, 1: 2.584e9}, 0) == pytest.approx(16e6)


def test_band_step_fails_without_a_neighbour_or_with_the_wrong_sign():
    with pytest.raises(BenchError):
        band_step({17: 2.4e9, 20: 2.35e9}, 17)
    with pytest.raises(BenchError):
        band_step({16: 2.38e9, 17: 2.40e9}, 17)


def test_search_ends_sit_0_6_step_either_side():
    tuning = curved_tuning()
    at_search = float(np.interp(0.54, tuning.levels, tuning.frequencies))
    low, high = search_ends(tuning, at_search, 16e6)
    assert low < 0.54 < high
    assert float(np.interp(low, tuning.levels, tuning.frequencies)) == pytest.approx(at_search - 9.6e6, abs=0.2e6)
    assert float(np.interp(high, tuning.levels, tuning.frequencies)) == pytest.approx(at_search + 9.6e6, abs=0.2e6)


def test_search_ends_are_clipped_to_the_window():
    levels = np.array([0.2, 0.25, 0.3, 0.35, 0.4])
    tuning = Tuning(levels, 2.3e9 + 200e6 * levels, np.full(4, 1e-12))
    low, high = search_ends(tuning, 2.3e9 + 200e6 * 0.3, 16e6)
    assert low == pytest.approx(0.3)
    assert high == pytest.approx(0.348)


@pytest.mark.parametrize("order", [1, -1])
def test_row_figures_take_the_worst_point_in_either_order(order):
    points = [{"bandwidth": 2.2e6, "peaking": 0.6, "margin": 61.0},
              {"bandwidth": 1.62e6, "peaking": 0.5, "margin": 66.0},
              {"bandwidth": 2.7e6, "peaking": 1.3, "margin": 52.0}][::order]
    assert worst_of(points) == (1.62e6, 1.3, 52.0)
    points = [{"bandwidth": 1.9e6, "peaking": 0.6, "margin": 61.0},
              {"bandwidth": 2.9e6, "peaking": 1.6, "margin": 40.0}][::order]
    assert worst_of(points) == (2.9e6, 1.6, 40.0)
