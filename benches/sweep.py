"""Band sweep of the oscillator: every code at the ends of the vtune window and about the search voltage."""

import os

from benches import waveform
from benches.plan import F_TARGET, STEPS_PER_CYCLE
from benches.spice import VTUNE_WINDOW, BenchError

BITS = 5
STRESS_CODE = 0

# sweep timing, longer after a heavier bit because its drains pull the frequency further while they settle
T_START = 70e-9
T_CODE = {0: 6e-9, 1: 6e-9, 2: 10e-9, 3: 16e-9, 4: 24e-9}
T_STRESS = 20e-9
T_LEVEL = 0.5e-9
T_WINDOW = 2e-9
EDGE = 100e-12
SEARCH_SPACING = 0.1
LEAST_AMPLITUDE = 0.2


def sweep_order(bits=BITS):
    """Every code once in reflected Gray order, ending at 0, so each change toggles one bit."""
    return [index ^ (index >> 1) for index in reversed(range(2 ** bits))]


def sweep_levels(search):
    low, high = VTUNE_WINDOW
    return [low, search - SEARCH_SPACING / 2, search + SEARCH_SPACING / 2, high]


def sweep_plan(levels, vdd, order=None):
    """Measurement windows and the logic and vtune waveforms of the sweep.

    Each code is held while vtune visits every level, in alternate directions from one code to the
    next, so that vtune holds still across a code change. Returns the windows as (code, level, start, stop),
    the piecewise-linear points of each source, the start of the stress window and the stop time.
    """
    order = sweep_order() if order is None else order
    windows = []
    points = {f"b{bit}": [(0.0, vdd * ((order[0] >> bit) & 1))] for bit in range(BITS)}
    points["vtune"] = [(0.0, levels[0])]
    time = 0.0
    stress = None
    for index, code in enumerate(order):
        if index:
            for bit in range(BITS):
                old, new = (vdd * ((value >> bit) & 1) for value in (order[index - 1], code))
                if old != new:
                    points[f"b{bit}"] += [(time, old), (time + EDGE, new)]
        visits = levels if index % 2 == 0 else levels[::-1]
        if index == 0:
            time += T_START
        else:
            settle = T_CODE[(order[index - 1] ^ code).bit_length() - 1]
            time += max(settle, T_STRESS) if code == STRESS_CODE else settle
        if code == STRESS_CODE:
            stress = time
        for number, level in enumerate(visits):
            if number:
                points["vtune"] += [(time, visits[number - 1]), (time + EDGE, level)]
                time += T_LEVEL
            windows.append((code, level, time, time + T_WINDOW))
            time += T_WINDOW
    time += T_LEVEL
    for bit in range(BITS):
        points[f"b{bit}"].append((time, points[f"b{bit}"][-1][1]))
    points["vtune"].append((time, points["vtune"][-1][1]))
    if stress is None:
        raise BenchError(f"the sweep never visits code {STRESS_CODE}")
    return windows, points, stress, time


def pwl(points):
    pairs = [f"{time:.5e} {value:.5f}" for time, value in points]
    return "\n+ ".join(" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6))


def covered(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise waveform.WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")


def sweep_frequencies(time, tank, windows):
    """Frequency of each window, keyed by code and then level; a window with no oscillation fails."""
    result = {}
    for code, level, start, stop in windows:
        covered(time, start, stop)
        inside = (time >= start) & (time <= stop)
        amplitude = 0.5 * (tank[inside].max() - tank[inside].min())
        if amplitude < LEAST_AMPLITUDE:
            raise BenchError(f"code {code} at vtune {level:.3f} V: tank amplitude {amplitude:.3f} V, no oscillation")
        result.setdefault(code, {})[level] = waveform.window_frequency(time, tank, start, stop)
    return result


def search_gain(frequencies, levels):
    """Frequency at the search voltage and the gain there, from the two levels around it."""
    below, above = levels[1], levels[2]
    gain = (frequencies[above] - frequencies[below]) / (above - below)
    return 0.5 * (frequencies[above] + frequencies[below]), gain


def switch_label(bit, pair, side, sense, window):
    return f"switch{bit}_{pair}_{side}_{sense}_w{window}"


def switch_commands(windows):
    """ngspice lines that print the extremes of every bank switch's drain against gate and bulk in
    each of the windows."""
    lines = []
    for bit in range(BITS):
        for side in ("p", "n"):
            drain = f"v(xvco.xbank.d{side}{bit})"
            lines.append(f"let drain_gate_{side}{bit} = {drain} - v(xvco.xbank.on{bit})")
            for number, (_, _, start, stop) in enumerate(windows):
                for sense in ("max", "min"):
                    for pair, vector in (("dg", f"drain_gate_{side}{bit}"), ("db", drain)):
                        label = switch_label(bit, pair, side, sense, number)
                        lines.append(f"meas tran {label} {sense} {vector} from={start:.5e} to={stop:.5e}")
                        lines.append(f"print {label}")
    return "\n".join(lines)


class Timer:
    """Processor time of the ngspice runs, from the operating system's child times."""

    def __init__(self):
        self.seconds = 0.0

    def call(self, function, *arguments, **keywords):
        started = os.times()
        try:
            return function(*arguments, **keywords)
        finally:
            finished = os.times()
            self.seconds += (finished.children_user - started.children_user) + \
                (finished.children_system - started.children_system)

    def run(self, corner, *arguments, **keywords):
        return self.call(corner.run, *arguments, **keywords)


def band_sweep(corner, search, timer):
    """Every code at the window's ends and about the search voltage, in one transient.

    The frequencies are as the deck integrates them at 50 steps a cycle, like the closed-loop deck.
    """
    t_max = 1 / (F_TARGET * STEPS_PER_CYCLE)
    levels = sweep_levels(search)
    windows, points, t_stress, t_stop = sweep_plan(levels, corner.vdd)
    stress_windows = [window for window in windows if window[2] >= t_stress]
    values = {name: pwl(series) for name, series in points.items()}
    values.update(t_max=f"{t_max:.4e}", t_stop=f"{t_stop:.5e}",
                  switches=switch_commands(stress_windows))
    log = timer.run(corner, "vco_sweep.sp", "vco_sweep", values, timeout=1800)
    columns = waveform.read_wrdata(corner.folder / "vco_sweep.txt", ["tank", "outp", "outn", "vtune"])
    frequencies = sweep_frequencies(columns["time"], columns["tank"], windows)
    codes = sorted(frequencies)
    if codes != list(range(2 ** BITS)):
        raise BenchError(f"the sweep measured codes {codes}")
    return {"levels": levels, "frequencies": frequencies, "windows": windows, "stress_windows": stress_windows,
            "log": log, "columns": columns}
