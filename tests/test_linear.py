import numpy as np
import pytest

from model.linear import (Filter, Loop, MeasuredTransimpedance, bandwidth_and_peaking, bandwidth_margin, crossover,
                          frequency_grid, worst_bandwidth)

EXAMPLE = Filter(c1=1e-12, r1=33e3, c2=50e-12, r3=10e3, c3=0.3e-12)


@pytest.mark.parametrize("gain, bandwidth", [(0.7, 1.50e6), (1.0, 2.22e6), (1.3, 2.87e6)])
def test_example_filter_bandwidth(gain, bandwidth):
    loop = Loop(icp=150e-6 * gain, kvco_hz_per_v=46.67e6, divide=24, filter=EXAMPLE)
    found, peaking = bandwidth_and_peaking(loop)
    assert found == pytest.approx(bandwidth, rel=0.01)
    assert peaking < 0.7


def test_example_filter_margin():
    loop = Loop(icp=150e-6, kvco_hz_per_v=46.67e6, divide=24, filter=EXAMPLE)
    fc, margin = crossover(loop)
    assert fc == pytest.approx(1.40e6, rel=0.01)
    assert margin == pytest.approx(64.4, abs=0.5)


def test_second_order_loop_against_closed_form():
    # C1 and C3 negligible: a second-order loop, wn^2 = Icp Kvco / (N C2) with Kvco in Hz/V
    tiny = Filter(c1=1e-18, r1=10e3, c2=100e-12, r3=1.0, c3=1e-18)
    loop = Loop(icp=100e-6, kvco_hz_per_v=50e6, divide=20, filter=tiny)
    wn = np.sqrt(100e-6 * 50e6 / (20 * 100e-12))
    zeta = 0.5 * 10e3 * 100e-12 * wn
    f = np.array([wn / (2 * np.pi)])
    closed = loop.closed_loop(f)[0]
    # H(j wn) = (1 + j 2 zeta) / (j 2 zeta)
    expected = (1 + 2j * zeta) / (2j * zeta)
    assert closed == pytest.approx(expected, rel=1e-3)


def test_halving_the_pump_lowers_the_bandwidth():
    full = bandwidth_and_peaking(Loop(150e-6, 46.67e6, 24, EXAMPLE))[0]
    half = bandwidth_and_peaking(Loop(75e-6, 46.67e6, 24, EXAMPLE))[0]
    assert half < 0.7 * full


def test_c2_at_a_tenth_peaks():
    low_c2 = Filter(c1=1e-12, r1=33e3, c2=5e-12, r3=10e3, c3=0.3e-12)
    assert bandwidth_and_peaking(Loop(150e-6, 46.67e6, 24, low_c2))[1] > 1.5


def test_no_crossing_fails():
    loop = Loop(icp=1e-30, kvco_hz_per_v=1.0, divide=24, filter=EXAMPLE)
    with pytest.raises(ValueError):
        crossover(loop)


def second_order(zeta, wn=2 * np.pi * 1e6):
    # C1 and C3 negligible: wn^2 = Icp Kvco / (N C2), zeta = R1 C2 wn / 2
    c2 = 100e-12
    icp_kvco = wn ** 2 * 24 * c2
    return Loop(icp=100e-6, kvco_hz_per_v=icp_kvco / 100e-6, divide=24,
                filter=Filter(c1=1e-20, r1=2 * zeta / (wn * c2), c2=c2, r3=1e-3, c3=1e-20))


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0, 2.0])
def test_second_order_bandwidth_and_peaking_against_closed_form(zeta):
    wn = 2 * np.pi * 1e6
    b = 1 + 2 * zeta ** 2
    bandwidth = wn * np.sqrt(b + np.sqrt(b ** 2 + 1)) / (2 * np.pi)
    x2 = (np.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = (1 + 4 * zeta ** 2 * x2) / ((1 - x2) ** 2 + 4 * zeta ** 2 * x2)
    found_bandwidth, found_peaking = bandwidth_and_peaking(second_order(zeta))
    assert found_bandwidth == pytest.approx(bandwidth, rel=2e-3)
    assert found_peaking == pytest.approx(10 * np.log10(peak), abs=0.01)


def test_measured_transimpedance_matches_the_filter_it_came_from():
    f = frequency_grid(1e3, 1e9, 100)
    loaded = Filter(c1=1e-12, r1=8.44e3, c2=196e-12, r3=404, c3=5.2e-12)
    measured = MeasuredTransimpedance(f, loaded.transimpedance(2j * np.pi * f))
    between = np.array([1.234e5, 2.1e6, 3.3e7])
    assert measured.transimpedance(2j * np.pi * between) == pytest.approx(loaded.transimpedance(2j * np.pi * between),
                                                                         rel=1e-4)
    grid = f[(f >= 1e4) & (f <= 5e8)]
    direct = bandwidth_and_peaking(Loop(148e-6, 179e6, 24, loaded), grid)
    through = bandwidth_and_peaking(Loop(148e-6, 179e6, 24, measured), grid)
    assert through == pytest.approx(direct, rel=1e-4)


def test_measured_transimpedance_rejects_garbled_data():
    f = np.array([1e3, 1e4, 1e5])
    with pytest.raises(ValueError):
        MeasuredTransimpedance(f, np.array([1 + 1j, np.nan, 1j]))
    with pytest.raises(ValueError):
        MeasuredTransimpedance(f, np.array([1j, 1j]))
    with pytest.raises(ValueError):
        MeasuredTransimpedance(f[::-1], np.array([1j, 1j, 1j]))
    measured = MeasuredTransimpedance(f, np.array([1j, 1j, 1j]))
    with pytest.raises(ValueError):
        measured.transimpedance(2j * np.pi * np.array([1e6]))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bandwidth_is_the_one_nearer_a_limit(order):
    assert worst_bandwidth([1.7e6, 2.8e6][::order], 1.5e6, 3e6) == 2.8e6
    assert worst_bandwidth([1.6e6, 2.7e6][::order], 1.5e6, 3e6) == 1.6e6
    assert worst_bandwidth([1.4e6, 2.9e6][::order], 1.5e6, 3e6) == 1.4e6
    assert worst_bandwidth([2.0e6, 3.2e6][::order], 1.5e6, 3e6) == 3.2e6


def test_bandwidth_margin_below_one_is_a_miss():
    assert bandwidth_margin(1.4e6, 1.5e6, 3e6) < 1
    assert bandwidth_margin(3.1e6, 1.5e6, 3e6) < 1
    assert bandwidth_margin(2.1e6, 1.5e6, 3e6) == pytest.approx(1.4)
    with pytest.raises(ValueError):
        worst_bandwidth([], 1.5e6, 3e6)
