import numpy as np
import pytest

from benches import blocks
from benches.blocks import CURVE_SKEWS, charge_curve, curve_zero
from benches.spice import BenchError

PATH = 960e-12
ICP = 146e-6


def pump(offset=-19e-12, low=ICP, high=ICP, path=PATH, names=None):
    """Pin skew of each run and three periods of charge, the last settled, with its zero at offset
    and different slopes either side."""
    def run(name, skew):
        if names is not None:
            names.append(name)
        pin = skew + path + 0.3e-12
        slope = high if pin > offset else low
        settled = slope * (pin - offset)
        return pin, np.array([settled + 2e-15, settled + 1e-15, settled])
    return run


def test_curve_of_a_known_pump():
    names = []
    skews, charges = charge_curve(pump(names=names), PATH)
    assert names == [f"curve{index}" for index in range(len(CURVE_SKEWS))]
    assert skews == pytest.approx(np.array(CURVE_SKEWS) + 0.3e-12, abs=1e-18)
    assert charges == pytest.approx(ICP * (skews + 19e-12), rel=1e-9)


def test_zero_and_slope_near_zero():
    # the runs either side of the zero are at -19.7 and -9.7 ps, with the bend at -15 ps between them
    skews, charges = charge_curve(pump(offset=-15e-12, low=100e-6, high=150e-6), PATH)
    below, above = -100e-6 * 4.7e-12, 150e-6 * 5.3e-12
    zero, slope = curve_zero(skews, charges)
    assert slope == pytest.approx((above - below) / 10e-12, rel=1e-9)
    assert zero == pytest.approx(-19.7e-12 - below / slope, abs=1e-16)


@pytest.mark.parametrize("offset", [-5e-12, 8e-12])
def test_zero_follows_the_offset_of_either_sign(offset):
    zero, slope = curve_zero(*charge_curve(pump(offset=offset), PATH))
    assert zero == pytest.approx(offset, abs=1e-15)
    assert slope == pytest.approx(ICP, rel=1e-9)


def test_skews_given_in_any_order_come_back_sorted():
    skews, charges = charge_curve(pump(), PATH, skews=(50e-12, -30e-12, 0.0, 10e-12))
    assert np.all(np.diff(skews) > 0)
    assert np.all(np.diff(charges) > 0)


def test_a_falling_charge_fails():
    def run(name, skew):
        return skew + PATH, np.array([-ICP * (skew + PATH)])
    with pytest.raises(BenchError):
        charge_curve(run, PATH)


def test_a_garbled_run_fails():
    def run(name, skew):
        return float("nan"), np.array([0.0])
    with pytest.raises(BenchError):
        charge_curve(run, PATH)


def test_two_runs_at_one_pin_skew_fail():
    def run(name, skew):
        return 0.0, np.array([1e-15])
    with pytest.raises(BenchError):
        charge_curve(run, PATH)


def test_a_curve_without_a_zero_fails():
    with pytest.raises(BenchError):
        curve_zero(*charge_curve(pump(offset=-100e-12), PATH))


class Columns:
    def __init__(self, starts):
        self.starts = list(starts)
        self.calls = []

    def __call__(self, corner, name, skew, vtune, load, cycles, probes=()):
        self.calls.append(vtune)
        start = self.starts.pop(0) if self.starts else vtune
        pin = skew + PATH
        return pin, np.array([ICP * pin]), np.array([10e-9]), {"vtune": np.array([start, vtune])}


def test_a_run_that_misses_its_operating_point_is_repeated_nearby(monkeypatch):
    fake = Columns([0.25, 0.25])
    monkeypatch.setattr(blocks, "skew_run", fake)
    skews, charges = blocks.measure_curve(None, 0.6, 2e-12, PATH)
    assert fake.calls[:3] == pytest.approx([0.6, 0.601, 0.599], abs=1e-12)
    assert len(fake.calls) == len(CURVE_SKEWS) + 2
    assert charges == pytest.approx(ICP * skews, rel=1e-9)


def test_a_run_that_never_reaches_its_operating_point_fails(monkeypatch):
    monkeypatch.setattr(blocks, "skew_run", Columns([0.25] * 10))
    with pytest.raises(BenchError):
        blocks.measure_curve(None, 0.6, 2e-12, PATH)
