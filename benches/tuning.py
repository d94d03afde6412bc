"""Tuning bench: a small vtune step on the running oscillator at its lock point, its free-running
drift, and supply pushing, in the band that the sequencer's search returns."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.plan import (F_TARGET, STEP_V, STEPS_PER_CYCLE, T_STEP, lock_point, measure_band,  # noqa: E402
                          search_band, step_figures)
from benches.spice import BenchError, Corner, band_levels, search_voltage  # noqa: E402
from benches.sweep import EDGE, Timer, covered, sweep_levels  # noqa: E402

# the longest tuning step run that the bench's time allows, then a supply step
T_STEP_END = T_STEP + 200e-9
T_PUSH = T_STEP_END + 1e-9
PUSH_V = 0.02
PUSH_SETTLE = 5e-9
PUSH_WINDOW = 10e-9


def push_figures(time, tank, t_push, push_v):
    """Supply pushing in Hz/V from the frequency either side of a supply step, less the drift that
    the two windows ahead of the step show, and that drift in Hz/s."""
    covered(time, t_push - 2 * PUSH_WINDOW, t_push + PUSH_SETTLE + PUSH_WINDOW)
    earlier = waveform.window_frequency(time, tank, t_push - 2 * PUSH_WINDOW, t_push - PUSH_WINDOW)
    before = waveform.window_frequency(time, tank, t_push - PUSH_WINDOW, t_push)
    after = waveform.window_frequency(time, tank, t_push + PUSH_SETTLE, t_push + PUSH_SETTLE + PUSH_WINDOW)
    rate = (before - earlier) / PUSH_WINDOW
    expected = before + rate * (PUSH_SETTLE + PUSH_WINDOW)
    return (after - expected) / push_v, rate


def main():
    corner = Corner()
    timer = Timer()
    t_max = 1 / (F_TARGET * STEPS_PER_CYCLE)
    search = round(search_voltage(corner), 3)

    # the sequencer's search, then the band across the window for the lock point
    started = timer.seconds
    code, _ = timer.call(search_band, corner, search)
    levels = sweep_levels(search)
    band = timer.call(measure_band, corner, code, levels)
    try:
        guess, _ = lock_point(levels, [band[level][0] for level in levels])
    except BenchError as error:
        print(f"band {code}: {error}; the steps are taken at the search voltage", file=sys.stderr)
        guess = search
    search_seconds = timer.seconds - started

    # tuning step, free-running drift and supply step on one run
    values = {key: value * corner.vdd for key, value in band_levels(code).items()}
    values.update(vtune=f"{guess:.4f}", vtune_after=f"{guess + STEP_V:.4f}", t_step=f"{T_STEP:.4e}",
                  t_step_end=f"{T_STEP + EDGE:.4e}", t_push=f"{T_PUSH:.4e}", t_push_end=f"{T_PUSH + EDGE:.4e}",
                  push_v=f"{PUSH_V:.3f}", t_max=f"{t_max:.4e}",
                  t_stop=f"{T_PUSH + PUSH_SETTLE + PUSH_WINDOW + 1e-9:.4e}")
    timer.run(corner, "vco_push.sp", "vco_push", values, timeout=1800)
    run = waveform.read_wrdata(corner.folder / "vco_push.txt", ["tank", "vtune", "ivtune"])
    step = step_figures(run["time"], run["tank"], run["vtune"], run["ivtune"], stop=T_STEP_END)
    pushing, late_drift = push_figures(run["time"], run["tank"], T_PUSH, PUSH_V)
    lock = step["vtune"] + (F_TARGET - step["frequency"]) / step["gain"]

    print(f"vtune_search_v = {search:.3f}")
    print(f"band = {code}")
    print(f"vtune_step_v = {step['vtune']:.4f}")
    print(f"vtune_lock_v = {lock:.4f}")
    print(f"kvco_lock_mhz_per_v = {step['gain'] / 1e6:.2f}")
    print(f"tuning_flatness_signed_pct = {100 * step['flatness']:.2f}")
    print(f"tuning_flatness_pct = {100 * abs(step['flatness']):.2f}")
    print(f"free_running_drift_mhz_per_us = {step['drift'] / 1e12:.3f}")
    print(f"free_running_drift_late_mhz_per_us = {late_drift / 1e12:.3f}")
    print(f"pushing_mhz_per_v = {pushing / 1e6:.2f}")
    print(f"search_cpu_s = {math.ceil(search_seconds)}")
    print(f"cpu_s = {math.ceil(timer.seconds)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, ValueError, OSError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
