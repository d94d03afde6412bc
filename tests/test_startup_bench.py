import numpy as np
import pytest

from benches.spice import BenchError
from benches.startup import envelope_start, largest_pair, settling_time


def test_settling_of_an_exponential():
    time = np.linspace(0, 2e-6, 20001)
    tau = 100e-9
    start = 0.2e-6
    value = np.where(time < start, 0.0, 150e-6 * (1 - np.exp(-(time - start) / tau)))
    settle = settling_time(time, value, start, 1.9e-6, 0.01)
    assert settle == pytest.approx(tau * np.log(100), rel=0.01)


def test_settling_of_a_value_already_there():
    time = np.linspace(0, 1e-6, 1001)
    assert settling_time(time, np.full(time.size, 0.9), 0.1e-6, 0.9e-6, 0.01) == 0.0


def test_settling_sees_a_late_disturbance():
    time = np.linspace(0, 1e-6, 10001)
    value = np.full(time.size, 1.0)
    value[(time > 0.7e-6) & (time < 0.71e-6)] = 1.2
    assert settling_time(time, value, 0.1e-6, 0.9e-6, 0.01) == pytest.approx(0.61e-6, abs=1e-9)


def test_envelope_start_of_a_growing_sine():
    time = np.linspace(0, 100e-9, 200001)
    start = 10e-9
    envelope = np.where(time < start, 0.0, 1.5 * (1 - np.exp(-(time - start) / 5e-9)))
    tank = envelope * np.sin(2 * np.pi * 2.4e9 * time)
    found = envelope_start(time, tank, start, 0.5, 1.5)
    assert found == pytest.approx(5e-9 * np.log(2), abs=0.3e-9)


def test_envelope_that_never_grows_fails():
    time = np.linspace(0, 100e-9, 10001)
    with pytest.raises(BenchError):
        envelope_start(time, 0.01 * np.sin(2 * np.pi * 2.4e9 * time), 10e-9, 0.5, 1.5)


def test_largest_pair_finds_the_drain_swing_against_the_gate():
    time = np.linspace(0, 10e-9, 2001)
    swing = np.sin(2 * np.pi * 2.4e9 * time)
    columns = {"time": time, "d": 0.9 + 1.1 * swing, "s": 0.9 - 0.2 * swing, "g": np.zeros(time.size)}
    peak, pair = largest_pair(columns, ["d", "s", "g"], 0.0)
    assert peak == pytest.approx(2.0, abs=0.01)
    assert set(pair) in ({"d", "g"}, {"d", "vss"})


def test_largest_pair_in_both_orders_and_only_after_start():
    time = np.linspace(0, 10e-9, 1001)
    early = np.where(time < 5e-9, 3.0, 0.0)
    one = {"time": time, "a": early, "b": np.full(time.size, 1.5)}
    other = {"time": time, "a": np.full(time.size, 1.5), "b": early}
    assert largest_pair(one, ["a", "b"], 6e-9) == (pytest.approx(1.5), ("a", "b"))
    assert largest_pair(other, ["a", "b"], 6e-9)[0] == pytest.approx(1.5)
    assert largest_pair(one, ["a", "b"], 0.0)[0] == pytest.approx(3.0)


def test_largest_pair_with_a_missing_terminal_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(BenchError):
        largest_pair({"time": time, "a": time}, ["a", "b"], 0.0)
