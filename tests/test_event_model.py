import copy
import json
import math
import pathlib

import numpy as np
import pytest

from model.event import (EventLoop, Inputs, ModelError, ParameterError, Parameters, agreement_pct,
                         load_parameters, phase_errors, settle_time, step_response)
from model.linear import Filter, Loop

CASES = pathlib.Path(__file__).parent / "cases"
F0 = 2.4e9
KVCO = 100e6
V0 = 0.6
PERIOD = 10e-9


def simple(**changes):
    """One band, f linear in vtune with F0 at V0, equal pump currents."""
    parameters = {
        "f_ref_hz": 1e8, "divide": 24, "vdd": 1.8, "vtune_search_v": V0,
        "tuning": {"codes": [16], "vtune_v": [0.0, 2.0], "f_hz": [[F0 - KVCO * V0, F0 + KVCO * (2.0 - V0)]]},
        "icp_vtune": {"vtune_v": [0.6], "up_a": [100e-6], "dn_a": [100e-6]},
        "charge_skew": {"vtune_v": 0.6, "skew_s": [-1e-9, 0.0, 1e-9], "charge_c": [-100e-15, 0.0, 100e-15]},
        "filter": {"c1_f": 1e-12, "r1_ohm": 10e3, "c2_f": 200e-12, "r3_ohm": 500.0, "c3_f": 4e-12,
                   "vtune_load_f": 1e-12},
        "hold_resistance_ohm": 14e3, "pfd_reset_s": 200e-12, "divider_delay_s": 300e-12,
        "divider_top_hz": 3.2e9, "bias_settle_s": 120e-9, "vco_start_s": 24e-9,
    }
    for key, value in changes.items():
        if key in parameters["filter"]:
            parameters["filter"][key] = value
        else:
            parameters[key] = value
    return parameters


def drive(loop, schedule, stop, step=PERIOD):
    """Runs the loop with the inputs of the latest (time, Inputs) entry at or before each step."""
    events = []
    while loop.t < stop - 1e-15:
        inputs = [entry for time, entry in schedule if time <= loop.t + 1e-15][-1]
        events += loop.advance(min(loop.t + step, stop), inputs)
    return events


def cold_schedule(close=None, kick=True, vco=0.6e-6):
    schedule = [(0.0, Inputs(en_bias=1, band=16, hold=1)),
                (vco, Inputs(en_bias=1, en_vco=1, kick=int(kick), band=16, hold=1)),
                (vco + 0.5e-6, Inputs(en_bias=1, en_vco=1, band=16, hold=1))]
    if close is not None:
        schedule.append((close, Inputs(en_bias=1, en_vco=1, band=16, hold=0, cp_en=1)))
    return schedule


class ConstantPump(EventLoop):
    current = 1e-6

    def _current(self):
        return self.current

    def _pfd_edge(self, side):
        pass


def test_plain_capacitor_with_constant_current_ramps_as_in_closed_form():
    capacitor = 100e-12
    parameters = simple(c1_f=capacitor, c2_f=0.0, c3_f=0.0, vtune_load_f=0.0, divider_delay_s=0.0)
    loop = ConstantPump(parameters, reference_start=1e-9)
    loop.preset(16, V0, V0, 0.0)
    loop.advance(2e-6, loop.inputs)

    # counted cycles f0 t + a t^2 / 2 from t = 0, with the first edge at 1 ns
    a = KVCO * ConstantPump.current / capacitor
    offset = F0 * 1e-9
    k = np.arange(1, len(loop.divider_edges))
    expected = (-F0 + np.sqrt(F0 ** 2 + 2 * a * (offset + 24 * k))) / a
    assert loop.divider_edges[0] == pytest.approx(1e-9, abs=1e-18)
    assert np.max(np.abs(np.array(loop.divider_edges[1:]) - expected)) < 5e-15
    assert loop.vtune == pytest.approx(V0 + ConstantPump.current * 2e-6 / capacitor, rel=1e-9)

    # the divider gains on the reference quadratically: about 0.8 ns after 2 us
    errors = loop.phase_errors()
    times = np.array(loop.reference_edges)
    ramp = -0.5 * a * (times - 1e-9) ** 2 / F0
    assert errors[-1] == pytest.approx(-0.83e-9, rel=0.02)
    assert np.max(np.abs(errors[:150] - ramp[:150])) < 2e-12


def test_frequency_step_rings_at_the_linear_natural_frequency():
    c2, r1 = 200e-12, 1386.0
    parameters = simple(c1_f=1e-12, r1_ohm=r1, c2_f=c2, c3_f=0.0, vtune_load_f=0.0)
    errors = step_response(parameters, 16, V0 + 0.01, V0 + 0.01, 0.0, 20e-6)

    signs = np.sign(errors[1:])
    crossings = []
    for k in np.nonzero(signs[1:] != signs[:-1])[0] + 1:
        before, after = errors[k], errors[k + 1]
        crossings.append((k + before / (before - after)) * PERIOD)
    spacing = np.mean(np.diff(crossings[:5]))

    loop = Loop(icp=100e-6, kvco_hz_per_v=KVCO, divide=24, filter=Filter(1e-12, r1, c2, 1.0, 1e-18))
    low, high = 1e4, 1e7
    for _ in range(60):
        middle = math.sqrt(low * high)
        if loop.open_loop(middle).real < -1:
            low = middle
        else:
            high = middle
    natural = 2 * math.pi * middle
    zeta = 0.5 * r1 * c2 * natural
    assert 0.15 < zeta < 0.25
    assert math.pi / spacing == pytest.approx(natural * math.sqrt(1 - zeta ** 2), rel=0.03)
    # a fast oscillator brings the divider edge early first
    assert errors[np.argmax(np.abs(errors))] < -100e-12


def test_divider_drops_input_cycles_above_its_top_frequency():
    # a small C2 lets the hold path settle vtune within the run
    for top, cycles in ((3.2e9, 24), (2.0e9, 48)):
        loop = EventLoop(simple(divider_top_hz=top, c2_f=2e-12))
        drive(loop, cold_schedule(), 2e-6)
        edges = np.array(loop.divider_edges)
        assert loop.frequency() == pytest.approx(F0, rel=1e-6)
        assert np.median(np.diff(edges[edges > 1.5e-6])) == pytest.approx(cycles / F0, rel=1e-6)


def test_divider_miscount_follows_vtune_across_the_top():
    # the band passes 2.45 GHz at vtune 1.1 V, so held at 1.2 V the divider loses every other cycle
    for search, cycles in ((1.0, 24), (1.2, 48)):
        loop = EventLoop(simple(divider_top_hz=2.45e9, vtune_search_v=search, c2_f=2e-12))
        drive(loop, cold_schedule(), 2e-6)
        edges = np.array(loop.divider_edges)
        frequency = F0 + KVCO * (search - V0)
        assert loop.frequency() == pytest.approx(frequency, rel=1e-6)
        assert np.median(np.diff(edges[edges > 1.5e-6])) == pytest.approx(cycles / frequency, rel=1e-6)


@pytest.mark.parametrize("vco, first", [(50e-9, 120e-9 + 24e-9), (0.6e-6, 0.6e-6 + 24e-9)])
def test_no_divider_edge_before_bias_and_oscillator_start(vco, first):
    # a stiff hold path pins vtune, so the oscillator runs at F0 from its start
    loop = EventLoop(simple(hold_resistance_ohm=10.0))
    drive(loop, cold_schedule(vco=vco), 1.5e-6)
    edges = np.array(loop.divider_edges)
    # the first rising edge comes half a divided period and the divider delay after the start
    assert edges[0] == pytest.approx(first + 12 / F0 + 300e-12, abs=0.5e-12)
    assert np.diff(edges) == pytest.approx(24 / F0, rel=1e-6)


def test_no_divider_edge_without_kick():
    loop = EventLoop(simple())
    drive(loop, cold_schedule(kick=False), 1.5e-6)
    assert loop.divider_edges == []


@pytest.mark.parametrize("phase", [-0.25, 0.25])
def test_closing_phase_sets_the_first_comparison(phase):
    # closing half a period before a reference edge, as the cosim does at the falling edge of ref_clk
    close = 2.005e-6
    loop = EventLoop(simple(), closing_phase=phase)
    events = drive(loop, cold_schedule(close=close), 2.1e-6, step=PERIOD / 2)
    errors = loop.phase_errors()
    edges = np.array(loop.reference_edges)
    first = np.nonzero(edges > close)[0][0]
    assert errors[first] == pytest.approx(phase * PERIOD, abs=1e-15)
    # no extra rising edge on div_out at closing
    rises = [time for time, name, level in events
             if name == "div_out" and level and close <= time < close + PERIOD]
    assert rises == pytest.approx([edges[first] + phase * PERIOD], abs=1e-15)


@pytest.mark.parametrize("step, first, second", [(1e-9, "up_mon", "dn_mon"), (-1e-9, "dn_mon", "up_mon")])
def test_pfd_pulses_with_reset_width(step, first, second):
    loop = EventLoop(simple(), reference_start=3e-9)
    loop.preset(16, V0, V0, step)
    events = loop.advance(5e-9, loop.inputs)
    rises = {name: time for time, name, level in events if level}
    falls = {name: time for time, name, level in events if not level}
    assert rises[first] == pytest.approx(min(3e-9, 3e-9 + step), abs=1e-18)
    assert rises[second] - rises[first] == pytest.approx(abs(step), abs=1e-18)
    assert falls["up_mon"] == falls["dn_mon"] == pytest.approx(rises[second] + 200e-12, abs=1e-18)


def linear_curve(current, zero=0.0, skews=(-60e-12, -20e-12, 0.0, 20e-12, 200e-12)):
    return {"vtune_v": V0, "skew_s": list(skews), "charge_c": [current * (skew - zero) for skew in skews]}


@pytest.mark.parametrize("zero", [-20e-12, 15e-12])
def test_a_curve_with_an_offset_settles_at_its_zero(zero):
    errors = step_response(simple(charge_skew=linear_curve(100e-6, zero)), 16, V0, V0, 150e-12, 15e-6)
    assert np.mean(errors[-50:]) == pytest.approx(zero, abs=0.3e-12)


def test_a_curve_equal_to_icp_times_skew_reproduces_the_pulse_width_pump():
    case = json.loads((CASES / "step_linear_pump.json").read_text())
    parameters = case["parameters"]
    icp = parameters["icp_vtune"]["up_a"][0]
    assert parameters["icp_vtune"]["dn_a"][0] == icp
    parameters["charge_skew"] = dict(linear_curve(icp), vtune_v=case["vtune_v"])
    for run in case["cases"]:
        errors = step_response(parameters, case["band"], case["vtune_v"], case["vtune_v"], run["phase_step_s"],
                               run["duration_s"])
        assert errors.size == len(run["errors_s"])
        assert np.max(np.abs(errors - np.array(run["errors_s"]))) < 0.01e-12


def test_cycle_charge_follows_the_curve_and_continues_its_end_slopes():
    curve = {"vtune_v": V0, "skew_s": [-50e-12, 0.0, 10e-12, 100e-12], "charge_c": [-4e-15, 1e-15, 2e-15, 20e-15]}
    checked = Parameters.from_dict(simple(charge_skew=curve))
    assert checked.cycle_charge(0.0, V0) == pytest.approx(1e-15, rel=1e-12)
    assert checked.cycle_charge(5e-12, V0) == pytest.approx(1.5e-15, rel=1e-12)
    assert checked.cycle_charge(-150e-12, V0) == pytest.approx(-14e-15, rel=1e-12)
    assert checked.cycle_charge(1.1e-9, V0) == pytest.approx(220e-15, rel=1e-12)


def test_cycle_charge_scales_with_the_pump_current_at_vcp():
    pump = {"vtune_v": [0.2, 1.0], "up_a": [50e-6, 150e-6], "dn_a": [70e-6, 130e-6]}
    checked = Parameters.from_dict(simple(icp_vtune=pump, charge_skew=linear_curve(100e-6)))
    assert checked.cycle_charge(100e-12, V0) == pytest.approx(10e-15, rel=1e-12)
    assert checked.cycle_charge(100e-12, 0.2) == pytest.approx(6e-15, rel=1e-12)


def test_each_comparison_delivers_the_curve_charge():
    curve = {"vtune_v": V0, "skew_s": [-100e-12, 0.0, 100e-12], "charge_c": [-5e-15, 3e-15, 12e-15]}
    loop = EventLoop(simple(charge_skew=curve, c1_f=100e-12, c2_f=0.0, c3_f=0.0, vtune_load_f=0.0,
                            r1_ohm=0.0), reference_start=1e-9)
    loop.preset(16, V0, V0, 40e-12)
    loop.advance(1.5e-9, loop.inputs)
    assert (loop.vtune - V0) * 100e-12 == pytest.approx(0.4 * 12e-15 + 0.6 * 3e-15, rel=1e-6)


def test_hold_charges_c2_through_its_own_gate_and_through_r1():
    parameters = simple()
    loop = EventLoop(parameters)
    voltages = []
    for stop in (4e-6, 8e-6):
        drive(loop, [(0.0, Inputs(band=16, hold=1))], stop, step=1e-6)
        voltages.append(loop.zero)
    tau = 4e-6 / math.log((V0 - voltages[0]) / (V0 - voltages[1]))
    # its own gate in parallel with the path through R1, R3 and the vtune gate
    assert tau == pytest.approx(200e-12 / (1 / 14e3 + 1 / (14e3 + 10e3 + 500.0)), rel=0.03)
    assert V0 - loop.vtune < V0 - loop.zero


def test_tt_parameters_lock_from_a_phase_step():
    parameters = load_parameters(CASES / "parameters_tt.json")
    errors = step_response(parameters, 17, 0.5695, 0.5695, 150e-12, 1.2e-6)
    assert errors[0] == pytest.approx(150e-12, abs=1e-15)
    assert np.all(np.abs(errors[-20:]) < 20e-12)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("divider_top_hz"),
    lambda data: data["filter"].pop("c2_f"),
    lambda data: data.update(pfd_reset_s="206p"),
    lambda data: data.update(divide=24.5),
    lambda data: data["filter"].update(c1_f=-1e-12),
    lambda data: data["tuning"]["f_hz"][0].pop(),
    lambda data: data["tuning"].update(vtune_v=[1.0, 0.5]),
    lambda data: data["icp_vtune"].update(up_a=[float("nan")]),
    lambda data: data.update(vco_start_s=True),
    lambda data: data.pop("charge_skew"),
    lambda data: data.update(charge_skew=[0.0, 1.0]),
    lambda data: data["charge_skew"].pop("vtune_v"),
    lambda data: data["charge_skew"].update(skew_s=[1e-9, 0.0, -1e-9]),
    lambda data: data["charge_skew"].update(skew_s=[-1e-9, 1e-9], charge_c=[-1e-13, 1e-13]),
    lambda data: data["charge_skew"].update(charge_c=[-1e-13, 2e-13, 1e-13]),
    lambda data: data["charge_skew"].update(charge_c=[-1e-13, 0.0]),
    lambda data: data["charge_skew"].update(charge_c=[-1e-13, None, 1e-13]),
])
def test_missing_or_garbled_parameter_fails(change):
    data = copy.deepcopy(simple())
    change(data)
    with pytest.raises(ParameterError):
        Parameters.from_dict(data)


def test_unreadable_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"f_ref_hz": 1e8,')
    with pytest.raises(ParameterError):
        load_parameters(path)
    with pytest.raises(ParameterError):
        load_parameters(tmp_path / "absent.json")
    path.write_text(json.dumps([1, 2]))
    with pytest.raises(ParameterError):
        load_parameters(path)


def test_band_outside_the_table_fails():
    loop = EventLoop(simple())
    with pytest.raises(ModelError):
        loop.advance(1e-8, Inputs(band=3))


def test_phase_errors_pair_each_reference_edge_with_one_divider_edge():
    reference = [0.0, 10e-9, 20e-9, 30e-9]
    divider = [0.1e-9, 9.8e-9, 21e-9, 26e-9, 27e-9]
    errors = phase_errors(reference, divider, PERIOD)
    assert errors[:3] == pytest.approx([0.1e-9, -0.2e-9, 1e-9])
    # two edges within half a period of 30 ns, none left unpaired as a pass
    assert math.isnan(errors[3])


def test_settle_time_is_the_edge_after_the_last_miss():
    edges = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert settle_time(edges, [1.0, 0.0, 0.6, 0.1, -0.1], 0.5) == 3.0
    assert settle_time(edges, [0.1, 0.0, 0.2, 0.1, 0.1], 0.5) == 0.0
    assert settle_time(edges, [0.1, 0.0, 0.2, 0.1, float("nan")], 0.5) is None


def test_agreement_pairs_by_edge_index_over_the_shorter_trace():
    model = np.array([150, 100, 50, 0]) * 1e-12
    transistor = np.array([150, 90, 50, 10, 500]) * 1e-12
    assert agreement_pct(model, transistor, 150e-12) == pytest.approx(100 * 10 / 150)
    assert agreement_pct(transistor, model, 150e-12) == pytest.approx(100 * 10 / 150)
    assert agreement_pct(model, -transistor, 150e-12) == pytest.approx(200.0)


@pytest.mark.parametrize("model, transistor, step", [
    ([150e-12, float("nan"), 0.0], [150e-12, 90e-12, 0.0], 150e-12),
    ([150e-12], [150e-12, 90e-12], 150e-12),
    ([150e-12, 0.0], [150e-12, 0.0], 0.0),
])
def test_agreement_fails_on_bad_traces(model, transistor, step):
    with pytest.raises(ValueError):
        agreement_pct(model, transistor, step)


def test_pump_start_holds_the_error_until_the_pump_runs():
    errors = step_response(simple(), 16, V0, V0, 150e-12, 0.3e-6, pump_start_s=100e-9)
    assert errors[:10] == pytest.approx([150e-12] * 10, abs=1e-16)
    assert errors[12] < errors[10] - 0.5e-12
    assert step_response(simple(), 16, V0, V0, 150e-12, 0.3e-6)[2] < 149.5e-12


def test_step_response_needs_no_start_times():
    data = simple()
    full = step_response(data, 16, V0, V0, 150e-12, 0.3e-6)
    for key in ("bias_settle_s", "vco_start_s"):
        data.pop(key)
    assert np.allclose(step_response(data, 16, V0, V0, 150e-12, 0.3e-6), full, equal_nan=True)


@pytest.mark.parametrize("key", ["bias_settle_s", "vco_start_s"])
def test_cold_start_without_start_times_fails(key):
    data = simple()
    data.pop(key)
    with pytest.raises(ParameterError):
        Parameters.from_dict(data)
    loop = EventLoop(Parameters.from_dict(data, cold_start=False))
    with pytest.raises(ParameterError):
        loop.advance(1e-7, Inputs(en_bias=1, band=16))


def test_garbled_start_time_fails_without_cold_start():
    with pytest.raises(ParameterError):
        Parameters.from_dict(simple(vco_start_s=-1e-9), cold_start=False)
