"""Output buffer bench: duty cycle of clk_out at 2.4 GHz into the ADC load."""

import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.spice import BenchError, Corner  # noqa: E402

FREQUENCY = 2.4e9
STEPS_PER_CYCLE = 200
SETTLE = 50e-9
WINDOW_CYCLES = 96

# 80 % of the amplitude that the startup bench measures at each corner
AMPLITUDE = {"tt": 1.2, "ss_hot": 1.0, "ff_cold": 1.4, "sf_cold": 1.1, "fs_hot": 1.2}

# corner crossings, run by hand outside ci
AMPLITUDE.update({"ss_cold": 1.0, "ff_hot_low": 1.2, "ss_hot_fast_passives": 1.2, "ff_cold_slow_passives": 1.2})


def falling_edges(time, value, threshold):
    return waveform.rising_edges(time, -np.asarray(value, dtype=float), -threshold)


def duty_cycle(time, value, threshold, frequency, cycles):
    """Mean high time over period of the last `cycles` whole periods, from threshold crossings.

    Every period must lie within 5 % of 1/frequency, so a missing, flat or glitching clock fails.
    """
    rising = waveform.rising_edges(time, value, threshold)
    falling = falling_edges(time, value, threshold)
    if rising.size < cycles + 1:
        raise waveform.WaveformError(f"{rising.size} rising crossings, need {cycles + 1}")
    rising = rising[-(cycles + 1):]
    periods = np.diff(rising)
    if np.any(np.abs(periods * frequency - 1) > 0.05):
        worst = periods[np.argmax(np.abs(periods * frequency - 1))]
        raise waveform.WaveformError(f"a period of {worst * 1e12:.1f} ps at {1e-9 * frequency:.3f} GHz")
    high = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise waveform.WaveformError(f"{inside.size} falling crossings in the period from {start:.4g} s")
        high.append(inside[0] - start)
    return float(np.sum(high) / np.sum(periods))


def processor_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = Corner()
    if corner.name not in AMPLITUDE:
        raise BenchError(f"no tank amplitude for corner {corner.name}")
    period = 1 / FREQUENCY
    stop = SETTLE + WINDOW_CYCLES * period
    values = {"amplitude": AMPLITUDE[corner.name], "frequency": FREQUENCY,
              "step": f"{period / STEPS_PER_CYCLE:.4e}", "stop": f"{stop:.4e}"}
    corner.run("outbuf.sp", "outbuf", values, timeout=1200)
    columns = waveform.read_wrdata(corner.folder / "outbuf.txt", ["clk_out", "supply"])
    time = columns["time"]

    half = corner.vdd / 2
    duty = duty_cycle(time, columns["clk_out"], half, FREQUENCY, WINDOW_CYCLES)
    before = time < SETTLE
    early = duty_cycle(time[before], columns["clk_out"][before], half, FREQUENCY, WINDOW_CYCLES // 2)
    power = -corner.vdd * waveform.average(time, columns["supply"], SETTLE, stop)

    print(f"amplitude_v = {AMPLITUDE[corner.name]:.2f}")
    print(f"duty_pct = {100 * duty:.3f}")
    print(f"duty_settle_pct = {100 * (duty - early):.3f}")
    print(f"buffer_power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {processor_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, OSError) as error:
        print(f"outbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
