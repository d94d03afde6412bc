"""Edge timing and averaging on waveforms written by ngspice's wrdata."""

import math

import numpy as np


class WaveformError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file as arrays, keyed by name, with 'time' first.

    wrdata writes a time column before every vector, so a file of k vectors has 2k columns.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if len(rows) < 3:
        raise WaveformError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def rising_edges(time, value, threshold):
    """Times where value rises through threshold, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before = value[:-1] < threshold
    after = value[1:] >= threshold
    index = np.nonzero(before & after)[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(reference_edges, divider_edges):
    """t_div - t_ref for each reference edge, against the one divider edge within half a period.

    No divider edge, or more than one, within half a reference period of a reference edge is an
    error: the two clocks are then not at the same frequency.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if reference_edges.size < 2 or divider_edges.size < 1:
        raise WaveformError("too few edges to pair")
    half = 0.5 * float(np.median(np.diff(reference_edges)))
    errors = []
    for edge in reference_edges:
        near = divider_edges[np.abs(divider_edges - edge) < half]
        if near.size != 1:
            raise WaveformError(f"{near.size} divider edges within half a period of the reference edge at {edge:.4g} s")
        errors.append(near[0] - edge)
    return np.array(errors)


def residual_phase(reference_edges, divider_edges, cycles):
    """Largest |t_div - t_ref| over the last `cycles` reference edges."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.size < cycles:
        raise WaveformError(f"{reference_edges.size} reference edges, need {cycles}")
    errors = phase_errors(reference_edges[-cycles:], divider_edges)
    return float(np.max(np.abs(errors)))


def average(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal on the simulator's own steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def frequency(time, value, cycles):
    """Mean frequency over the last `cycles` rising crossings of zero."""
    edges = rising_edges(time, value, 0.0)
    if edges.size < cycles + 1:
        raise WaveformError(f"{edges.size} rising zero crossings, need {cycles + 1}")
    edges = edges[-(cycles + 1):]
    return cycles / (edges[-1] - edges[0])


def window_frequency(time, value, start, stop):
    """Mean frequency from the first to the last rising zero crossing inside [start, stop]."""
    edges = rising_edges(time, value, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise WaveformError(f"{edges.size} rising zero crossings between {start:.4g} and {stop:.4g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def whole_cycles(time, value, start, stop):
    """First and last rising zero crossings of value inside [start, stop]."""
    edges = rising_edges(time, value, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise WaveformError(f"no whole cycle between {start:.4g} and {stop:.4g} s")
    return float(edges[0]), float(edges[-1])


def step_charge(time, current, clock, step, settle, before):
    """Charge that a step draws, less the steady current, both over whole cycles of clock.

    The steady current is averaged over the cycles in the `before` seconds ahead of the step, and
    the charge is taken from the last crossing ahead of the step to the first one `settle` after it,
    so the ripple at the clock's harmonics cancels.
    """
    first, last = whole_cycles(time, clock, step - before, step)
    steady = average(time, current, first, last)
    after = rising_edges(time, clock, 0.0)
    after = after[after >= step + settle]
    if after.size == 0:
        raise WaveformError(f"no crossing {settle:.4g} s after the step at {step:.4g} s")
    end = float(after[0])
    return (average(time, current, last, end) - steady) * (end - last)


def trap_corrected(frequency, step):
    """Frequency of an LC tank integrated by the trapezoidal rule at a fixed `step`, corrected for
    the rule's phase lag. Trap turns each step of a lossless tank by 2*atan(w*step/2) instead of
    w*step, so the simulated tank runs slow by about (w*step)^2/12."""
    if not 0 < frequency * step < 0.25:
        raise WaveformError(f"{frequency * step:.3g} cycles a step is too coarse to correct")
    return float(np.tan(np.pi * frequency * step) / (np.pi * step))
