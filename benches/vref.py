"""Reference bench: level, line regulation, supply rejection, settling, current and noise of brusk_vref."""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.figures import FigureError, read_figures  # noqa: E402
from benches.spice import BenchError, Corner  # noqa: E402

EN_EDGE = 10e-9
EN_RISE = 100e-12
STOP = 600e-9
SETTLE_BAND = 0.01
LINE_SPAN = 0.05
LINE_POINTS = 11
SPOT = 1e6
TEMPERATURES = {"cold": -40, "hot": 125}


def line_regulation(supply, level):
    """Slope of vref against vdd in V/V, from the two ends of the sweep."""
    supply = np.asarray(supply, dtype=float)
    level = np.asarray(level, dtype=float)
    if supply.size < 2 or supply.size != level.size:
        raise waveform.WaveformError("the line sweep needs two points or more")
    if supply[-1] <= supply[0]:
        raise waveform.WaveformError("the line sweep does not rise")
    return float((level[-1] - level[0]) / (supply[-1] - supply[0]))


def log_interpolate(frequency, value, at):
    """Value at one frequency, interpolated on log scales between the two points around it."""
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.any(frequency <= 0) or np.any(value <= 0):
        raise waveform.WaveformError("a frequency or magnitude is not positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise waveform.WaveformError(f"{at:.4g} Hz lies outside {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return float(10 ** np.interp(math.log10(at), np.log10(frequency), np.log10(value)))


def rejection_db(frequency, gain, at=SPOT):
    """Supply rejection in dB at one frequency, from |vref / vdd|."""
    return -20 * math.log10(log_interpolate(frequency, gain, at))


def settle_time(time, level, enable, target, supply, band=SETTLE_BAND):
    """Time from en crossing half the supply until vref stays within `band` of `target`. The run must
    end with vref inside the band for at least a fifth of the time after en rises."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    edges = waveform.rising_edges(time, enable, 0.5 * supply)
    if edges.size != 1:
        raise waveform.WaveformError(f"{edges.size} rising edges of en, expected one")
    edge = float(edges[0])
    outside = np.nonzero(np.abs(level - target) > band * abs(target))[0]
    if outside.size == 0:
        raise waveform.WaveformError("vref is inside the band from the start, so en did not start it")
    last = outside[-1]
    if last == time.size - 1:
        raise waveform.WaveformError("vref has not settled by the end of the run")
    settled = float(time[last + 1])
    if time[-1] - settled < 0.2 * (time[-1] - edge):
        raise waveform.WaveformError("vref settles too close to the end of the run to be judged")
    return max(settled - edge, 0.0)


def run_figures(corner, temperature=None):
    """Every figure of one run of the deck, at the corner's own temperature or at the one given."""
    name = "vref" if temperature is None else f"vref_t{temperature:g}"
    line = "* corner temperature" if temperature is None else f".temp {temperature:g}"
    vdd = corner.vdd
    values = {"temperature": line, "name": name, "t_en": f"{EN_EDGE:.4e}", "t_en_end": f"{EN_EDGE + EN_RISE:.4e}",
              "t_stop": f"{STOP:.4e}", "vdd_low": f"{vdd * (1 - LINE_SPAN):.5f}",
              "vdd_high": f"{vdd * (1 + LINE_SPAN):.5f}",
              "vdd_step": f"{vdd * 2 * LINE_SPAN / (LINE_POINTS - 1):.6f}"}
    log = corner.run("vref.sp", name, values, timeout=300)
    printed = read_figures(log, ["vref_v", "supply_current_a", "off_current_a"])
    folder = corner.folder

    sweep = waveform.read_wrdata(folder / f"{name}_line.txt", ["vref"])
    ac = waveform.read_wrdata(folder / f"{name}_ac.txt", ["gain"])
    noise = waveform.read_wrdata(folder / f"{name}_noise.txt", ["density"])
    settle = waveform.read_wrdata(folder / f"{name}_settle.txt", ["vref", "en"])
    level = printed["vref_v"]
    return {
        "level": level,
        "line": line_regulation(sweep["time"], sweep["vref"]),
        "rejection": rejection_db(ac["time"], ac["gain"]),
        "settle": settle_time(settle["time"], settle["vref"], settle["en"], level, vdd),
        "supply": -printed["supply_current_a"],
        "off": -printed["off_current_a"],
        "noise": log_interpolate(noise["time"], noise["density"], SPOT),
    }


def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"no corner temperature: {error}") from error


def temperature_levels(corner, own, level, measure):
    """vref at the two temperature ends, taking `level` for the end at which the corner already sits."""
    levels = {}
    for name, temperature in TEMPERATURES.items():
        levels[name] = level if temperature == own else measure(corner, temperature)
    return levels


def main():
    started = os.times()
    corner = Corner()
    own = corner_temperature()
    figures = run_figures(corner)
    print(f"vref_v = {figures['level']:.5f}")
    print(f"vref_line_mv_per_v = {figures['line'] * 1e3:.3f}")
    print(f"vref_rejection_1mhz_db = {figures['rejection']:.2f}")
    print(f"vref_settle_ns = {figures['settle'] * 1e9:.1f}")
    print(f"vref_supply_ua = {figures['supply'] * 1e6:.2f}")
    print(f"vref_off_ua = {figures['off'] * 1e6:.4f}")
    print(f"vref_noise_1mhz_nv = {figures['noise'] * 1e9:.1f}")

    levels = temperature_levels(corner, own, figures["level"],
                                lambda corner, temperature: run_figures(corner, temperature)["level"])
    for name, level in levels.items():
        print(f"vref_v_{name} = {level:.5f}")

    finished = os.times()
    print(f"cpu_s = {finished.children_user - started.children_user + finished.children_system - started.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FigureError, waveform.WaveformError, OSError) as error:
        print(f"vref bench failed: {error}", file=sys.stderr)
        sys.exit(1)
