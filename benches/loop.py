"""Closed-loop bench: measures the blocks at the corner, then runs the whole transistor deck near lock."""

import argparse
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.figures import read_figures  # noqa: E402
from benches.spice import BenchError, Corner, band_levels  # noqa: E402

F_REF = 100e6
DIVIDE = 24
F_TARGET = F_REF * DIVIDE
PHASE_STEP = 500e-12
T_CLOSE = 60e-9
T_RUN = 2.0e-6
STEPS_PER_CYCLE = 50
RESIDUAL_CYCLES = 20


def measure_band(corner, code, levels, temperature=None):
    """Frequency and peak differential amplitude of the tank at each vtune level.

    With a temperature, the deck runs there instead of at the corner's own.
    """
    values = {key: value * corner.vdd for key, value in band_levels(code).items()}
    listed = " ".join(f"{level:.3f}" for level in levels)
    tag = f"b{code}" if temperature is None else f"b{code}_t{temperature:g}"
    line = "* corner temperature" if temperature is None else f".temp {temperature:g}"
    corner.run("vco_band.sp", f"vco_{tag}", dict(values, band=tag, vtunes=listed, temperature=line),
               timeout=1200)
    result = {}
    for level in levels:
        columns = waveform.read_wrdata(corner.folder / f"vco_{tag}_v{level:.3f}", ["tank"])
        time_axis, tank = columns["time"], columns["tank"]
        late = time_axis > time_axis[-1] - 10e-9
        amplitude = 0.5 * (tank[late].max() - tank[late].min())
        if amplitude < 0.2:
            raise BenchError(f"band {code} at vtune {level:.3f} V: tank amplitude {amplitude:.3f} V, no oscillation")
        result[level] = (waveform.frequency(time_axis, tank, 20), amplitude)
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


def measure_pump(corner, vctrl):
    log = corner.run("pump.sp", "pump", {"vctrl": f"{vctrl:.4f}"}, timeout=600)
    figures = read_figures(log, ["source_up_a", "sink_dn_a"])
    return figures["source_up_a"], figures["sink_dn_a"]


def loop_values(corner, code, vtune, ref_delay, stop, name):
    low_high = {0: "low", 1: "high"}
    values = {key: low_high[level] for key, level in band_levels(code).items()}
    values.update(vtune=f"{vtune:.4f}", ref_delay=f"{ref_delay:.6e}", t_close=f"{T_CLOSE:.6e}",
                  t_close_end=f"{T_CLOSE + 50e-12:.6e}", t_stop=f"{stop:.6e}",
                  t_max=f"{1 / (F_TARGET * STEPS_PER_CYCLE):.4e}", name=name)
    return values


def closed_loop(corner, code, vtune, run):
    """Pre-run with the pump off to find the divider's edges, then the run with the phase step."""
    names = ["ref_src", "ref_in", "div_out", "vtune", "supply"]
    threshold = corner.vdd / 2

    corner.run("loop.sp", "loop_pre", loop_values(corner, code, vtune, 1e-9, T_CLOSE + 30e-9, "loop_pre"),
               timeout=1800)
    pre = waveform.read_wrdata(corner.folder / "loop_pre.txt", names)
    source_edges = waveform.rising_edges(pre["time"], pre["ref_src"], threshold)
    pin_edges = waveform.rising_edges(pre["time"], pre["ref_in"], threshold)
    if source_edges.size < 2 or pin_edges.size < 2:
        raise BenchError("reference driver gave too few edges")
    driver_delay = float(np.median(pin_edges[:source_edges.size] - source_edges[:pin_edges.size]))
    divider_edges = waveform.rising_edges(pre["time"], pre["div_out"], threshold)
    after = divider_edges[divider_edges > T_CLOSE + 3e-9]
    if after.size == 0:
        raise BenchError("no divider edge after the pump is enabled in the pre-run")
    first_ref = after[0] - PHASE_STEP
    ref_delay = first_ref - driver_delay - 25e-12
    ref_delay -= np.floor(ref_delay / 10e-9) * 10e-9

    started = time.monotonic()
    corner.run("loop.sp", "loop", loop_values(corner, code, vtune, ref_delay, T_CLOSE + run, "loop"),
               timeout=3600)
    elapsed = time.monotonic() - started
    run = waveform.read_wrdata(corner.folder / "loop.txt", names)
    reference = waveform.rising_edges(run["time"], run["ref_in"], threshold)
    divider = waveform.rising_edges(run["time"], run["div_out"], threshold)
    reference = reference[reference > T_CLOSE + 1e-9]
    errors = waveform.phase_errors(reference, divider)
    residual = waveform.residual_phase(reference, divider, RESIDUAL_CYCLES)
    window = reference[-RESIDUAL_CYCLES], reference[-1]
    supply = waveform.average(run["time"], run["supply"], *window)
    power = -supply * corner.vdd
    with open(corner.folder / "phase_error.csv", "w") as handle:
        handle.write("t_ref_s,t_div_minus_t_ref_s\n")
        for edge, error in zip(reference, errors):
            handle.write(f"{edge:.6e},{error:.6e}\n")
    return {"residual": residual, "first_error": errors[0], "power": power, "elapsed": elapsed}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-us", type=float, default=T_RUN * 1e6,
                        help="length of the closed-loop run after the pump is enabled")
    arguments = parser.parse_args()
    corner = Corner()
    vmid = round(corner.vdd / 2, 3)

    code, searched = search_band(corner, vmid)
    levels = [0.3, 0.6, 0.75, 0.9, 1.05, 1.2, 1.5]
    band = measure_band(corner, code, levels)
    frequencies = [band[level][0] for level in levels]
    vtune, gain = lock_point(levels, frequencies)
    source, sink = measure_pump(corner, vtune)
    icp = 0.5 * (source + sink)

    print(f"band = {code}")
    for level in levels:
        print(f"f_vtune_{level:.2f}_ghz = {band[level][0] / 1e9:.5f}")
    nearest = min(levels, key=lambda level: abs(level - vtune))
    print(f"amplitude_v = {band[nearest][1]:.3f}")
    print(f"vtune_lock_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"icp_mismatch_pct = {100 * (source - sink) / icp:.2f}")
    sys.stdout.flush()

    loop = closed_loop(corner, code, vtune, arguments.run_us * 1e-6)
    print(f"first_phase_error_ps = {loop['first_error'] * 1e12:.1f}")
    print(f"loop_cpu_s = {loop['elapsed']:.0f}")
    print(f"residual_phase_ps = {loop['residual'] * 1e12:.2f}")
    print(f"power_mw = {loop['power'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
