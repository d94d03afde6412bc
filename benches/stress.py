"""Largest voltage between any two terminals of a block's transistors over a simulated run."""

import numpy as np

from benches.spice import BenchError

TERMINALS = "dgsb"
PAIRS = [(0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3)]


def largest_stress(columns, devices, stop=None, start=None):
    """Largest |v(a) - v(b)| over every terminal pair of every device, as (volts, device, pair).

    `columns` maps each net to its waveform or to a constant (a supply), with "time" beside the
    waveforms when `start` or `stop` is given. `devices` holds (name, [drain, gate, source, bulk]) in nets of
    `columns`. The pair is named by its terminals, "ds" for drain to source.
    """
    devices = list(devices)
    if not devices:
        raise BenchError("no device to judge")
    keep = slice(None)
    if stop is not None or start is not None:
        time = np.asarray(columns["time"])
        keep = (time <= (time[-1] if stop is None else stop)) & (time >= (time[0] if start is None else start))
        if not np.any(keep):
            raise BenchError(f"no sample between {start} and {stop} s")
    worst = (-1.0, "", "")
    for name, nets in devices:
        if len(nets) != 4:
            raise BenchError(f"{name} has {len(nets)} terminals, expected 4")
        try:
            waves = [np.asarray(columns[net], dtype=float) for net in nets]
        except KeyError as error:
            raise BenchError(f"no voltage for net {error} of {name}") from error
        waves = [wave[keep] if wave.ndim else wave for wave in waves]
        for first, second in PAIRS:
            if nets[first] == nets[second]:
                continue
            difference = np.abs(waves[first] - waves[second])
            if difference.size == 0 or not np.all(np.isfinite(difference)):
                raise BenchError(f"{name}: no finite voltage between {nets[first]} and {nets[second]}")
            value = float(np.max(difference))
            if value > worst[0]:
                worst = (value, name, TERMINALS[first] + TERMINALS[second])
    if not worst[1]:
        raise BenchError("every device has its terminals on one net")
    return worst
