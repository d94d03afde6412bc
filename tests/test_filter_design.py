import pytest

from model.filter_design import REFERENCE, report, scaled_filter


def test_reference_gain_gives_reference_filter():
    filter_, load = scaled_filter(150e-6, 46.67e6, 0.0)
    assert filter_.r1 == pytest.approx(REFERENCE.r1)
    assert filter_.c2 == pytest.approx(REFERENCE.c2)
    assert filter_.c3 == pytest.approx(REFERENCE.c3)


def test_double_gain_halves_the_impedances():
    filter_, _ = scaled_filter(300e-6, 46.67e6, 0.0)
    assert filter_.r1 == pytest.approx(REFERENCE.r1 / 2)
    assert filter_.c1 == pytest.approx(REFERENCE.c1 * 2)
    assert filter_.c2 == pytest.approx(REFERENCE.c2 * 2)
    figures = report(300e-6, 46.67e6, filter_, 0.0)
    assert figures["bandwidth_mhz"] == pytest.approx(2.22, abs=0.03)


def test_varactor_load_comes_out_of_c3():
    filter_, load = scaled_filter(150e-6, 46.67e6, 0.1e-12)
    assert filter_.c3 == pytest.approx(0.2e-12)
    assert load == pytest.approx(0.1e-12)


def test_load_above_c3_moves_into_r3():
    filter_, load = scaled_filter(150e-6, 46.67e6, 0.6e-12)
    assert filter_.c3 == 0.0
    assert filter_.r3 * load == pytest.approx(REFERENCE.r3 * REFERENCE.c3)
    figures = report(150e-6, 46.67e6, filter_, load)
    assert figures["bandwidth_mhz"] == pytest.approx(2.22, abs=0.03)
