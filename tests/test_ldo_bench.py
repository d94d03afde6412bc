import math

import numpy as np
import pytest

from benches.ldo import (at_frequency, device_noise, dropout, loop_gain, middlebrook, phase_margin, probed,
                         read_value, rejection_db, short_name)
from benches.spice import BenchError

NETLIST = """* cells
.subckt brusk_other a b
XM1 a fb b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends brusk_other
.subckt brusk_ldo vreg vref vb en vdd vss
XM1 da fb tail vss sky130_fd_pr__nfet_01v8_lvt w=900 l=1 $ pair
XM2 g ref tail vss sky130_fd_pr__nfet_01v8_lvt w=900 l=1 $ pair
XR1 vreg fb sky130_fd_pr__res_generic_po w=2 l=4.8 $ divider
XR2 fb dfoot sky130_fd_pr__res_generic_po w=2 l=23.4 $ divider
.ends brusk_ldo
"""


def test_read_value_takes_the_echoed_number():
    log = "noise\nldo_vreg_v = 1.4462\nldo_top_v = 1.40\n"
    assert read_value(log, "ldo_vreg_v") == pytest.approx(1.4462)
    assert read_value(log, "ldo_top_v") == pytest.approx(1.40)


@pytest.mark.parametrize("log", ["ldo_top_v = 1.45\n", "ldo_vreg_v = 1.5O\n", "ldo_vreg_v = nan\n",
                                 "ldo_vreg_v = 1.5\nldo_vreg_v = 1.6\n", ""])
def test_read_value_fails_on_a_missing_or_garbled_value(log):
    with pytest.raises(BenchError):
        read_value(log, "ldo_vreg_v")


def single_pole(f, dc=0.01, pole=3e6):
    """Supply gain that rises from dc above a pole, as a regulator's does past its loop's crossover."""
    return dc * np.sqrt(1 + (f / pole) ** 2)


def test_rejection_of_a_known_sweep():
    f = np.logspace(3, 9, 121)
    gain = single_pole(f)
    assert rejection_db(f, gain, 1e6) == pytest.approx(-20 * math.log10(single_pole(1e6)), abs=0.05)
    assert rejection_db(f, gain, 100e6) == pytest.approx(-20 * math.log10(single_pole(100e6)), abs=0.05)
    assert rejection_db(f, gain, 1e6) > rejection_db(f, gain, 100e6) + 25


def test_rejection_is_negative_where_the_output_moves_more_than_the_supply():
    f = np.logspace(3, 9, 61)
    assert rejection_db(f, np.full_like(f, 2.0), 1e6) == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("point", [100.0, 1e10])
def test_a_point_outside_the_sweep_fails(point):
    f = np.logspace(3, 9, 61)
    with pytest.raises(BenchError):
        at_frequency(f, np.ones_like(f), point)


def test_a_magnitude_that_is_not_positive_fails():
    f = np.logspace(3, 9, 61)
    gain = np.ones_like(f)
    gain[10] = 0.0
    with pytest.raises(BenchError):
        rejection_db(f, gain, 1e6)


def two_poles(f, dc=1000.0, first=10e3, second=20e6):
    s = 1j * f
    return dc / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    f = np.logspace(3, 9, 601)
    crossover, margin = phase_margin(f, two_poles(f))
    # |T| = 1 where f1 f2 ... solved numerically on a fine grid
    fine = np.logspace(6, 8, 200001)
    exact = fine[np.argmin(np.abs(np.abs(two_poles(fine)) - 1))]
    expected = 180 + np.degrees(np.angle(two_poles(np.array([exact]))))[0]
    assert crossover == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 40 < margin < 70


def test_a_closer_second_pole_shows_as_less_margin():
    f = np.logspace(3, 9, 601)
    wide = phase_margin(f, two_poles(f, second=40e6))[1]
    close = phase_margin(f, two_poles(f, second=5e6))[1]
    assert wide > close + 20


def test_phase_margin_of_an_inverted_loop_fails():
    f = np.logspace(3, 9, 601)
    with pytest.raises(BenchError):
        phase_margin(f, -two_poles(f))


def test_phase_margin_fails_without_a_crossover():
    f = np.logspace(3, 6, 301)
    with pytest.raises(BenchError):
        phase_margin(f, two_poles(f))
    with pytest.raises(BenchError):
        phase_margin(f, two_poles(f, dc=0.5))


def test_phase_margin_fails_on_a_gain_that_is_not_finite():
    f = np.logspace(3, 9, 601)
    gain = two_poles(f)
    gain[5] = np.nan
    with pytest.raises(BenchError):
        phase_margin(f, gain)


def test_middlebrook_recovers_the_loop_gain_of_a_loaded_break():
    loop = np.array([10 - 5j, 0.8 - 1.1j])
    ratio = np.array([0.3 + 0.1j, 2.0 - 0.5j])
    voltage = loop * (1 + ratio) + ratio
    current = loop * (1 + 1 / ratio) + 1 / ratio
    assert middlebrook(voltage, current) == pytest.approx(loop)
    assert middlebrook(current, voltage) == pytest.approx(loop)


def test_loop_gain_from_the_injections_of_an_ideal_break():
    loop = np.array([100 + 0j, 3 - 4j])
    forward = np.array([1 / (1 + loop[0]), 1 / (1 + loop[1])])
    back = forward - 1
    into = np.array([1e-12 + 1e-9j, 1e-12 + 1e-9j])
    assert loop_gain(forward, back, into) == pytest.approx(loop, rel=1e-4)
    assert loop_gain(forward, back, into)[0].real > 0


def test_loop_gain_fails_without_a_response():
    with pytest.raises(BenchError):
        loop_gain(np.array([0j]), np.array([1 + 0j]), np.array([1e-6j]))


def test_probe_goes_between_the_tap_and_the_gate_only():
    text = probed(NETLIST)
    lines = text.splitlines()
    assert lines[0] == ".subckt brusk_ldo_probe vreg vref vb en vdd vss"
    assert any(line.startswith("XM1 da fb_probe tail vss") for line in lines)
    assert any(line.startswith("XR1 vreg fb ") for line in lines)
    assert any(line.startswith("XR2 fb dfoot ") for line in lines)
    assert "vprobe fb_probe fb dc 0 ac 0" in lines
    assert lines[-1] == ".ends brusk_ldo_probe"
    assert "brusk_other" not in text


def test_probe_fails_without_a_gate_on_the_tap():
    with pytest.raises(BenchError):
        probed(NETLIST.replace("XM1 da fb tail", "XM1 da ref tail"))
    with pytest.raises(BenchError):
        probed(NETLIST, name="brusk_missing")


def spectrum(parts):
    f = np.logspace(3, 8, 51)
    vectors = {"frequency": f, "onoise_spectrum": np.zeros_like(f), "inoise_spectrum": np.zeros_like(f)}
    for name, density in parts.items():
        vectors[name] = np.full_like(f, density)
        vectors[name + ".id"] = np.full_like(f, density * 0.9)
        vectors[name + ".1overf"] = np.full_like(f, density * 0.1)
    return vectors


def test_device_noise_sums_the_regulator_devices_in_power():
    vectors = spectrum({"onoise.m.xldo.xm1.msky130_fd_pr__nfet_01v8_lvt": 3e-9,
                        "onoise.m.xvref.xq1.msky130_fd_pr__pfet_01v8": 4e-9,
                        "onoise.m.xbias.xmbn1.msky130_fd_pr__nfet_01v8": 100e-9})
    densities, total = device_noise(vectors, 1e6)
    assert total == pytest.approx(5e-9, rel=1e-6)
    assert len(densities) == 2
    assert max(densities, key=densities.get) == "onoise.m.xvref.xq1.msky130_fd_pr__pfet_01v8"


def test_device_noise_reads_resistors_and_orders_either_way():
    first = spectrum({"onoise_r.xldo.xr1.rsky130_fd_pr__res_generic_po": 1e-9,
                      "onoise.m.xldo.xm2.msky130_fd_pr__nfet_01v8_lvt": 2e-9})
    second = spectrum({"onoise.m.xldo.xm2.msky130_fd_pr__nfet_01v8_lvt": 1e-9,
                       "onoise_r.xldo.xr1.rsky130_fd_pr__res_generic_po": 2e-9})
    for vectors, largest in ((first, "xldo.xm2"), (second, "xldo.xr1")):
        densities, total = device_noise(vectors, 1e6)
        assert total == pytest.approx(math.sqrt(5) * 1e-9)
        assert short_name(max(densities, key=densities.get)) == largest


def test_device_noise_fails_without_the_regulator_or_with_a_garbled_spectrum():
    with pytest.raises(BenchError):
        device_noise(spectrum({"onoise.m.xbias.xmbn1.msky130_fd_pr__nfet_01v8": 1e-9}), 1e6)
    vectors = spectrum({"onoise.m.xldo.xm1.msky130_fd_pr__nfet_01v8_lvt": 1e-9})
    vectors["onoise.m.xldo.xm1.msky130_fd_pr__nfet_01v8_lvt"][3] = np.nan
    with pytest.raises(BenchError):
        device_noise(vectors, 1e6)
    del vectors["frequency"]
    with pytest.raises(BenchError):
        device_noise(vectors, 1e6)


def regulator(supply, level=1.45, headroom=0.1, slope=0.002):
    """Output that holds `level` (less a small line slope) until the supply comes within `headroom`."""
    return np.minimum(level + slope * (supply - 1.8), supply - headroom)


@pytest.mark.parametrize("descending", [True, False])
def test_dropout_of_a_known_curve_in_either_sweep_order(descending):
    supply = np.arange(1.3, 1.9501, 0.005)
    if descending:
        supply = supply[::-1]
    output = regulator(supply)
    nominal = regulator(np.array([1.71]))[0]
    limit = 0.99 * nominal
    headroom, at = dropout(supply, output, 1.71)
    assert at == pytest.approx(limit + 0.1, abs=1e-4)
    assert headroom == pytest.approx(0.1, abs=1e-4)


def test_more_headroom_shows_as_a_larger_dropout():
    supply = np.arange(1.3, 1.9501, 0.005)
    small, _ = dropout(supply, regulator(supply, headroom=0.05), 1.71)
    large, _ = dropout(supply, regulator(supply, headroom=0.15), 1.71)
    assert small == pytest.approx(0.05, abs=1e-4)
    assert large == pytest.approx(0.15, abs=1e-4)


def test_dropout_fails_when_the_output_never_falls():
    supply = np.arange(1.3, 1.9501, 0.005)
    with pytest.raises(BenchError):
        dropout(supply, np.full_like(supply, 1.2), 1.71)


def test_dropout_fails_when_the_sweep_misses_the_supply():
    supply = np.arange(1.3, 1.6, 0.005)
    with pytest.raises(BenchError):
        dropout(supply, regulator(supply), 1.71)
