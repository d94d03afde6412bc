"""Output buffer bench: duty cycle of clk_out at 2.4 GHz into the ADC load, and the divider chain's
count behind it."""

import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import tank, waveform  # noqa: E402
from benches.divider import clean_edges, exact_periods  # noqa: E402
from benches.spice import BenchError, Corner  # noqa: E402

FREQUENCY = 2.4e9
STEPS_PER_CYCLE = 200
SETTLE = 50e-9
WINDOW_CYCLES = 96

# every cycle from SETTLE on is judged, ten periods of the divided clock
JUDGED_CYCLES = 240

# clock, input, ratio
STAGES = [("clk_out", "tank", 1), ("clk_div", "tank", 1), ("div2_out", "clk_div", 2),
          ("div6_out", "div2_out", 3), ("div_out", "div6_out", 4)]


def falling_edges(time, value, threshold):
    return waveform.rising_edges(time, -np.asarray(value, dtype=float), -threshold)


def high_times(rising, falling):
    """Time from each rising crossing to the one falling crossing before the next rising one."""
    high = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise waveform.WaveformError(f"{inside.size} falling crossings in the period from {begin:.4g} s")
        high.append(inside[0] - begin)
    return np.array(high)


def duty_cycle(time, value, threshold, frequency, cycles):
    """Mean high time over period of the last `cycles` whole periods, from threshold crossings.

    Every period must lie within 5 % of 1/frequency, so a missing, flat or glitching clock fails.
    """
    rising = waveform.rising_edges(time, value, threshold)
    if rising.size < cycles + 1:
        raise waveform.WaveformError(f"{rising.size} rising crossings, need {cycles + 1}")
    rising = rising[-(cycles + 1):]
    periods = np.diff(rising)
    if np.any(np.abs(periods * frequency - 1) > 0.05):
        worst = periods[np.argmax(np.abs(periods * frequency - 1))]
        raise waveform.WaveformError(f"a period of {worst * 1e12:.1f} ps at {1e-9 * frequency:.3f} GHz")
    high = high_times(rising, falling_edges(time, value, threshold))
    return float(np.sum(high) / np.sum(periods))


def cycle_duties(time, value, threshold, start):
    """High time over period of every period of value, rising crossing to rising crossing, that
    starts at or after `start`."""
    rising = waveform.rising_edges(time, value, threshold)
    rising = rising[rising >= start]
    if rising.size < 2:
        raise waveform.WaveformError(f"{rising.size} rising crossings after {start:.4g} s, need 2")
    return high_times(rising, falling_edges(time, value, threshold)) / np.diff(rising)


def worst_duty(duties):
    """The duty cycle furthest from one half."""
    duties = np.asarray(duties, dtype=float)
    if duties.size == 0:
        raise waveform.WaveformError("no period to judge")
    return float(duties[np.argmax(np.abs(duties - 0.5))])


def miscounts(inputs, outputs, ratio, start, stop):
    """Output periods inside [start, stop] that do not hold exactly `ratio` input edges.

    The stretches before the first and after the last output edge may hold up to `ratio` input
    edges, and every further `ratio` of them counts as a missing period, so an output that stops
    or never starts fails.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    inputs = inputs[(inputs >= start) & (inputs < stop)]
    outputs = outputs[(outputs >= start) & (outputs < stop)]
    if outputs.size == 0:
        return int(np.ceil(max(inputs.size - ratio, 0) / ratio))
    errors = int(np.count_nonzero(~exact_periods(inputs, outputs, ratio))) if outputs.size > 1 else 0
    for gap in (np.count_nonzero(inputs < outputs[0]), np.count_nonzero(inputs >= outputs[-1])):
        errors += int(np.ceil(max(gap - ratio, 0) / ratio))
    return errors


def chain_counts(columns, vdd, frequency, start, stop):
    """Miscounted periods of each clock in STAGES, judged from `start` to `stop`; the tank's own
    cycles start at whole multiples of 1/frequency."""
    cycles = np.arange(np.ceil(start * frequency), np.floor(stop * frequency) + 1) / frequency
    least = 2 * np.prod([ratio for _, _, ratio in STAGES])
    if cycles.size < least:
        raise waveform.WaveformError(f"{cycles.size} tank cycles between {start:.4g} and {stop:.4g} s, need {least}")
    edges = {"tank": cycles}
    for node, _, _ in STAGES:
        edges[node] = clean_edges(columns["time"], columns[node], 0.3 * vdd, 0.7 * vdd)
    return {node: miscounts(edges[source], edges[node], ratio, start, stop) for node, source, ratio in STAGES}


def processor_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = Corner()
    drive, amplitude, common = tank.drive(corner)
    period = 1 / FREQUENCY
    stop = SETTLE + JUDGED_CYCLES * period
    values = {"amplitude": amplitude, "common": common, "frequency": FREQUENCY,
              "step": f"{period / STEPS_PER_CYCLE:.4e}", "stop": f"{stop:.4e}"}
    corner.run("outbuf.sp", "outbuf", values, timeout=1200)
    names = ["clk_out", "supply"] + [node for node, _, _ in STAGES[1:]]
    columns = waveform.read_wrdata(corner.folder / "outbuf.txt", names)
    time = columns["time"]

    half = corner.vdd / 2
    print(f"# tank drive of {drive}")
    print(f"amplitude_v = {amplitude:.2f}")
    print(f"common_v = {common:.3f}")
    duties = cycle_duties(time, columns["clk_out"], half, SETTLE)
    print(f"duty_cycles = {duties.size}")
    print(f"duty_low_pct = {100 * np.min(duties):.3f}")
    print(f"duty_high_pct = {100 * np.max(duties):.3f}")
    print(f"duty_worst_pct = {100 * worst_duty(duties):.3f}")
    counts = chain_counts(columns, corner.vdd, FREQUENCY, SETTLE, stop)
    for node, errors in counts.items():
        print(f"miscounts_{node} = {errors}")
    print(f"count_errors = {sum(counts.values())}")

    duty = duty_cycle(time, columns["clk_out"], half, FREQUENCY, WINDOW_CYCLES)
    before = time < SETTLE
    early = duty_cycle(time[before], columns["clk_out"][before], half, FREQUENCY, WINDOW_CYCLES // 2)
    power = -corner.vdd * waveform.average(time, columns["supply"], SETTLE, stop)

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
