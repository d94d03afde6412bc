"""Frequency plan, the sequencer's band search and the vtune step measurement that the benches share."""

import numpy as np

from benches import waveform
from benches.spice import BenchError, band_levels

F_REF = 100e6
DIVIDE = 24
F_TARGET = F_REF * DIVIDE
STEPS_PER_CYCLE = 50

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

