import numpy as np
import pytest

from benches.filter import design_margin
from benches.spice import BenchError

R = 4.49e3
C = 368e-12
DIVIDE = 24


def series_rc(f):
    return R + 1 / (2j * np.pi * f * C)


def gain_for(ratio):
    """Icp * Kvco that puts the crossover of a series R-C at `ratio` times its zero."""
    omega = ratio / (R * C)
    return DIVIDE * omega / (R * np.sqrt(1 + 1 / ratio**2))


def sweep():
    f = np.logspace(3, 9, 601)
    return f, series_rc(f)


def test_margin_of_a_series_rc_above_its_zero():
    f, z = sweep()
    fc, margin = design_margin(f, z, icp=1.0, kvco=gain_for(np.sqrt(3)), divide=DIVIDE)
    assert margin == pytest.approx(60.0, abs=0.3)
    assert fc == pytest.approx(np.sqrt(3) / (2 * np.pi * R * C), rel=0.01)


def test_twice_the_gain_moves_crossover_and_margin():
    f, z = sweep()
    fc, margin = design_margin(f, z, icp=2.0, kvco=gain_for(np.sqrt(3)), divide=DIVIDE)
    assert fc > 1.8 * np.sqrt(3) / (2 * np.pi * R * C)
    assert margin > 70.0


def test_the_sign_of_the_impedance_phase_is_kept():
    f, z = sweep()
    _, margin = design_margin(f, np.conj(z), icp=1.0, kvco=gain_for(np.sqrt(3)), divide=DIVIDE)
    assert margin == pytest.approx(120.0, abs=0.3)


def test_the_design_filter_with_a_tenth_of_c2_loses_its_margin():
    from model.linear import Filter

    f = np.logspace(3, 9, 601)
    margins = []
    for c2 in (368e-12, 36.8e-12):
        design = Filter(c1=1.88e-12, r1=4.49e3, c2=c2, r3=215, c3=9.94e-12)
        margins.append(design_margin(f, design.transimpedance(2j * np.pi * f))[1])
    assert margins[0] > 50 > margins[1]


def test_gain_that_never_falls_to_unity_fails():
    f, z = sweep()
    with pytest.raises(BenchError):
        design_margin(f, z, icp=1e6, kvco=1e12, divide=DIVIDE)


def test_sweep_short_of_the_grid_fails():
    f = np.array([1e3, 2e3, 3e3])
    with pytest.raises(BenchError):
        design_margin(f, series_rc(f))


def test_garbled_sweep_fails():
    f, z = sweep()
    z[10] = np.nan
    with pytest.raises((BenchError, ValueError)):
        design_margin(f, z)
