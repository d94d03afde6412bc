"""Block measurements at the corner that give the loop model its parameters."""

import json
import os

import numpy as np

from benches import waveform
from benches.divider import divider_timing
from benches.figures import FigureError, read_figures
from benches.plan import DIVIDE, F_REF, F_TARGET, STEPS_PER_CYCLE, binary_search
from benches.pump import pulse_widths, skew_run, zero_crossing
from benches.spice import VTUNE_WINDOW, BenchError, band_levels, search_voltage
from benches.startup import deck_values, envelope_start, settling_time
from benches.sweep import band_sweep, search_gain
from model.filter_fit import fit_filter
from model.linear import Loop, MeasuredTransimpedance, bandwidth_and_peaking, crossover

SEARCH_ERROR_STEPS = 0.6
PUMP_SWEEP = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)
AC_POINTS_PER_DECADE = 100
FIT_TOLERANCE = 0.02
RESET_CYCLES = 6

# pin skews of the charge curve: a 150 ps step and its undershoot, closer near the offsets that the
# pump bench finds (-19 to +3 ps)
CURVE_SKEWS = (-60e-12, -35e-12, -20e-12, -10e-12, 0.0, 15e-12, 50e-12, 110e-12, 200e-12)
CURVE_CYCLES = 2
IC_SHIFTS = (0.0, 1e-3, -1e-3, 2e-3, -2e-3)
IC_TOLERANCE = 1e-3

# the off hold gates leak at 125 C (about 11 megohm at fs_hot), which bends the pump node's phase
# below about 10 khz, so the fit starts above that; the loop itself takes the whole sweep
FIT_FROM_HZ = 30e3

# vtune staircase about the search voltage on the running oscillator
STAIR_OFFSETS = (-0.1, -0.05, 0.0, 0.05, 0.1)
T_SETTLE = 150e-9
T_LEVEL = 30e-9
T_EDGE = 100e-12
WINDOW = (5e-9, 25e-9)
CHARGE_SETTLE = 20e-9


def staircase(levels):
    """PWL points: the first level until T_SETTLE, then one T_LEVEL at each of the others."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:]):
        start = T_SETTLE + index * T_LEVEL
        points += [(start, levels[index]), (start + T_EDGE, level)]
    stop = T_SETTLE + (len(levels) - 1) * T_LEVEL
    return points, stop


def level_windows(count):
    """Measurement window of each level: the last 20 ns of the settling level, then 5 to 25 ns after each step."""
    windows = [(T_SETTLE - (WINDOW[1] - WINDOW[0]), T_SETTLE)]
    for index in range(1, count):
        start = T_SETTLE + (index - 1) * T_LEVEL
        windows.append((start + WINDOW[0], start + WINDOW[1]))
    return windows


def staircase_figures(time, tank, vtune, current, count):
    """Frequency and mean vtune at each level, and the load on vtune at each step.

    The load is the charge that flows into vtune across a step, less the steady current, over the
    step in vtune's mean.
    """
    frequencies, levels = [], []
    for start, stop in level_windows(count):
        frequencies.append(waveform.window_frequency(time, tank, start, stop))
        levels.append(waveform.average(time, vtune, *waveform.whole_cycles(time, tank, start, stop)))
    loads = []
    for index in range(1, count):
        step_time = T_SETTLE + (index - 1) * T_LEVEL
        before = WINDOW[1] - WINDOW[0]
        charge = waveform.step_charge(time, current, tank, step_time, CHARGE_SETTLE, before)
        step = levels[index] - levels[index - 1]
        if abs(step) < 1e-3:
            raise waveform.WaveformError(f"vtune moved {step * 1e3:.2f} mV at the step at {step_time:.4g} s")
        loads.append(charge / step)
    return np.array(levels), np.array(frequencies), np.array(loads)


def measure_staircase(corner, code, levels):
    values = {key: value * corner.vdd for key, value in band_levels(code).items()}
    points, stop = staircase(levels)
    values.update(staircase=" ".join(f"{t:.4e} {v:.4f}" for t, v in points), t_stop=f"{stop:.4e}",
                  name=f"stair_b{code}", t_max=f"{1 / (F_TARGET * STEPS_PER_CYCLE):.4e}")
    corner.run("vco_stair.sp", f"stair_b{code}", values, timeout=1800)
    columns = waveform.read_wrdata(corner.folder / f"stair_b{code}.txt", ["tank", "vtune", "ivtune"])
    return staircase_figures(columns["time"], columns["tank"], columns["vtune"], columns["ivtune"], len(levels))


class Tuning:
    """f(vtune) of the kept band from the staircase: chord gains at the midpoints of the levels."""

    def __init__(self, levels, frequencies, loads):
        self.levels = np.asarray(levels, dtype=float)
        self.frequencies = np.asarray(frequencies, dtype=float)
        if np.any(np.diff(self.levels) <= 0) or np.any(np.diff(self.frequencies) <= 0):
            raise BenchError("frequency does not rise with vtune on the staircase")
        self.midpoints = 0.5 * (self.levels[1:] + self.levels[:-1])
        self.gains = np.diff(self.frequencies) / np.diff(self.levels)
        self.loads = np.asarray(loads, dtype=float)

    def _inside(self, vtune):
        if not self.levels[0] <= vtune <= self.levels[-1]:
            raise BenchError(f"vtune {vtune:.3f} V lies outside the staircase {self.levels[0]:.3f} "
                             f"to {self.levels[-1]:.3f} V")

    def vtune_at(self, frequency):
        if not self.frequencies[0] <= frequency <= self.frequencies[-1]:
            raise BenchError(f"{frequency / 1e9:.4f} GHz lies outside the staircase's "
                             f"{self.frequencies[0] / 1e9:.4f} to {self.frequencies[-1] / 1e9:.4f} GHz")
        return float(np.interp(frequency, self.frequencies, self.levels))

    def gain_at(self, vtune):
        self._inside(vtune)
        return float(np.interp(vtune, self.midpoints, self.gains))

    def load_at(self, vtune):
        self._inside(vtune)
        return float(np.interp(vtune, self.midpoints, self.loads))


def band_step(measured, code):
    """Mean frequency difference of the kept band and its measured neighbours at the search voltage."""
    steps = [measured[low] - measured[low + 1] for low in (code - 1, code) if low in measured and low + 1 in measured]
    if not steps:
        raise BenchError(f"no neighbour of band {code} was measured at the search voltage")
    step = float(np.mean(steps))
    if step <= 0:
        raise BenchError(f"band step {step / 1e6:.2f} MHz: a higher code does not lower the frequency")
    return step


def search_ends(tuning, at_search, step):
    """vtune at which the kept band reaches 2.4 GHz when it sits 0.6 step below or above the target,
    clipped to the vtune window."""
    ends = []
    for sign in (-1, 1):
        vtune = tuning.vtune_at(at_search + sign * SEARCH_ERROR_STEPS * step)
        ends.append(float(np.clip(vtune, *VTUNE_WINDOW)))
    return ends



def measure_pump(corner, vctrl):
    log = corner.run("pump.sp", "pump", {"vctrl": f"{vctrl:.4f}"}, timeout=600)
    figures = read_figures(log, ["source_up_a", "sink_dn_a"])
    return figures["source_up_a"], figures["sink_dn_a"]


def filter_sweeps(folder, loads):
    lines = []
    for index, load in enumerate(loads):
        lines += [f"alter cload c = {load:.5e}",
                  f"ac dec {AC_POINTS_PER_DECADE} 1k 1g",
                  f"wrdata {folder}/lpf_ac_{index}.txt real(v(vcp)) imag(v(vcp)) real(v(vtune)) imag(v(vtune))",
                  "destroy all"]
    return "\n".join(lines)


def measure_filter(corner, vtune, loads):
    """Pump-node impedance and transimpedance with each vtune load, and the hold path at the search voltage."""
    values = {"vtune": f"{vtune:.4f}", "load": f"{loads[0]:.5e}", "sweeps": filter_sweeps(corner.folder, loads)}
    log = corner.run("lpf_ac.sp", "lpf_ac", values, timeout=600)
    try:
        hold = read_figures(log, ["hold_vtune_v", "hold_resistance_ohm", "filter_leak_a"])
    except FigureError as error:
        raise BenchError(f"lpf_ac: {error}") from error
    sweeps = []
    for index in range(len(loads)):
        columns = waveform.read_wrdata(corner.folder / f"lpf_ac_{index}.txt",
                                       ["pump_re", "pump_im", "tune_re", "tune_im"])
        sweeps.append((columns["time"], columns["pump_re"] + 1j * columns["pump_im"],
                       columns["tune_re"] + 1j * columns["tune_im"]))
    return sweeps, hold


def measure_start(corner, search):
    """Bias settling after en_bias, with the supply up, and the oscillator's start after en_vco.

    The start is the time after en_vco at which the tank reaches half its kicked amplitude.
    """
    t_bias, t_vco, t_stop = 150e-9, 450e-9, 520e-9
    values = deck_values(search, t_bias, t_vco, 2 * t_stop, t_stop, 1 / (F_TARGET * STEPS_PER_CYCLE))
    corner.run("startup.sp", "start", values, timeout=900)
    columns = waveform.read_wrdata(corner.folder / "startup.txt", ["tank", "vb", "vmid", "icp"])
    time, tank = columns["time"], columns["tank"]
    bias = settling_time(time, columns["icp"], t_bias, t_vco, 0.01)
    late = time > t_stop - 10e-9
    kicked = 0.5 * (tank[late].max() - tank[late].min())
    return bias, envelope_start(time, tank, t_vco, 0.5, kicked)


def loop_at(icp, kvco, sweep):
    f, _, z_tune = sweep
    loop = Loop(icp=icp, kvco_hz_per_v=kvco, divide=DIVIDE, filter=MeasuredTransimpedance(f, z_tune))
    grid = f[(f >= 1e4) & (f <= 5e8)]
    bandwidth, peaking = bandwidth_and_peaking(loop, grid)
    fc, margin = crossover(loop, grid)
    return {"bandwidth": bandwidth, "peaking": peaking, "crossover": fc, "margin": margin}


def measure_reset(corner, vtune, load):
    """Width of the detector's reset pulse, from a short run of the detector and pump at equal edges,
    and that run's pin skew."""
    pin, _, _, columns = skew_run(corner, "reset", 0.0, vtune, load, RESET_CYCLES)
    time, threshold = columns["time"], corner.vdd / 2
    widths = [np.median(pulse_widths(time, columns[name], threshold)[1:]) for name in ("up", "dn")]
    return float(min(widths)), pin


def measure_curve(corner, vtune, load, path_skew):
    def run(name, skew):
        # at sf_cold the deck's operating point can miss its .ic on the filter and start vtune near
        # 0.25 V, so such a run is repeated with vtune a few millivolts away, where it holds
        for shift in IC_SHIFTS:
            pin, charges, _, columns = skew_run(corner, name, skew, vtune + shift, load, CURVE_CYCLES)
            if abs(columns["vtune"][0] - vtune - shift) < IC_TOLERANCE:
                return pin, charges
        raise BenchError(f"{name}: vtune does not start at {vtune:.4f} V within {max(IC_SHIFTS) * 1e3:.0f} mV")

    return charge_curve(run, path_skew)


def charge_curve(run, path_skew, skews=CURVE_SKEWS):
    """Charge of a settled reference period against the skew at the detector's pins, one run a skew.

    run(name, source_skew) gives the pin skew and the charge of each period. path_skew is the pin
    skew at equal source edges, so that each run lands near its pin skew.
    """
    pins, charges = [], []
    for index, skew in enumerate(skews):
        pin, charge = run(f"curve{index}", skew - path_skew)
        pins.append(float(pin))
        charges.append(float(charge[-1]))
    order = np.argsort(pins)
    pins, charges = np.array(pins)[order], np.array(charges)[order]
    if not np.all(np.isfinite(pins)) or not np.all(np.isfinite(charges)):
        raise BenchError("charge curve holds a value that is not finite")
    if np.any(np.diff(pins) <= 0):
        raise BenchError("two runs of the charge curve met the detector at one skew")
    if np.any(np.diff(charges) <= 0):
        raise BenchError("charge a period does not rise with the divider's delay")
    return pins, charges


def curve_zero(pins, charges):
    """Skew of zero charge and the slope between the two runs either side of it."""
    zero = zero_crossing(pins, charges)
    above = int(np.clip(np.searchsorted(charges, 0.0, side="right"), 1, len(pins) - 1))
    slope = (charges[above] - charges[above - 1]) / (pins[above] - pins[above - 1])
    return zero, float(slope)


def tuning_table(sweep, code, stair_levels, stair_frequencies):
    """f(band, vtune) on one grid for every code: the sweep's levels and the staircase's, the kept
    band from the staircase between the sweep's ends."""
    levels = np.asarray(sweep["levels"], dtype=float)
    grid = np.unique(np.concatenate((levels, stair_levels)))
    rows = []
    for trial in sorted(sweep["frequencies"]):
        row = np.array([sweep["frequencies"][trial][level] for level in levels])
        if trial == code:
            outside = (levels < stair_levels[0]) | (levels > stair_levels[-1])
            points = np.concatenate((levels[outside], stair_levels))
            values = np.concatenate((row[outside], stair_frequencies))
            order = np.argsort(points)
            rows.append(np.interp(grid, points[order], values[order]).tolist())
        else:
            rows.append(np.interp(grid, levels, row).tolist())
    return {"codes": sorted(sweep["frequencies"]), "vtune_v": grid.tolist(), "f_hz": rows}


def measure(corner, timer, start=True):
    """Block figures at the corner: the parameters of the model, and the linear loop's results at
    the lock point and the two ends of the search error.

    Without start the power-up run is left out, and with it the bias and oscillator start times,
    which only a cold start of the model needs.
    """
    search = round(search_voltage(corner), 3)

    # every band, the search as the sequencer makes it, and the kept band in detail
    sweep = band_sweep(corner, search, timer)
    at_search_all = {trial: search_gain(row, sweep["levels"])[0] for trial, row in sweep["frequencies"].items()}
    code = binary_search(lambda trial: at_search_all[trial])
    step = band_step(at_search_all, code)
    levels = [search + offset for offset in STAIR_OFFSETS]
    stair_levels, stair_frequencies, loads = measure_staircase(corner, code, levels)
    tuning = Tuning(stair_levels, stair_frequencies, loads)
    at_search = float(np.interp(search, tuning.levels, tuning.frequencies))
    lock = tuning.vtune_at(F_TARGET)
    if not VTUNE_WINDOW[0] <= lock <= VTUNE_WINDOW[1]:
        raise BenchError(f"lock point {lock:.3f} V lies outside the vtune window")
    low_end, high_end = search_ends(tuning, at_search, step)
    points = {"lock": lock, "low_end": low_end, "high_end": high_end}

    # pump over vtune and at the three points
    sweep_up, sweep_dn = zip(*(measure_pump(corner, level) for level in PUMP_SWEEP))
    pump = {name: measure_pump(corner, vtune) for name, vtune in points.items()}

    # filter with the load at each point
    names = list(points)
    sweeps, hold = measure_filter(corner, lock, [tuning.load_at(points[name]) for name in names])
    sweeps = dict(zip(names, sweeps))
    f, z_pump, z_tune = sweeps["lock"]
    fitted_band = f >= FIT_FROM_HZ
    fitted, fit_error = fit_filter(f[fitted_band], z_pump[fitted_band], z_tune[fitted_band])
    if fit_error > FIT_TOLERANCE:
        raise BenchError(f"filter fit misses the measured impedance by {100 * fit_error:.1f} %")
    leak_conductance = float(np.real(1 / z_pump[0] - 1 / fitted.pump_impedance(2j * np.pi * f[0])))
    lock_load = tuning.load_at(lock)

    if start:
        bias_settle, vco_start = measure_start(corner, search)
    reset, path_skew = measure_reset(corner, lock, lock_load)
    before = os.times()
    curve_skews, curve_charges = measure_curve(corner, lock, lock_load, path_skew)
    after = os.times()
    curve_cpu = after.children_user - before.children_user + after.children_system - before.children_system
    curve_offset, curve_slope = curve_zero(curve_skews, curve_charges)
    divider = divider_timing(corner)

    # linear loop at the lock point and the two ends
    results = {}
    for name, vtune in points.items():
        icp = 0.5 * sum(pump[name])
        results[name] = dict(loop_at(icp, tuning.gain_at(vtune), sweeps[name]), icp=icp,
                             kvco=tuning.gain_at(vtune), vtune=vtune)

    parameters = {
        "corner": corner.name, "vdd": corner.vdd, "temperature": float(os.environ["SIGNOFF_TEMP"]),
        "f_ref_hz": F_REF, "divide": DIVIDE, "vtune_search_v": search, "band_lock": code,
        "vtune_lock_v": lock, "kvco_hz_per_v": results["lock"]["kvco"],
        "kvco_ends_hz_per_v": [results["low_end"]["kvco"], results["high_end"]["kvco"]],
        "tuning": tuning_table(sweep, code, tuning.levels, tuning.frequencies),
        "icp_up_a": pump["lock"][0], "icp_dn_a": pump["lock"][1],
        "icp_vtune": {"vtune_v": list(PUMP_SWEEP), "up_a": list(sweep_up), "dn_a": list(sweep_dn)},
        "charge_skew": {"vtune_v": lock, "skew_s": curve_skews.tolist(), "charge_c": curve_charges.tolist()},
        "filter": {"c1_f": fitted.c1, "r1_ohm": fitted.r1, "c2_f": fitted.c2, "r3_ohm": fitted.r3,
                   "c3_f": fitted.c3 - lock_load, "vtune_load_f": lock_load},
        "filter_leak_a": hold["filter_leak_a"], "filter_leak_s": leak_conductance,
        "hold_resistance_ohm": hold["hold_resistance_ohm"],
        "pfd_reset_s": reset, "divider_delay_s": divider["delay_s"], "divider_top_hz": divider["top_hz"],
    }
    if start:
        parameters.update(bias_settle_s=bias_settle, vco_start_s=vco_start)
    with open(corner.folder / "parameters.json", "w") as handle:
        json.dump(parameters, handle, indent=1)
    with open(corner.folder / "transimpedance.csv", "w") as handle:
        handle.write("f_hz," + ",".join(f"{name}_re_ohm,{name}_im_ohm" for name in names) + "\n")
        for index, frequency in enumerate(f):
            row = [frequency] + [part for name in names for part in (sweeps[name][2][index].real,
                                                                     sweeps[name][2][index].imag)]
            handle.write(",".join(f"{value:.6e}" for value in row) + "\n")

    report = [f"band = {code}", f"vtune_search_v = {search:.3f}", f"band_step_mhz = {step / 1e6:.3f}"]
    for level, frequency in zip(tuning.levels, tuning.frequencies):
        report.append(f"f_stair_{level:.3f}_ghz = {frequency / 1e9:.5f}")
    for name, result in results.items():
        report += [f"vtune_{name}_v = {result['vtune']:.4f}",
                   f"kvco_{name}_mhz_per_v = {result['kvco'] / 1e6:.2f}",
                   f"icp_{name}_ua = {result['icp'] * 1e6:.2f}",
                   f"vtune_load_{name}_pf = {tuning.load_at(result['vtune']) * 1e12:.3f}",
                   f"crossover_{name}_mhz = {result['crossover'] / 1e6:.3f}",
                   f"phase_margin_{name}_deg = {result['margin']:.1f}",
                   f"bandwidth_{name}_mhz = {result['bandwidth'] / 1e6:.3f}",
                   f"peaking_{name}_db = {result['peaking']:.3f}"]
    up, dn = pump["lock"]
    mismatch = [200 * (u - d) / (u + d) for u, d in zip(sweep_up, sweep_dn)]
    icp_lock = results["lock"]["icp"]
    report += [f"icp_mismatch_pct = {200 * (up - dn) / (up + dn):.2f}",
               f"icp_mismatch_worst_pct = {max(mismatch, key=abs):.2f}",
               f"c1_pf = {fitted.c1 * 1e12:.3f}", f"r1_kohm = {fitted.r1 / 1e3:.3f}",
               f"c2_pf = {fitted.c2 * 1e12:.2f}", f"r3_ohm = {fitted.r3:.1f}",
               f"c3_pf = {(fitted.c3 - lock_load) * 1e12:.3f}", f"filter_fit_error_pct = {100 * fit_error:.3f}",
               f"filter_leak_na = {hold['filter_leak_a'] * 1e9:.2f}",
               f"filter_leak_ns = {leak_conductance * 1e9:.3f}",
               f"hold_vtune_v = {hold['hold_vtune_v']:.4f}",
               f"hold_resistance_kohm = {hold['hold_resistance_ohm'] / 1e3:.3f}",
               f"pfd_reset_ps = {reset * 1e12:.1f}",
               f"curve_zero_skew_ps = {curve_offset * 1e12:.2f}", f"curve_slope_ua = {curve_slope * 1e6:.1f}",
               f"curve_slope_over_icp = {curve_slope / icp_lock:.4f}", f"curve_cpu_s = {curve_cpu:.1f}"]
    report.append("# charge curve, skew ps: charge fC: " + ", ".join(
        f"{skew * 1e12:.1f}: {charge * 1e15:.3f}" for skew, charge in zip(curve_skews, curve_charges)))
    report += [f"divider_delay_ps = {divider['delay_s'] * 1e12:.1f}",
               f"divider_top_ghz = {divider['top_hz'] / 1e9:.3f}",
               f"icp_r1_over_vdd = {icp_lock * fitted.r1 / corner.vdd:.4f}",
               f"icp_kvco_ma_mhz_per_v = {icp_lock * results['lock']['kvco'] / 1e3:.3f}"]
    if start:
        report += [f"bias_settle_us = {bias_settle * 1e6:.3f}", f"vco_start_ns = {vco_start * 1e9:.2f}"]
    return parameters, results, report
