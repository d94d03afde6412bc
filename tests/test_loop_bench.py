import pytest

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
