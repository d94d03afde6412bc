import numpy as np
import pytest

from benches.loop import last_turn, settled_offset
from benches.plan import F_TARGET, binary_search, lock_point
from benches.spice import BenchError


def bank(top, step):
    """Frequency at vmid falling by one step for each code."""
    return lambda code: top - step * code


@pytest.mark.parametrize("top, expected", [(2.66e9, 16), (2.60e9, 12), (2.45e9, 3), (2.40e9 + 7e6, 0)])
def test_search_finds_the_nearest_band(top, expected):
    step = 16e6
    code = binary_search(bank(top, step))
    assert code == expected
    assert abs(top - step * code - F_TARGET) <= step / 2


def test_search_with_the_wrong_sign_would_miss():
    # a bank whose frequency rises with the code puts the search at the wrong end
    rising = lambda code: 2.2e9 + 16e6 * code  # noqa: E731
    code = binary_search(rising)
    assert abs(rising(code) - F_TARGET) > 100e6


def test_search_counts_each_code_once_at_most():
    calls = []

    def frequency_at(code):
        calls.append(code)
        return 2.66e9 - 16e6 * code

    binary_search(frequency_at)
    assert len(calls) <= 8


def test_lock_point_on_a_straight_line():
    levels = [0.3, 0.6, 0.9, 1.2, 1.5]
    frequencies = [F_TARGET + 50e6 * (level - 0.8) for level in levels]
    vtune, gain = lock_point(levels, frequencies)
    assert vtune == pytest.approx(0.8, abs=1e-9)
    assert gain == pytest.approx(50e6, rel=1e-9)


def test_lock_point_outside_the_band_fails():
    levels = [0.3, 0.9, 1.5]
    with pytest.raises(BenchError):
        lock_point(levels, [2.30e9, 2.32e9, 2.34e9])


def test_lock_point_with_falling_gain_fails():
    levels = [0.3, 0.9, 1.5]
    with pytest.raises(BenchError):
        lock_point(levels, [2.42e9, 2.40e9, 2.38e9])


def ringing_then_tail(offset, amplitude, ratio, edges=90):
    """A step response that swings past the tail's start, then decays toward `offset` by `ratio` an edge."""
    index = np.arange(edges)
    ring = 150e-12 * np.cos(np.pi * index / (60 if amplitude < 0 else 30))
    tail = offset + amplitude * ratio ** np.maximum(index - 30, 0)
    return np.where(index < 30, ring, tail)


@pytest.mark.parametrize("amplitude", [-9e-12, 9e-12])
def test_settled_offset_removes_the_tail(amplitude):
    errors = ringing_then_tail(-24.8e-12, amplitude, 0.93)
    assert abs(np.mean(errors[-20:]) + 24.8e-12) > 0.1e-12
    assert settled_offset(errors) == pytest.approx(-24.8e-12, abs=0.02e-12)


def test_settled_offset_of_a_flat_trace_is_its_mean():
    errors = np.full(90, 3.0e-12)
    errors[:30] = np.linspace(150e-12, -20e-12, 30)
    errors[30:] += 0.05e-12 * np.sin(np.arange(60))
    assert settled_offset(errors) == pytest.approx(np.mean(errors[-20:]), abs=1e-18)


def test_settled_offset_ignores_the_edges_jitter():
    errors = ringing_then_tail(-10e-12, 8e-12, 0.9)
    errors[40::2] += 0.05e-12
    assert settled_offset(errors) == pytest.approx(-10e-12, abs=0.1e-12)


def test_last_turn_finds_the_last_real_extreme():
    errors = np.array([0, 5, 10, 8, 3, 3.1, 3.05, 4, 6, 6.02, 6.01]) * 1e-12
    assert last_turn(errors, 0.2e-12) == 4
    assert last_turn(errors[::-1], 0.2e-12) == 8


@pytest.mark.parametrize("errors", [np.zeros(10), np.concatenate((np.zeros(45), [np.nan], np.zeros(44)))])
def test_settled_offset_of_a_short_or_broken_trace_fails(errors):
    with pytest.raises(BenchError):
        settled_offset(errors)


def test_settled_offset_of_a_growing_tail_fails():
    errors = ringing_then_tail(-10e-12, 2e-12, 1.05)
    with pytest.raises(BenchError):
        settled_offset(errors)
