import numpy as np
import pytest

from benches import waveform
from benches.figures import FigureError
from benches.plan import STEP_V, T_STEP, step_figures
from benches.spice import VTUNE_WINDOW, BenchError
from benches.sweep import (BITS, STRESS_CODE, T_CODE, T_STRESS, T_WINDOW, search_gain, sweep_frequencies, sweep_levels,
                           sweep_order, sweep_plan, switch_commands)
from benches.tuning import PUSH_SETTLE, PUSH_WINDOW, push_figures
from benches.vco import band_overlaps, switch_stress, varactor_stress

STEP = 1e-12


def tone(frequency_at, stop, amplitude=0.7):
    time = np.arange(0, stop, STEP)
    frequency = np.array([frequency_at(t) for t in time]) if callable(frequency_at) else np.full(time.size, frequency_at)
    return time, amplitude * np.sin(2 * np.pi * np.cumsum(frequency) * STEP)


# band overlap

def test_overlap_of_known_bands():
    bands = [(2.40e9, 2.50e9), (2.38e9, 2.46e9)]
    assert band_overlaps(bands) == pytest.approx([75.0])


def test_overlap_of_unequal_bands_is_the_same_in_both_orders():
    wide, narrow = (2.40e9, 2.52e9), (2.36e9, 2.42e9)
    assert band_overlaps([wide, narrow]) == pytest.approx([100 * 0.02 / 0.06])
    assert band_overlaps([narrow, wide]) == pytest.approx([100 * 0.02 / 0.06])


def test_worst_pair_is_found_first_or_last():
    good, fair, poor = (2.50e9, 2.60e9), (2.42e9, 2.52e9), (2.33e9, 2.43e9)
    assert band_overlaps([good, fair, poor]).min() == pytest.approx(10.0)
    assert band_overlaps([poor[::-1], fair, good]).min() == pytest.approx(10.0)
    assert band_overlaps([good, fair, poor]).argmin() == 1


def test_apart_bands_give_a_negative_share_and_touching_bands_zero():
    assert band_overlaps([(2.40e9, 2.50e9), (2.30e9, 2.38e9)])[0] == pytest.approx(-25.0)
    assert band_overlaps([(2.40e9, 2.50e9), (2.30e9, 2.40e9)])[0] == pytest.approx(0.0)


@pytest.mark.parametrize("bands", [
    [(2.40e9, 2.50e9)],
    [(2.40e9, 2.50e9, 2.6e9), (2.38e9, 2.46e9, 2.5e9)],
    [(2.40e9, float("nan")), (2.38e9, 2.46e9)],
    [(2.40e9, 2.40e9), (2.38e9, 2.46e9)],
    [("2.4e9", "garbled"), (2.38e9, 2.46e9)],
])
def test_garbled_bands_fail(bands):
    with pytest.raises(ValueError):
        band_overlaps(bands)


# sweep plan

def test_order_visits_every_code_once_with_one_bit_a_change():
    order = sweep_order()
    assert sorted(order) == list(range(2 ** BITS))
    assert order[-1] == STRESS_CODE
    assert all(bin(first ^ second).count("1") == 1 for first, second in zip(order, order[1:]))


def test_plan_drives_each_window_with_its_code_and_level():
    vdd = 1.8
    levels = sweep_levels(0.54)
    windows, points, stress, stop = sweep_plan(levels, vdd)
    assert len(windows) == 4 * 2 ** BITS
    assert {(code, level) for code, level, _, _ in windows} == {(code, level) for code in range(32) for level in levels}

    def level_at(name, time):
        times, values = zip(*points[name])
        return np.interp(time, times, values)

    changes = sorted({time for bit in range(BITS) for time, _ in points[f"b{bit}"][1:-1:2]})
    for code, level, start, end in windows:
        assert end - start == pytest.approx(T_WINDOW)
        earlier = [time for time in changes if time < start]
        if earlier:
            toggled = code ^ round(sum(level_at(f"b{bit}", earlier[-1]) / vdd * 2 ** bit for bit in range(BITS)))
            assert start - earlier[-1] >= T_CODE[toggled.bit_length() - 1] - 1e-15
        for time in (start, end):
            assert level_at("vtune", time) == pytest.approx(level)
            for bit in range(BITS):
                assert level_at(f"b{bit}", time) == pytest.approx(vdd * ((code >> bit) & 1))
    last_change = max(time for bit in range(BITS) for time, _ in points[f"b{bit}"][1:-1:2])
    assert stress >= last_change + T_STRESS
    assert stop > windows[-1][3]
    assert [code for code, _, _, _ in windows if code == STRESS_CODE] == [STRESS_CODE] * 4
    assert min(start for code, _, start, _ in windows if code == STRESS_CODE) == pytest.approx(stress)


def test_levels_straddle_the_search_voltage_inside_the_window():
    low, below, above, high = sweep_levels(0.54)
    assert (low, high) == VTUNE_WINDOW
    assert below < 0.54 < above
    assert 0.5 * (below + above) == pytest.approx(0.54)


# frequencies from the sweep

def test_each_window_reads_its_own_frequency():
    windows = [(0, 0.3, 2e-9, 4e-9), (0, 1.1, 5e-9, 7e-9), (1, 1.1, 8e-9, 10e-9)]
    plan = {0: 2.45e9, 1: 2.61e9, 2: 2.33e9}

    def frequency_at(time):
        return plan[0] if time < 4.5e-9 else plan[1] if time < 7.5e-9 else plan[2]

    time, tank = tone(frequency_at, 10.5e-9)
    result = sweep_frequencies(time, tank, windows)
    assert result[0][0.3] == pytest.approx(2.45e9, rel=1e-4)
    assert result[0][1.1] == pytest.approx(2.61e9, rel=1e-4)
    assert result[1][1.1] == pytest.approx(2.33e9, rel=1e-4)


def test_a_window_without_oscillation_fails():
    time, tank = tone(2.4e9, 6e-9, amplitude=0.05)
    with pytest.raises(BenchError):
        sweep_frequencies(time, tank, [(3, 0.3, 1e-9, 3e-9)])


def test_a_window_past_the_waveform_fails():
    time, tank = tone(2.4e9, 6e-9)
    with pytest.raises(waveform.WaveformError):
        sweep_frequencies(time, tank, [(3, 0.3, 7e-9, 9e-9)])


def test_gain_at_the_search_voltage():
    levels = sweep_levels(0.54)
    spacing = levels[2] - levels[1]
    frequencies = {levels[1]: 2.404e9 - 100e6 * spacing, levels[2]: 2.404e9 + 100e6 * spacing,
                   levels[0]: 2.35e9, levels[3]: 2.47e9}
    frequency, gain = search_gain(frequencies, levels)
    assert frequency == pytest.approx(2.404e9)
    assert gain == pytest.approx(200e6)
    frequencies[levels[1]], frequencies[levels[2]] = frequencies[levels[2]], frequencies[levels[1]]
    assert search_gain(frequencies, levels)[1] == pytest.approx(-200e6)


# supply pushing

def push_tone(jump, drift, t_push=100e-9, push_v=0.02):
    def frequency_at(time):
        return 2.4e9 + drift * time + (jump if time > t_push else 0.0)
    time, tank = tone(frequency_at, t_push + PUSH_SETTLE + PUSH_WINDOW + 1e-9)
    return push_figures(time, tank, t_push, push_v)[0]


def test_pushing_of_a_known_supply_step():
    assert push_tone(1.6e6, 0.0) == pytest.approx(80e6, rel=0.01)


def test_pushing_removes_the_drift_of_either_sign():
    assert push_tone(-1.0e6, 2e12) == pytest.approx(-50e6, rel=0.02)
    assert push_tone(1.0e6, -2e12) == pytest.approx(50e6, rel=0.02)


def test_drift_ahead_of_the_supply_step():
    def frequency_at(time):
        return 2.4e9 - 3e12 * time + (1e6 if time > 100e-9 else 0.0)
    time, tank = tone(frequency_at, 100e-9 + PUSH_SETTLE + PUSH_WINDOW + 1e-9)
    assert push_figures(time, tank, 100e-9, 0.02)[1] == pytest.approx(-3e12, rel=0.02)


def test_pushing_without_the_window_after_the_step_fails():
    time, tank = tone(2.4e9, 110e-9)
    with pytest.raises(waveform.WaveformError):
        push_figures(time, tank, 100e-9, 0.02)


# device stress

def test_varactor_stress_inside_the_windows_only():
    time = np.arange(0, 20e-9, STEP)
    outp = 0.9 + 0.8 * np.sin(2 * np.pi * 2.4e9 * time)
    outn = 0.9 - 0.7 * np.sin(2 * np.pi * 2.4e9 * time)
    vtune = np.where(time < 10e-9, 0.3, 1.1)
    outn = np.where((time > 9.9e-9) & (time < 10.2e-9), 2.5, outn)
    columns = {"time": time, "outp": outp, "outn": outn, "vtune": vtune}
    windows = [(0, 0.3, 2e-9, 8e-9), (0, 1.1, 12e-9, 18e-9)]
    gate_channel, gate_bulk = varactor_stress(columns, windows)
    assert gate_channel == pytest.approx(1.4, abs=1e-3)
    assert gate_bulk == pytest.approx(1.7, abs=1e-3)
    columns["outn"] = np.where(time > 15e-9, -0.75, outn)
    assert varactor_stress(columns, windows) == pytest.approx((1.85, 1.7), abs=1e-3)
    with pytest.raises(waveform.WaveformError):
        varactor_stress(columns, [(0, 1.1, 12e-9, 21e-9)])


WINDOWS = [(0, 0.3, 1e-9, 2e-9), (0, 1.1, 3e-9, 4e-9)]


def stress_log(values):
    return "\n".join(f"{name} = {value:.6e}" for name, value in values.items())


def printed_values(value=0.5):
    return {line.split()[1]: value for line in switch_commands(WINDOWS).splitlines() if line.startswith("print ")}


def test_every_printed_switch_line_is_read():
    values = printed_values()
    assert len(values) == BITS * 2 * 2 * 2 * len(WINDOWS)
    assert switch_stress(stress_log(values), len(WINDOWS)) == pytest.approx((0.5, 0.5))


def test_switch_stress_takes_the_largest_magnitude_of_either_sign_in_any_window():
    values = printed_values()
    values["switch3_dg_n_max_w1"] = 2.05
    values["switch0_db_p_min_w0"] = -0.9
    assert switch_stress(stress_log(values), len(WINDOWS)) == pytest.approx((2.05, 0.9))
    values["switch3_dg_n_max_w1"] = 0.4
    values["switch4_dg_p_min_w0"] = -1.3
    assert switch_stress(stress_log(values), len(WINDOWS)) == pytest.approx((1.3, 0.9))


def test_switch_stress_with_a_missing_or_garbled_line_fails():
    log = stress_log(printed_values())
    with pytest.raises(FigureError):
        switch_stress(log.replace("switch4_db_n_min_w1", "switch4_db_n_mim_w1"), len(WINDOWS))
    with pytest.raises(FigureError):
        switch_stress(log.replace("switch4_db_n_min_w1 = 5.000000e-01", "switch4_db_n_min_w1 = nan"), len(WINDOWS))
    with pytest.raises(FigureError):
        switch_stress(log, len(WINDOWS) + 1)


# tuning step

def test_flatness_is_read_before_the_stop_that_the_bench_gives():
    gain = 180e6
    jump = gain * STEP_V

    def frequency_at(time):
        return 2.4e9 + (jump if time >= T_STEP else 0.0) + (0.1 * jump if time >= T_STEP + 150e-9 else 0.0)

    time, tank = tone(frequency_at, T_STEP + 200e-9 + 1e-9)
    vtune = np.where(time >= T_STEP, 0.55 + STEP_V, 0.55)
    current = np.full(time.size, 1e-6)
    assert step_figures(time, tank, vtune, current)["flatness"] == pytest.approx(0.0, abs=0.005)
    late = step_figures(time, tank, vtune, current, stop=T_STEP + 200e-9)
    assert late["flatness"] == pytest.approx(0.1, abs=0.005)
    assert late["gain"] == pytest.approx(gain, rel=0.01)
