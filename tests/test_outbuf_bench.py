import pathlib
import tomllib

import numpy as np
import pytest

from benches import tank
from benches.outbuf import chain_counts, cycle_duties, duty_cycle, miscounts, worst_duty
from benches.spice import BenchError
from benches.waveform import WaveformError

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY


def clock(duty, cycles=40, start_high=False, edge=30e-12, steps=200):
    """A trapezoidal clock of the given duty cycle between 0 and 1.8 V."""
    time = np.arange(cycles * steps) * PERIOD / steps
    phase = (time / PERIOD + (0.5 * duty if start_high else 0.0)) % 1.0
    ramp = edge / PERIOD
    level = np.clip(np.minimum(phase / ramp, (duty + ramp - phase) / ramp), 0.0, 1.0)
    return time, 1.8 * level


@pytest.mark.parametrize("duty", [0.4, 0.6])
@pytest.mark.parametrize("start_high", [False, True])
def test_known_duty_either_start(duty, start_high):
    time, value = clock(duty, start_high=start_high)
    assert duty_cycle(time, value, 0.9, FREQUENCY, 30) == pytest.approx(duty, abs=1e-3)


def test_inverted_clock_shows_the_complement():
    time, value = clock(0.4)
    assert duty_cycle(time, 1.8 - value, 0.9, FREQUENCY, 30) == pytest.approx(0.6, abs=1e-3)


def test_flat_input_fails():
    time = np.linspace(0, 20e-9, 10001)
    with pytest.raises(WaveformError):
        duty_cycle(time, np.full(time.size, 1.8), 0.9, FREQUENCY, 30)


def test_glitch_fails():
    time, value = clock(0.5)
    value = value.copy()
    value[(time > 30.1 * PERIOD) & (time < 30.15 * PERIOD)] = 0.0
    with pytest.raises(WaveformError):
        duty_cycle(time, value, 0.9, FREQUENCY, 30)


def test_wrong_frequency_fails():
    time, value = clock(0.5)
    with pytest.raises(WaveformError):
        duty_cycle(time, value, 0.9, 2 * FREQUENCY, 30)


def test_too_few_cycles_fail():
    time, value = clock(0.5, cycles=10)
    with pytest.raises(WaveformError):
        duty_cycle(time, value, 0.9, FREQUENCY, 30)


def test_every_corner_has_a_tank_drive():
    signoff = pathlib.Path(__file__).resolve().parent.parent / "signoff"
    corners = []
    for path in (signoff / "brusk.limits.toml", signoff / "crossings" / "crossings.toml"):
        corners += [corner["name"] for corner in tomllib.loads(path.read_text())["corner"]]
    assert sorted(corners) == sorted(tank.AMPLITUDE) == sorted(tank.COMMON)


def test_own_temperatures_are_those_of_the_lock():
    signoff = pathlib.Path(__file__).resolve().parent.parent / "signoff"
    corners = tomllib.loads((signoff / "brusk.limits.toml").read_text())["corner"]
    assert {corner["name"]: float(corner["temp"]) for corner in corners} == tank.OWN_TEMPERATURE


def cycles_of(duties, edge=30e-12, steps=200):
    """A clock whose successive cycles have the given duty cycles."""
    pieces = [clock(duty, cycles=1, edge=edge, steps=steps)[1] for duty in duties]
    value = np.concatenate(pieces + [np.zeros(1)])
    return np.arange(value.size) * PERIOD / steps, value


def test_each_cycle_keeps_its_own_duty():
    duties = [0.5, 0.45, 0.55, 0.5, 0.3, 0.5]
    time, value = cycles_of(duties)
    measured = cycle_duties(time, value, 0.9, 0.0)
    assert measured == pytest.approx(duties[:-1], abs=2e-3)


def test_cycles_before_the_start_are_left_out():
    time, value = cycles_of([0.2, 0.2, 0.5, 0.5, 0.5])
    assert cycle_duties(time, value, 0.9, 1.9 * PERIOD) == pytest.approx([0.5, 0.5], abs=2e-3)


def test_a_mean_hides_what_each_cycle_shows():
    time, value = cycles_of([0.3, 0.7] * 20)
    assert duty_cycle(time, value, 0.9, FREQUENCY, 30) == pytest.approx(0.5, abs=2e-3)
    assert worst_duty(cycle_duties(time, value, 0.9, 0.0)) == pytest.approx(0.3, abs=2e-3)


@pytest.mark.parametrize("duties, worst", [([0.49, 0.515], 0.515), ([0.515, 0.49], 0.515),
                                           ([0.52, 0.47], 0.47), ([0.47, 0.52], 0.47)])
def test_worst_is_furthest_from_half_in_either_order(duties, worst):
    assert worst_duty(duties) == worst


def test_no_cycle_fails():
    with pytest.raises(WaveformError):
        worst_duty([])
    time = np.linspace(0, 20e-9, 10001)
    with pytest.raises(WaveformError):
        cycle_duties(time, np.full(time.size, 1.8), 0.9, 0.0)


def divided(inputs, ratio, drop=()):
    """Every `ratio`-th input edge, delayed a little, less the output edges numbered in `drop`."""
    outputs = np.asarray(inputs)[::ratio] + 10e-12
    return np.delete(outputs, list(drop))


INPUTS = np.arange(240) * PERIOD
END = 240 * PERIOD


@pytest.mark.parametrize("ratio", [1, 2, 3, 4])
def test_exact_division_counts_nothing(ratio):
    assert miscounts(INPUTS, divided(INPUTS, ratio), ratio, 0.0, END) == 0


def test_a_ratio_off_by_a_factor_fails_every_period():
    outputs = divided(INPUTS, 4)
    assert miscounts(INPUTS, outputs, 2, 0.0, END) >= outputs.size - 1
    assert miscounts(INPUTS, divided(INPUTS, 2), 4, 0.0, END) > 50


def test_a_dropped_edge_counts():
    assert miscounts(INPUTS, divided(INPUTS, 3, drop=[20]), 3, 0.0, END) == 1


def test_an_output_that_stops_or_never_starts_counts():
    outputs = divided(INPUTS, 2)
    assert miscounts(INPUTS, outputs[:60], 2, 0.0, END) == 60
    assert miscounts(INPUTS, outputs[60:], 2, 0.0, END) == 60
    assert miscounts(INPUTS, [], 2, 0.0, END) == 119
    assert miscounts(INPUTS, [], 1, 0.0, END) == 239


def chain(drop=()):
    """Waveforms of a clean clock chain at 2.4 GHz with square clocks, less the clk_div cycles in
    `drop`."""
    steps = 40
    time = np.arange(240 * steps) * PERIOD / steps
    phase = time / PERIOD + 0.25
    columns = {"time": time}
    for node, ratio in (("clk_out", 1), ("clk_div", 1), ("div2_out", 2), ("div6_out", 6), ("div_out", 24)):
        columns[node] = 1.8 * ((phase / ratio) % 1.0 < 0.5)
    for cycle in drop:
        columns["clk_div"][(phase >= cycle) & (phase < cycle + 1)] = 0.0
    return columns


def test_a_clean_chain_counts_nothing():
    counts = chain_counts(chain(), 1.8, FREQUENCY, 10e-9, 95e-9)
    assert counts == {"clk_out": 0, "clk_div": 0, "div2_out": 0, "div6_out": 0, "div_out": 0}


def test_a_missing_clock_edge_shows_at_clk_div():
    counts = chain_counts(chain(drop=[100]), 1.8, FREQUENCY, 10e-9, 95e-9)
    assert counts["clk_div"] == 1
    assert counts["clk_out"] == 0


def test_a_window_too_short_for_the_chain_fails():
    with pytest.raises(WaveformError):
        chain_counts(chain(), 1.8, FREQUENCY, 10e-9, 25e-9)


class Named:
    def __init__(self, name):
        self.name = name


@pytest.mark.parametrize("name, temperature, expected", [("ss_hot", "125", "ss_hot"), ("ss_hot", "-40", "ss_cold"),
                                                         ("tt", "27", "tt"), ("ss_cold", "-40", "ss_cold")])
def test_drive_follows_the_corner_and_its_temperature(monkeypatch, name, temperature, expected):
    monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    assert tank.drive(Named(name)) == (expected, tank.AMPLITUDE[expected], tank.COMMON[expected])


def test_ss_cold_is_driven_at_its_own_common_mode():
    assert tank.COMMON["ss_cold"] < tank.COMMON["ss_hot"]


@pytest.mark.parametrize("name, temperature", [("ss_hot", "27"), ("tt", "-40"), ("unknown", "27"), ("tt", "hot")])
def test_drive_without_a_known_tank_fails(monkeypatch, name, temperature):
    monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    with pytest.raises(BenchError):
        tank.drive(Named(name))


def test_drive_without_a_temperature_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(BenchError):
        tank.drive(Named("tt"))
