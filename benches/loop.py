"""Closed-loop bench: measures the blocks at the corner, then runs the whole transistor deck near lock."""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.blocks import measure  # noqa: E402
from benches.figures import read_figures  # noqa: E402
from benches.plan import DIVIDE, F_REF, F_TARGET, STEPS_PER_CYCLE  # noqa: E402
from benches.spice import BenchError, Corner, band_levels  # noqa: E402
from benches.sweep import Timer  # noqa: E402
from model.event import agreement_pct, step_response  # noqa: E402

PHASE_STEP = 150e-12
T_CLOSE = 250e-9
T_TRIM = 300e-9
T_RUN = 0.9e-6
RESIDUAL_CYCLES = 20
TAIL_EDGES = 9
SETTLED = 0.5e-12
HYSTERESIS = 0.2e-12


def loop_values(corner, code, vtune, zero, stop, name, close=T_CLOSE):
    """Fields of the closed-loop deck. The deck pauses 5 ns before `close`, places the reference
    PHASE_STEP ahead of the first divider edge after it from the edges so far, and resumes."""
    low_high = {0: "low", 1: "high"}
    values = {key: low_high[level] for key, level in band_levels(code).items()}
    values.update(vtune=f"{vtune:.5f}", zero=f"{zero:.5f}", t_close=f"{close:.6e}",
                  t_close_end=f"{close + 50e-12:.6e}", t_stop=f"{stop:.6e}",
                  t_max=f"{1 / (F_TARGET * STEPS_PER_CYCLE):.4e}", name=name, half=f"{corner.vdd / 2:.4f}",
                  t_place=f"{min(close, stop) - 5e-9:.6e}", t_first=f"{close + 3e-9:.6e}",
                  period=f"{1 / F_REF:.6e}", lead=f"{PHASE_STEP:.6e}")
    return values


def closed_loop(corner, code, vtune, gain, run):
    """A trim run with the pump off, then the run with the phase step.

    The trim run gives the vtune at which the whole deck runs at the target, and the charge that
    the varactors give up to vtune as the oscillator starts. The closed-loop run starts vtune that
    much below C2, so the charge lands on C1 and C3 without spreading into C2 over the next few
    hundred nanoseconds.
    """
    names = ["ref_src", "ref_in", "div_out", "vtune", "zero", "supply"]
    threshold = corner.vdd / 2

    corner.run("loop.sp", "loop_trim", loop_values(corner, code, vtune, vtune, T_TRIM, "loop_trim", close=2 * T_TRIM),
               timeout=1800)
    trim = waveform.read_wrdata(corner.folder / "loop_trim.txt", names)
    trim_edges = waveform.rising_edges(trim["time"], trim["div_out"], threshold)
    level = waveform.average(trim["time"], trim["vtune"], T_TRIM - 100e-9, T_TRIM)
    trim_error = closing_frequency(trim_edges, T_TRIM) - F_TARGET
    lock = level - trim_error / gain
    kick = start_kick(trim["time"], trim["vtune"] - trim["zero"], T_TRIM)

    started = os.times()
    log = corner.run("loop.sp", "loop", loop_values(corner, code, lock - kick, lock, T_CLOSE + run, "loop"),
                     timeout=3600)
    finished = os.times()
    cpu = (finished.children_user - started.children_user) + (finished.children_system - started.children_system)
    read_figures(log, ["reference_delay_s"])
    run = waveform.read_wrdata(corner.folder / "loop.txt", names)
    divider = waveform.rising_edges(run["time"], run["div_out"], threshold)
    drift = closing_drift(divider)
    frequency_error = closing_frequency(divider) - F_TARGET
    reference = waveform.rising_edges(run["time"], run["ref_in"], threshold)
    reference = reference[reference > T_CLOSE + 1e-9]
    errors = waveform.phase_errors(reference, divider)
    residual = waveform.residual_phase(reference, divider, RESIDUAL_CYCLES)
    window = reference[-RESIDUAL_CYCLES], reference[-1]
    supply = waveform.average(run["time"], run["supply"], *window)
    power = -supply * corner.vdd
    offset = float(np.mean(errors[-RESIDUAL_CYCLES:]))
    closing = {name: waveform.average(run["time"], run[name], T_CLOSE - 20e-9, T_CLOSE) for name in ("vtune", "zero")}
    with open(corner.folder / "phase_error.csv", "w") as handle:
        handle.write("t_ref_s,t_div_minus_t_ref_s\n")
        for edge, error in zip(reference, errors):
            handle.write(f"{edge:.6e},{error:.6e}\n")
    return {"residual": residual, "first_error": errors[0], "errors": errors, "power": power, "cpu": cpu,
            "offset": offset,
            "drift": drift, "vtune": lock, "kick": kick, "frequency_error": frequency_error,
            "trim_error": trim_error, "closing": closing}


def start_kick(time, difference, stop, window=10e-9, spacing=100e-9):
    """Step that the oscillator's start puts between vtune and C2, from charge conservation.

    The difference relaxes toward a small steady offset as the charge spreads into C2 with one time
    constant. Offset and time constant come from three window means `spacing` apart at the end of
    the run, and the step is the difference left above the offset plus all that has relaxed.
    """
    stop = min(stop, float(time[-1]))
    edges = np.arange(0.0, stop - 0.5 * window, window)
    means = np.array([waveform.average(time, difference, start, min(start + window, stop)) for start in edges])
    gap = int(round(spacing / window))
    if means.size <= 2 * gap:
        raise BenchError("too short a run to measure the start-up kick")
    first, middle, last = means[-1 - 2 * gap], means[-1 - gap], means[-1]
    curvature = first + last - 2 * middle
    if abs(curvature) < 1e-9:
        raise BenchError("vtune against C2 shows no decay before closing")
    offset = (first * last - middle ** 2) / curvature
    ratio = (middle - offset) / (first - offset)
    if not 0 < ratio < 1:
        raise BenchError(f"vtune against C2 does not decay before closing (ratio {ratio:.3f})")
    tau = -spacing / np.log(ratio)
    return float(last - offset + np.sum(means - offset) * window / tau)


def last_turn(errors, hysteresis):
    """Index of the last extreme of the trace from which it then moved back by more than
    `hysteresis`, or 0 if it never turned. Smaller reversals are the edges' own jitter."""
    turn, extreme, direction = 0, 0, 0
    for index in range(1, len(errors)):
        move = errors[index] - errors[extreme]
        if direction == 0:
            if abs(move) > hysteresis:
                direction = 1 if move > 0 else -1
                extreme = index
        elif move * direction > 0:
            extreme = index
        elif -move * direction > hysteresis:
            turn, extreme, direction = extreme, index, -direction
    return turn


def settled_offset(errors, settled=SETTLED, least=TAIL_EDGES):
    """Phase error that the trace tends to once the R1-C2 tail has gone.

    The tail runs from the last turning point of the trace to its end, where it decays without
    ringing. Three equal window means of that stretch give its ratio from window to window, and
    the decay still to come is the rest of that geometric series. A stretch under three times
    `least` edges, or one that moves less than `settled` from its first to its last window, has
    settled, and the mean of the last RESIDUAL_CYCLES edges is then the offset.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < max(RESIDUAL_CYCLES, 3 * least) or not np.all(np.isfinite(errors)):
        raise BenchError(f"a phase-error trace of {errors.size} edges, or one with a gap, gives no settled offset")
    tail = errors[last_turn(errors, HYSTERESIS):]
    length = tail.size // 3
    if length < least:
        return float(np.mean(errors[-RESIDUAL_CYCLES:]))
    tail = tail[tail.size - 3 * length:]
    first, middle, last = (float(np.mean(tail[k * length:(k + 1) * length])) for k in range(3))
    if abs(last - first) < settled:
        return float(np.mean(errors[-RESIDUAL_CYCLES:]))
    ratio = (last - middle) / (middle - first)
    if not 0 < ratio < 1:
        raise BenchError(f"the phase error's tail does not decay (window ratio {ratio:.3f})")
    return last + (last - middle) * ratio / (1 - ratio)


def closing_frequency(divider_edges, close=T_CLOSE):
    """Oscillator frequency over the 100 ns before `close`, from the divider's edges."""
    edges = np.asarray(divider_edges)
    edges = edges[(edges > close - 100e-9) & (edges <= close)]
    if edges.size < 3:
        raise BenchError("too few divider edges before closing to measure the frequency")
    return DIVIDE * (edges.size - 1) / (edges[-1] - edges[0])


def closing_drift(divider_edges):
    """Rate of change of the oscillator frequency over the 100 ns before closing, in Hz/s."""
    edges = np.asarray(divider_edges)
    first = edges[(edges > T_CLOSE - 100e-9) & (edges <= T_CLOSE - 50e-9)]
    second = edges[(edges > T_CLOSE - 50e-9) & (edges <= T_CLOSE)]
    if first.size < 3 or second.size < 3:
        raise BenchError("too few divider edges before closing to measure the drift")
    rates = [DIVIDE * (half.size - 1) / (half[-1] - half[0]) for half in (first, second)]
    spacing = 0.5 * (second[0] + second[-1]) - 0.5 * (first[0] + first[-1])
    return (rates[1] - rates[0]) / spacing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-us", type=float, default=T_RUN * 1e6,
                        help="length of the closed-loop run after the pump is enabled")
    arguments = parser.parse_args()
    started = os.times()
    corner = Corner()

    # the model bench's block measurements give the band, the lock point and the model's parameters.
    # the loop starts from a preset state, so the power-up run is left out
    parameters, _, report = measure(corner, Timer(), start=False)
    print("\n".join(report))
    sys.stdout.flush()
    code, vtune, gain = parameters["band_lock"], parameters["vtune_lock_v"], parameters["kvco_hz_per_v"]

    loop = closed_loop(corner, code, vtune, gain, arguments.run_us * 1e-6)
    print(f"vtune_preset_v = {loop['vtune']:.4f}")
    print(f"start_kick_mv = {loop['kick'] * 1e3:.2f}")
    print(f"trim_frequency_error_mhz = {loop['trim_error'] / 1e6:.3f}")
    print(f"frequency_error_at_close_mhz = {loop['frequency_error'] / 1e6:.3f}")
    print(f"drift_at_close_mhz_per_us = {loop['drift'] / 1e12:.3f}")
    print(f"first_phase_error_ps = {loop['first_error'] * 1e12:.1f}")
    print(f"loop_cpu_s = {loop['cpu']:.0f}")
    print(f"static_phase_offset_ps = {loop['offset'] * 1e12:.2f}")
    print(f"settled_offset_ps = {settled_offset(loop['errors']) * 1e12:.2f}")
    print(f"residual_phase_ps = {loop['residual'] * 1e12:.2f}")
    print(f"power_mw = {loop['power'] * 1e3:.3f}")
    sys.stdout.flush()

    # the model from the transistor run's state at closing, compared edge by edge
    closing = loop["closing"]
    model_errors = step_response(parameters, code, closing["vtune"], closing["zero"], loop["first_error"],
                                 arguments.run_us * 1e-6)
    with open(corner.folder / "phase_error_model.csv", "w") as handle:
        handle.write("edge,t_div_minus_t_ref_s\n")
        for index, error in enumerate(model_errors):
            handle.write(f"{index},{error:.6e}\n")
    print(f"vtune_at_close_v = {closing['vtune']:.4f}")
    print(f"c2_at_close_v = {closing['zero']:.4f}")
    print(f"model_static_phase_offset_ps = {np.mean(model_errors[-RESIDUAL_CYCLES:]) * 1e12:.2f}")
    print(f"agreement_pct = {agreement_pct(model_errors, loop['errors'], loop['first_error']):.2f}")
    finished = os.times()
    print(f"cpu_s = {sum(finished[k] - started[k] for k in range(4)):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
