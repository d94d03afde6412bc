import numpy as np
import pytest

from model.linear import Filter, Loop, bandwidth_and_peaking, crossover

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
