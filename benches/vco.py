"""Oscillator bench: band sweep, gain at the search voltage and device stress."""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.figures import FigureError, read_figures  # noqa: E402
from benches.plan import F_TARGET, STEPS_PER_CYCLE, binary_search  # noqa: E402
from benches.spice import VTUNE_WINDOW, BenchError, Corner, search_voltage  # noqa: E402
from benches.sweep import BITS, Timer, band_sweep, covered, search_gain, switch_label  # noqa: E402


def band_overlaps(bands):
    """Overlap of each pair of adjacent bands, in percent of the narrower band's range.

    bands[k] holds the frequencies of code k at the two ends of the vtune window. A pair that does
    not meet gives a negative share, the size of the gap against the narrower range.
    """
    ends = np.asarray(bands, dtype=float)
    if ends.ndim != 2 or ends.shape[0] < 2 or ends.shape[1] != 2:
        raise ValueError(f"bands must be two or more pairs of frequencies, got shape {ends.shape}")
    if not np.all(np.isfinite(ends)):
        raise ValueError("a band frequency is not finite")
    low = ends.min(axis=1)
    high = ends.max(axis=1)
    width = high - low
    if np.any(width <= 0):
        raise ValueError(f"code {int(np.argmax(width <= 0))} has no range over the vtune window")
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return 100 * shared / np.minimum(width[:-1], width[1:])


def varactor_stress(columns, windows):
    """Largest magnitude of either varactor's gate against its source and drain (vtune) and against
    its bulk (vss), inside the measurement windows.

    The steps of vtune between windows couple through the varactors into the tank, which no loop
    would do, so they are left out.
    """
    time = columns["time"]
    gate_channel = gate_bulk = 0.0
    for _, _, start, stop in windows:
        covered(time, start, stop)
        inside = (time >= start) & (time <= stop)
        for gate in ("outp", "outn"):
            gate_channel = max(gate_channel, float(np.abs(columns[gate][inside] - columns["vtune"][inside]).max()))
            gate_bulk = max(gate_bulk, float(np.abs(columns[gate][inside]).max()))
    return gate_channel, gate_bulk


def switch_stress(log, count):
    """Largest magnitude of any bank switch's drain against its gate and against its bulk, in volts,
    from the lines that switch_commands prints for `count` windows."""
    labels = {pair: [switch_label(bit, pair, side, sense, number) for bit in range(BITS) for side in "pn"
                     for sense in ("max", "min") for number in range(count)] for pair in ("dg", "db")}
    values = read_figures(log, labels["dg"] + labels["db"])
    return tuple(max(abs(values[label]) for label in labels[pair]) for pair in ("dg", "db"))


def write_tuning(path, frequencies):
    with open(path, "w") as handle:
        handle.write("code,vtune_v,f_hz\n")
        for code in sorted(frequencies):
            for level in sorted(frequencies[code]):
                handle.write(f"{code},{level:.4f},{frequencies[code][level]:.6e}\n")


def main():
    corner = Corner()
    timer = Timer()
    t_max = 1 / (F_TARGET * STEPS_PER_CYCLE)
    search = round(search_voltage(corner), 3)
    low, high = VTUNE_WINDOW

    # band sweep, the band edges corrected for the integration rule
    sweep = band_sweep(corner, search, timer)
    levels, frequencies, windows = sweep["levels"], sweep["frequencies"], sweep["windows"]
    stress_windows, log, columns = sweep["stress_windows"], sweep["log"], sweep["columns"]
    write_tuning(corner.folder / "tuning.csv", frequencies)
    codes = sorted(frequencies)

    bands = [tuple(waveform.trap_corrected(frequencies[code][level], t_max) for level in (low, high))
             for code in codes]
    overlaps = band_overlaps(bands)
    gains = {code: search_gain(frequencies[code], levels)[1] for code in codes}
    gate_channel, gate_bulk = varactor_stress(columns, windows)
    drain_gate, drain_bulk = switch_stress(log, len(stress_windows))

    print(f"f_low_ghz = {bands[-1][0] / 1e9:.5f}")
    print(f"f_high_ghz = {bands[0][1] / 1e9:.5f}")
    print(f"overlap_min_pct = {overlaps.min():.2f}")
    print(f"overlap_min_pair = {int(np.argmin(overlaps))}")
    print(f"vtune_search_v = {search:.3f}")
    for code in codes:
        print(f"f_b{code}_low_ghz = {bands[code][0] / 1e9:.5f}")
        print(f"f_b{code}_high_ghz = {bands[code][1] / 1e9:.5f}")
        print(f"kvco_b{code}_mhz_per_v = {gains[code] / 1e6:.2f}")
    print(f"kvco_search_min_mhz_per_v = {min(gains.values()) / 1e6:.2f}")
    print(f"kvco_search_max_mhz_per_v = {max(gains.values()) / 1e6:.2f}")
    print(f"varactor_gate_sd_max_v = {gate_channel:.3f}")
    print(f"varactor_gate_bulk_max_v = {gate_bulk:.3f}")
    print(f"switch_drain_gate_max_v = {drain_gate:.3f}")
    print(f"switch_drain_bulk_max_v = {drain_bulk:.3f}")

    # the band that the sequencer's search keeps, from the sweep
    code = binary_search(lambda trial: search_gain(frequencies[trial], levels)[0])
    print(f"band = {code}")
    print(f"cpu_s = {math.ceil(timer.seconds)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, FigureError, ValueError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
