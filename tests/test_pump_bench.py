import json
import math
import pathlib
import shutil

import numpy as np
import pytest

from benches import waveform
from benches.plan import F_TARGET
from benches.pump import (BUFFER_FILE, PERIOD, TANK_FILE, bank_law, buffer_state, cycle_charges, detector_paths,
                          edge_delays, lock_from_pair, pulse_widths, spur_dbc, subckt_devices, tank_drive,
                          tone_amplitude, worst_mismatch, worst_stress, write_tank, zero_crossing)
from benches.spice import BenchError


def tank_frequency(code, inductance=2e-9, fixed=2.0e-12, unit=16e-15):
    return 1 / (2 * math.pi * math.sqrt(inductance * (fixed + unit * code)))


def test_bank_law_of_an_lc_tank():
    law = bank_law((8, 24), (tank_frequency(8), tank_frequency(24)))
    for code in (0, 16, 31):
        assert law(code) == pytest.approx(tank_frequency(code), rel=1e-9)


def test_bank_law_rising_with_the_code_fails():
    with pytest.raises(BenchError):
        bank_law((8, 24), (2.30e9, 2.45e9))


def test_lock_and_gain_from_two_points():
    levels = (0.535, 0.555)
    frequencies = [F_TARGET + 200e6 * (level - 0.541) for level in levels]
    gain, lock = lock_from_pair(levels, frequencies)
    assert gain == pytest.approx(200e6, rel=1e-9)
    assert lock == pytest.approx(0.541, abs=1e-9)


def test_lock_from_falling_or_flat_pair_fails():
    with pytest.raises(BenchError):
        lock_from_pair((0.535, 0.555), (F_TARGET + 2e6, F_TARGET - 2e6))
    with pytest.raises(BenchError):
        lock_from_pair((0.545, 0.5452), (F_TARGET, F_TARGET + 1e5))


def test_lock_far_outside_the_pair_fails():
    with pytest.raises(BenchError):
        lock_from_pair((0.535, 0.555), (F_TARGET + 40e6, F_TARGET + 44e6))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_mismatch_in_either_order(reverse):
    levels = [0.3, 0.9, 1.5]
    up = [140e-6, 150e-6, 152e-6]
    down = [145e-6, 149e-6, 151e-6]
    if reverse:
        levels, up, down = levels[::-1], up[::-1], down[::-1]
    mismatch, level = worst_mismatch(levels, up, down)
    assert mismatch == pytest.approx(200 * (140 - 145) / (140 + 145), rel=1e-9)
    assert level == 0.3


def test_worst_mismatch_keeps_the_sign():
    mismatch, _ = worst_mismatch([0.5, 1.0], [150e-6, 156e-6], [150e-6, 150e-6])
    assert mismatch == pytest.approx(200 * 6 / 306, rel=1e-9)


@pytest.mark.parametrize("up, down", [([150e-6], [150e-6, 151e-6]), ([0.0, 150e-6], [150e-6, 150e-6]), ([], [])])
def test_worst_mismatch_garbled_fails(up, down):
    with pytest.raises(BenchError):
        worst_mismatch([0.3, 0.9][:len(up)], up, down)


def pump_current(time, edges, up_width, down_width, current=150e-6):
    """Up pulse from each edge for up_width and down pulse from each edge for down_width."""
    result = np.zeros_like(time)
    for edge in edges:
        result += current * ((time >= edge) & (time < edge + up_width))
        result -= current * ((time >= edge) & (time < edge + down_width))
    return result


def test_cycle_charges_of_known_pulses():
    time = np.arange(0, 40e-9, 0.5e-12)
    edges = np.array([10e-9, 20e-9, 30e-9])
    current = pump_current(time, edges, 230e-12, 210e-12)
    charges = cycle_charges(time, current, edges + 0.07e-9)
    assert charges.size == 3
    assert np.allclose(charges, 150e-6 * 20e-12, rtol=0.01)


def test_cycle_charges_without_a_whole_period_fails():
    time = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(waveform.WaveformError):
        cycle_charges(time, np.zeros_like(time), [10e-9])


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_zero_crossing_between_opposite_signs(order):
    skews = np.array([-20e-12, -12e-12, -2e-12])
    charges = 150e-6 * (skews + 9.5e-12)
    assert zero_crossing(skews[order], charges[order]) == pytest.approx(-9.5e-12, abs=1e-16)


def test_zero_crossing_of_a_positive_offset():
    skews = np.array([0.0, 5e-12, 10e-12])
    charges = 120e-6 * (skews - 6.25e-12)
    assert zero_crossing(skews, charges) == pytest.approx(6.25e-12, abs=1e-16)


def test_zero_crossing_without_a_sign_change_fails():
    with pytest.raises(BenchError):
        zero_crossing([-5e-12, 5e-12], [1e-15, 2e-15])


def test_tone_amplitude_under_a_harmonic_and_a_ramp():
    time = np.arange(0, 80e-9, 2e-12)
    ripple = 12e-6 * np.sin(2 * np.pi * 100e6 * time + 0.7) + 30e-6 * np.sin(2 * np.pi * 200e6 * time)
    vtune = 0.55 + ripple + 2e3 * time
    assert tone_amplitude(time, vtune, 100e6, 27e-9, 4) == pytest.approx(12e-6, rel=0.01)


def test_tone_amplitude_needs_whole_cycles_inside():
    time = np.arange(0, 30e-9, 2e-12)
    with pytest.raises(waveform.WaveformError):
        tone_amplitude(time, np.zeros_like(time), 100e6, 7e-9, 4)


def test_spur_of_a_known_ripple():
    assert spur_dbc(180e6, 10e-6) == pytest.approx(20 * math.log10(180e6 * 10e-6 / 2e8), abs=1e-9)
    assert spur_dbc(180e6, 20e-6) - spur_dbc(180e6, 10e-6) == pytest.approx(6.0206, abs=1e-3)
    assert spur_dbc(200e6, 1e-3) == pytest.approx(-60.0, abs=1e-9)


def test_spur_without_ripple_fails():
    with pytest.raises(BenchError):
        spur_dbc(180e6, 0.0)


def test_pulse_widths_of_known_pulses():
    time = np.arange(0, 3 * PERIOD, 0.5e-12)
    value = np.zeros_like(time)
    for start in (1e-9, 11e-9, 21e-9):
        value += 1.8 * ((time >= start) & (time < start + 215e-12))
    widths = pulse_widths(time, value, 0.9)
    assert widths.size == 3
    assert np.allclose(widths, 215e-12, atol=1e-12)


def test_pulse_widths_without_a_pulse_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(waveform.WaveformError):
        pulse_widths(time, np.zeros_like(time), 0.9)


NETLIST = """* two cells
.subckt other a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt brusk_pfd ref div vdd vss
XMa x ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ note
XMb x ref
+ vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCa x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cw_x x vss 2f
.ends brusk_pfd
"""


def test_subckt_devices_reads_only_that_cell():
    devices = subckt_devices(NETLIST, "brusk_pfd")
    assert devices == {"XMa": ["x", "ref", "vdd", "vdd"], "XMb": ["x", "ref", "vss", "vss"]}


def test_subckt_devices_of_a_missing_cell_fails():
    with pytest.raises(BenchError):
        subckt_devices(NETLIST, "brusk_cp")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_stress_in_either_order(reverse):
    time = np.linspace(0, 1e-9, 101)
    kick = 1.8 + 0.25 * np.exp(-((time - 0.5e-9) / 0.05e-9) ** 2)
    voltages = {"vdd": 1.8, "vss": 0.0, "x": kick, "ref": 0.05 * np.ones_like(time)}
    devices = {"XMa": ["x", "ref", "vdd", "vdd"], "XMb": ["vdd", "ref", "vss", "vss"]}
    if reverse:
        devices = dict(reversed(list(devices.items())))
    stress, device = worst_stress(devices, voltages)
    assert stress == pytest.approx(2.0, abs=1e-3)
    assert device == "XMa"


def test_worst_stress_with_a_missing_net_fails():
    with pytest.raises(BenchError):
        worst_stress({"XMa": ["x", "ref", "vdd", "vdd"]}, {"vdd": 1.8, "ref": 0.0})


class FakeCorner:
    def __init__(self, folder, vdd=1.8):
        self.folder, self.vdd = folder, vdd


CASES = pathlib.Path(__file__).parent / "cases"


def tank_columns(amplitude=1.2, common=0.75, frequency=2.4e9, stop=20e-9):
    time = np.arange(0, stop, 1e-12)
    tank = amplitude * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "tank": tank, "sum": 2 * common + 0.01 * tank}


def test_write_tank_of_a_known_sine(tmp_path):
    amplitude, common = write_tank(tmp_path / TANK_FILE, tank_columns(), 20e-9)
    assert amplitude == pytest.approx(1.2, rel=1e-3)
    assert common == pytest.approx(0.75, abs=1e-3)
    assert tank_drive(FakeCorner(tmp_path), 0.55) == pytest.approx((amplitude, common))


def test_write_tank_without_a_whole_cycle_fails(tmp_path):
    columns = tank_columns(stop=0.3e-9)
    with pytest.raises(waveform.WaveformError):
        write_tank(tmp_path / TANK_FILE, columns, 0.3e-9)


def test_tank_drive_garbled_fails(tmp_path):
    shutil.copy(CASES / "pump_tank_garbled.json", tmp_path / TANK_FILE)
    with pytest.raises(BenchError):
        tank_drive(FakeCorner(tmp_path), 0.55)


def test_tank_drive_of_a_stopped_tank_fails(tmp_path):
    (tmp_path / TANK_FILE).write_text(json.dumps({"amplitude_v": 0.0, "common_v": 0.75}))
    with pytest.raises(BenchError):
        tank_drive(FakeCorner(tmp_path), 0.55)


def test_buffer_state_reads_the_last_run(tmp_path):
    (tmp_path / BUFFER_FILE).write_text(json.dumps({"sbias": 0.84, "filt": 0.45, "boost_g": 0.9}))
    assert buffer_state(FakeCorner(tmp_path), 0.55, 2e-12) == {"sbias": 0.84, "filt": 0.45, "boost_g": 0.9}


def test_buffer_state_with_a_node_missing_fails(tmp_path):
    shutil.copy(CASES / "pump_buffer_short.json", tmp_path / BUFFER_FILE)
    with pytest.raises(BenchError):
        buffer_state(FakeCorner(tmp_path), 0.55, 2e-12)


def test_buffer_state_outside_the_supply_fails(tmp_path):
    (tmp_path / BUFFER_FILE).write_text(json.dumps({"sbias": 2.5, "filt": 0.45, "boost_g": 0.9}))
    with pytest.raises(BenchError):
        buffer_state(FakeCorner(tmp_path), 0.55, 2e-12)


def step(time, rises, falls, high=1.8, edge=20e-12):
    """Logic waveform with linear edges whose mid-points are at the given times."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
    return high * value


def test_edge_delays_of_known_edges():
    time = np.arange(0, 30e-9, 0.5e-12)
    ref = step(time, [1e-9, 11e-9, 21e-9], [6e-9, 16e-9, 26e-9])
    upb = 1.8 - step(time, [1.45e-9, 11.45e-9, 21.45e-9], [1.75e-9, 11.75e-9, 21.75e-9])
    on = edge_delays(time, ref, upb, 0.9, True, False)
    off = edge_delays(time, ref, upb, 0.9, True, True)
    assert np.allclose(on, 450e-12, atol=0.5e-12)
    assert np.allclose(off, 750e-12, atol=0.5e-12)


def test_edge_delays_without_a_following_edge_fails():
    time = np.arange(0, 10e-9, 1e-12)
    ref = step(time, [1e-9], [6e-9])
    with pytest.raises(waveform.WaveformError):
        edge_delays(time, ref, np.zeros_like(time), 0.9)


def detector_nodes(ref_to_upb, div_to_dn, skew=-3e-12):
    time = np.arange(0, 40e-9, 0.5e-12)
    refs = np.array([5e-9, 15e-9, 25e-9, 35e-9])
    divs = refs + skew
    reset = refs + 0.8e-9
    return {"time": time, "ref": step(time, refs, refs + 5e-9), "div": step(time, divs, divs + 5e-9),
            "q_ref": step(time, refs + 0.4e-9, reset), "q_div": step(time, divs + 0.38e-9, reset),
            "upb": 1.8 - step(time, refs + ref_to_upb, reset + 0.1e-9),
            "dn": step(time, divs + div_to_dn, reset + 0.08e-9)}


@pytest.mark.parametrize("ref_to_upb, div_to_dn", [(470e-12, 480e-12), (480e-12, 470e-12)])
def test_detector_paths_of_known_delays_in_either_order(ref_to_upb, div_to_dn):
    paths = detector_paths(detector_nodes(ref_to_upb, div_to_dn), 0.9)
    assert paths["ref_to_q"] == pytest.approx(400e-12, abs=0.5e-12)
    assert paths["div_to_q"] == pytest.approx(380e-12, abs=0.5e-12)
    assert paths["ref_to_upb"] == pytest.approx(ref_to_upb, abs=0.5e-12)
    assert paths["div_to_dn"] == pytest.approx(div_to_dn, abs=0.5e-12)
    assert paths["path_skew"] == pytest.approx(div_to_dn - ref_to_upb, abs=0.5e-12)
    assert paths["upb_low"] == pytest.approx(900e-12 - ref_to_upb, abs=0.5e-12)
    assert paths["dn_high"] == pytest.approx(880e-12 + 3e-12 - div_to_dn, abs=0.5e-12)


def test_detector_paths_with_a_node_missing_fails():
    nodes = detector_nodes(470e-12, 480e-12)
    del nodes["q_div"]
    with pytest.raises(BenchError):
        detector_paths(nodes, 0.9)

