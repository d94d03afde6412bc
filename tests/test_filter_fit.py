import numpy as np
import pytest

from model.filter_fit import fit_filter
from model.linear import Filter, frequency_grid

F = frequency_grid(1e3, 1e9, 100)


@pytest.mark.parametrize("filter_", [Filter(1e-12, 8.44e3, 196e-12, 404, 5.2e-12),
                                     Filter(1e-12, 8.44e3, 19.6e-12, 404, 5.2e-12),
                                     Filter(2e-12, 16.5e3, 100e-12, 1e3, 2e-12)])
def test_fit_gives_back_each_value(filter_):
    s = 2j * np.pi * F
    fitted, error = fit_filter(F, filter_.pump_impedance(s), filter_.transimpedance(s))
    assert error < 1e-6
    for name in ("c1", "r1", "c2", "r3", "c3"):
        assert getattr(fitted, name) == pytest.approx(getattr(filter_, name), rel=1e-4)


def test_fit_that_cannot_match_reports_its_error():
    filter_ = Filter(1e-12, 8.44e3, 196e-12, 404, 5.2e-12)
    s = 2j * np.pi * F
    tune = filter_.transimpedance(s) * (1 + 0.2 * (F > 1e7))
    _, error = fit_filter(F, filter_.pump_impedance(s), tune)
    assert error > 0.05


def test_a_resistive_start_fails():
    with pytest.raises(ValueError):
        fit_filter(F, np.full(F.size, 1e3 + 0j), np.full(F.size, 1e3 + 0j))
    with pytest.raises(ValueError):
        fit_filter(F[:5], np.ones(5) * 1j, np.ones(5) * 1j)
