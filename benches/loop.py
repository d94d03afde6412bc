"""Closed-loop bench: measures the blocks at the corner, then runs the whole transistor deck near lock."""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.figures import read_figures  # noqa: E402
from benches.spice import BenchError, Corner, band_levels  # noqa: E402

F_REF = 100e6
DIVIDE = 24
F_TARGET = F_REF * DIVIDE
PHASE_STEP = 150e-12
T_CLOSE = 250e-9
T_TRIM = 300e-9
T_RUN = 0.9e-6
STEPS_PER_CYCLE = 50
RESIDUAL_CYCLES = 20

# small vtune step on the settled oscillator
T_STEP = 150e-9
T_STEP_STOP = 300e-9
STEP_V = 0.02


def measure_band(corner, code, levels, temperature=None):
    """Frequency and peak differential amplitude of the tank at each vtune level, the frequency
    corrected for the integration rule's lag at the deck's fixed step.

    With a temperature, the deck runs there instead of at the corner's own.
    """
    values = {key: value * corner.vdd for key, value in band_levels(code).items()}
    listed = " ".join(f"{level:.3f}" for level in levels)
    tag = f"b{code}" if temperature is None else f"b{code}_t{temperature:g}"
    line = "* corner temperature" if temperature is None else f".temp {temperature:g}"
    step = 1 / (F_TARGET * STEPS_PER_CYCLE)
    corner.run("vco_band.sp", f"vco_{tag}",
               dict(values, band=tag, vtunes=listed, temperature=line, t_max=f"{step:.4e}"), timeout=1200)
    result = {}
    for level in levels:
        columns = waveform.read_wrdata(corner.folder / f"vco_{tag}_v{level:.3f}", ["tank"])
        time_axis, tank = columns["time"], columns["tank"]
        late = time_axis > time_axis[-1] - 10e-9
        amplitude = 0.5 * (tank[late].max() - tank[late].min())
        if amplitude < 0.2:
            raise BenchError(f"band {code} at vtune {level:.3f} V: tank amplitude {amplitude:.3f} V, no oscillation")
        result[level] = (waveform.trap_corrected(waveform.frequency(time_axis, tank, 20), step), amplitude)
    return result


def binary_search(frequency_at):
    """The sequencer's search: bits MSB first, each kept while the oscillator is still fast, then
    the nearest of k-1, k and k+1 to the target. A higher code lowers the frequency."""
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        if frequency_at(trial) > F_TARGET:
            code = trial
    neighbours = [k for k in (code - 1, code, code + 1) if 0 <= k <= 31]
    return min(neighbours, key=lambda k: abs(frequency_at(k) - F_TARGET))


def search_band(corner, vmid, temperature=None):
    """Band search on the transistor oscillator with vtune held at vmid."""
    measured = {}

    def frequency_at(code):
        if code not in measured:
            measured[code] = measure_band(corner, code, [vmid], temperature)[vmid][0]
        return measured[code]

    return binary_search(frequency_at), measured


def lock_point(levels, frequencies):
    """vtune for the target frequency by interpolation, and the local gain there in Hz/V."""
    levels = np.asarray(levels)
    frequencies = np.asarray(frequencies)
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("frequency does not rise with vtune at the preset band")
    if not frequencies[0] <= F_TARGET <= frequencies[-1]:
        raise BenchError(f"{F_TARGET / 1e9:.3f} GHz lies outside the band's range "
                         f"{frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz")
    vtune = float(np.interp(F_TARGET, frequencies, levels))
    k = int(np.clip(np.searchsorted(levels, vtune), 1, levels.size - 1))
    gain = float((frequencies[k] - frequencies[k - 1]) / (levels[k] - levels[k - 1]))
    return vtune, gain


def step_figures(time, tank, vtune, current, stop=T_STEP_STOP):
    """Gain from the frequency and mean vtune just before and 5 to 25 ns after the step, flatness
    from the frequency in the 40 ns before `stop` against that, and the load on vtune from the
    charge that flows into it, less its steady current."""
    earlier = waveform.window_frequency(time, tank, T_STEP - 80e-9, T_STEP - 40e-9)
    before = waveform.window_frequency(time, tank, T_STEP - 40e-9, T_STEP)
    early = waveform.window_frequency(time, tank, T_STEP + 5e-9, T_STEP + 25e-9)
    late = waveform.window_frequency(time, tank, stop - 40e-9, stop)
    level_before = waveform.average(time, vtune, *waveform.whole_cycles(time, tank, T_STEP - 40e-9, T_STEP))
    level_after = waveform.average(time, vtune, *waveform.whole_cycles(time, tank, T_STEP + 5e-9, T_STEP + 25e-9))
    step = level_after - level_before
    if abs(step) < 0.1 * STEP_V:
        raise waveform.WaveformError(f"vtune moved {step * 1e3:.2f} mV across the step")
    charge = waveform.step_charge(time, current, tank, T_STEP, 20e-9, 40e-9)
    return {"frequency": before, "vtune": level_before, "gain": (early - before) / step,
            "flatness": (late - early) / (early - before), "drift": (before - earlier) / 40e-9,
            "load": charge / step}


def measure_pump(corner, vctrl):
    log = corner.run("pump.sp", "pump", {"vctrl": f"{vctrl:.4f}"}, timeout=600)
    figures = read_figures(log, ["source_up_a", "sink_dn_a"])
    return figures["source_up_a"], figures["sink_dn_a"]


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
    corner = Corner()

    # the model bench's block measurements give the band, the lock point and the model's parameters
    from benches.model import measure
    from benches.vco import Timer
    from model.event import agreement_pct, step_response

    parameters, _, report = measure(corner, Timer())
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


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
