import pathlib
import tomllib

import numpy as np
import pytest

from benches.outbuf import AMPLITUDE, duty_cycle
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


def test_every_corner_has_a_tank_amplitude():
    signoff = pathlib.Path(__file__).resolve().parent.parent / "signoff"
    corners = []
    for path in (signoff / "brusk.limits.toml", signoff / "crossings" / "crossings.toml"):
        corners += [corner["name"] for corner in tomllib.loads(path.read_text())["corner"]]
    assert sorted(corners) == sorted(AMPLITUDE)
