import numpy as np
import pytest

from benches import waveform
from benches.loop import T_CLOSE, closing_drift, closing_frequency, start_kick
from benches.plan import DIVIDE, STEP_V, T_STEP, T_STEP_STOP, step_figures
from benches.spice import BenchError

F_BEFORE = 2.40e9


def tank_and_current(f_after, f_late, load, ripple=2e-3, dv=STEP_V):
    """Tank whose frequency jumps to f_after at the step and moves to f_late between 30 ns after it
    and 40 ns before the end, and a vtune current with a ripple at twice the tank frequency and a
    step charge."""
    time = np.arange(0, T_STEP_STOP, 1e-12)
    start, stop = T_STEP + 30e-9, T_STEP_STOP - 40e-9
    ramp = np.clip((time - start) / (stop - start), 0, 1)
    frequency = np.where(time < T_STEP, F_BEFORE, f_after + (f_late - f_after) * ramp)
    phase = 2 * np.pi * np.cumsum(frequency) * 1e-12
    tank = np.sin(phase)
    tau = 1e-9
    pulse = np.where(time >= T_STEP, np.exp(-(time - T_STEP) / tau) / tau, 0.0)
    current = ripple * np.sin(2 * phase) + load * dv * pulse + 3e-6
    vtune = 0.55 + dv * (1 - np.exp(-np.clip(time - T_STEP, 0, None) / tau)) + 0.03 * np.sin(2 * phase)
    return time, tank, vtune, current


def test_gain_flatness_and_load_of_a_known_step():
    gain = 200e6
    f_after = F_BEFORE + gain * STEP_V
    time, tank, vtune, current = tank_and_current(f_after, f_after + 0.2 * gain * STEP_V, 1.2e-12)
    figures = step_figures(time, tank, vtune, current)
    assert figures["frequency"] == pytest.approx(F_BEFORE, rel=1e-6)
    assert figures["vtune"] == pytest.approx(0.55, abs=1e-4)
    assert figures["gain"] == pytest.approx(gain, rel=0.002)
    assert figures["flatness"] == pytest.approx(0.2, abs=0.005)
    assert figures["load"] == pytest.approx(1.2e-12, rel=0.03)
    assert figures["drift"] == pytest.approx(0.0, abs=1e9)


def test_falling_tuning_gives_negative_gain_and_settling_gives_negative_flatness():
    f_after = F_BEFORE - 4e6
    time, tank, vtune, current = tank_and_current(f_after, F_BEFORE - 2e6, 0.5e-12)
    figures = step_figures(time, tank, vtune, current)
    assert figures["gain"] == pytest.approx(-200e6, rel=0.002)
    assert figures["flatness"] == pytest.approx(-0.5, abs=0.005)


def test_gain_follows_the_step_that_vtune_made():
    # vtune moved half the nominal step: the gain is the frequency change over that
    time, tank, vtune, current = tank_and_current(F_BEFORE + 2e6, F_BEFORE + 2e6, 1.0e-12, dv=STEP_V / 2)
    figures = step_figures(time, tank, vtune, current)
    assert figures["gain"] == pytest.approx(200e6, rel=0.002)
    assert figures["load"] == pytest.approx(1.0e-12, rel=0.03)


def test_charge_drawn_out_of_the_node_reads_as_negative_load():
    time, tank, vtune, current = tank_and_current(F_BEFORE + 4e6, F_BEFORE + 4e6, -1.0e-12)
    assert step_figures(time, tank, vtune, current)["load"] == pytest.approx(-1.0e-12, rel=0.03)


def test_step_needs_whole_cycles_in_each_window():
    time = np.arange(0, T_STEP_STOP, 1e-12)
    with pytest.raises(waveform.WaveformError):
        step_figures(time, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time))


def test_vtune_that_did_not_move_fails():
    time, tank, vtune, current = tank_and_current(F_BEFORE + 4e6, F_BEFORE + 4e6, 1.0e-12)
    with pytest.raises(waveform.WaveformError):
        step_figures(time, tank, np.full_like(time, 0.55), current)


def test_window_frequency_of_a_known_sine():
    time = np.arange(0, 50e-9, 1e-12)
    tank = np.sin(2 * np.pi * 2.41e9 * time + 0.3)
    assert waveform.window_frequency(time, tank, 10e-9, 40e-9) == pytest.approx(2.41e9, rel=1e-6)
    with pytest.raises(waveform.WaveformError):
        waveform.window_frequency(time, tank, 10e-9, 10.5e-9)


def divider_edges(rate):
    """Divider edges of an oscillator at 2.4 GHz at closing whose frequency ramps at `rate` Hz/s."""
    edges, t = [], T_CLOSE - 300e-9
    while t < T_CLOSE + 20e-9:
        edges.append(t)
        f_vco = 2.4e9 + rate * (t - T_CLOSE)
        t += DIVIDE / f_vco
    return np.array(edges)


@pytest.mark.parametrize("rate", [0.0, 0.5e12, -2e12])
def test_closing_drift_of_a_known_ramp(rate):
    assert closing_drift(divider_edges(rate)) == pytest.approx(rate, abs=0.02e12)


def test_closing_drift_needs_edges_before_closing():
    with pytest.raises(BenchError):
        closing_drift(np.array([T_CLOSE + 1e-9, T_CLOSE + 11e-9]))


@pytest.mark.parametrize("frequency", [2.39e9, 2.4e9, 2.412e9])
def test_closing_frequency_of_a_steady_oscillator(frequency):
    edges = T_CLOSE - 300e-9 + DIVIDE / frequency * np.arange(40)
    assert closing_frequency(edges) == pytest.approx(frequency, rel=1e-9)


def test_closing_frequency_needs_edges_before_closing():
    with pytest.raises(BenchError):
        closing_frequency(np.array([T_CLOSE - 5e-9, T_CLOSE + 5e-9]))


def test_closing_frequency_at_another_closing_time():
    early = DIVIDE / 2.39e9 * np.arange(80)
    late = early[-1] + DIVIDE / 2.41e9 * np.arange(1, 80)
    edges = np.concatenate((early, late))
    assert closing_frequency(edges, close=early[-1]) == pytest.approx(2.39e9, rel=1e-9)
    assert closing_frequency(edges, close=late[-1]) == pytest.approx(2.41e9, rel=1e-9)


def relaxing_difference(kick, tau=60e-9, rise=10e-9, stop=300e-9, ripple=0.03, offset=0.0):
    """vtune less C2 after a start-up kick delivered over `rise` and spreading into C2 with `tau`."""
    time = np.linspace(0, stop, int(round(stop / 2e-12)) + 1)
    difference = np.zeros_like(time)
    for k in range(1, time.size):
        inflow = kick / rise * np.exp(-time[k] / rise)
        difference[k] = difference[k - 1] + (inflow - difference[k - 1] / tau) * (time[k] - time[k - 1])
    return time, difference + offset * (1 - np.exp(-time / tau)) + ripple * np.sin(2 * np.pi * 4.8e9 * time)


@pytest.mark.parametrize("kick, tau, offset", [(17e-3, 60e-9, 0.0), (-8e-3, 40e-9, 0.0), (5e-3, 90e-9, 0.0),
                                               (25e-3, 45e-9, -0.05e-3), (12e-3, 55e-9, 0.3e-3)])
def test_start_kick_of_a_known_relaxation(kick, tau, offset):
    time, difference = relaxing_difference(kick, tau, offset=offset)
    assert start_kick(time, difference, 300e-9) == pytest.approx(kick, rel=0.03)


def test_start_kick_that_does_not_decay_fails():
    time = np.linspace(0, 300e-9, 150001)
    with pytest.raises(BenchError):
        start_kick(time, np.full_like(time, 5e-3), 300e-9)
    with pytest.raises(BenchError):
        start_kick(time, 1e-3 * time / 300e-9, 300e-9)
    with pytest.raises(BenchError):
        start_kick(time, 1e-3 * np.exp(time / 100e-9), 300e-9)
