"""Divider chain timing for the loop model, and the largest voltage across each divider stage's devices."""

import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import tank, waveform  # noqa: E402
from benches.spice import BenchError, Corner  # noqa: E402
from benches.stress import largest_stress  # noqa: E402

DIVIDE = 24
RATIOS = (2, 3, 4)
F_START = 2.4e9
F_END = 6.4e9
HELD_CYCLES = 120
RAMP_CYCLES = 480
STEPS_PER_CYCLE = 50
SKIPPED_PERIODS = 2
# the buffer's first clock edges come while it starts, and the chain is judged from this edge on.
# at ss_cold one of the first 13 edges was a runt, 2.5 ns late.
BUFFER_SETTLE_EDGES = 24

# stress is taken up to 1.2 times the highest band (2.66 GHz at tt), the toggle margin of the /2,
# and from the clock edge at which the divider is judged. before it the nodes still leave the
# deck's operating point, which at sf_cold put 2.6 v across the divide-by-2's stack, a state the
# product never passes through because its divide-by-2 starts from a clamped rail.
STRESS_TOP_HZ = 1.2 * 2.66e9

STAGES = [("xdiv2", "brusk_div2", "clk_div", "div2_out"), ("xdiv3", "brusk_div3", "div2_out", "div6_out"),
          ("xdiv4", "brusk_div4", "div6_out", "div_out")]


def phase_points():
    """PWL points of the tank's phase in cycles, held at F_START and then swept geometrically up to
    F_END, one straight segment a cycle."""
    frequencies = [F_START] * HELD_CYCLES
    frequencies += list(F_START * (F_END / F_START) ** (np.arange(1, RAMP_CYCLES + 1) / RAMP_CYCLES))
    starts = np.concatenate(([0.0], np.cumsum(1 / np.array(frequencies))))
    return [(time, float(cycle)) for cycle, time in enumerate(starts)], float(starts[-1])


def clean_edges(time, value, low, high, rising=True):
    """Crossings of the middle of [low, high] that go all the way from one level to the other.

    A runt that turns back before the far level is not an edge, so a failing divider shows up as
    a missing edge rather than as a short period.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not rising:
        value, low, high = -value, -high, -low
    middle = 0.5 * (low + high)
    edges = []
    armed = False
    crossing = None
    for index in range(1, value.size):
        if value[index] <= low:
            armed = True
            crossing = None
        elif armed and crossing is None and value[index - 1] < middle <= value[index]:
            fraction = (middle - value[index - 1]) / (value[index] - value[index - 1])
            crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
        if armed and crossing is not None and value[index] >= high:
            edges.append(crossing)
            armed = False
            crossing = None
    return np.array(edges)


def chain_delay(edges, output):
    """Delays from a clock edge to each output edge, walking back through the stages.

    `edges` holds the rising edges of the clock and of every stage output but the last, in chain
    order. Each stage is taken to be triggered by the latest rising edge at its input before its own
    edge, which holds while every stage is faster than one period of its input.
    """
    delays = []
    for edge in output:
        time = edge
        for stage in reversed(edges):
            before = stage[stage < time]
            if before.size == 0:
                break
            time = before[-1]
        else:
            delays.append(edge - time)
    if not delays:
        raise waveform.WaveformError("no output edge has a clock edge before it")
    return np.array(delays)


def exact_periods(inputs, outputs, ratio):
    """For each output period, whether it holds exactly `ratio` input edges."""
    inputs = np.asarray(inputs)
    counts = [np.count_nonzero((inputs >= start) & (inputs < stop)) for start, stop in zip(outputs[:-1], outputs[1:])]
    return np.array(counts) == ratio


def first_miscount(inputs, outputs, ratio, skipped):
    """Start of the first output period of a stage that does not hold `ratio` input edges.

    A stage is counted against its own input, so the count stays exact while its delay is shorter
    than one input period. An output that stops while its input runs on fails at its last edge.
    None where the stage divided exactly to the end.
    """
    inputs = np.asarray(inputs)
    outputs = np.asarray(outputs)[skipped:]
    if outputs.size < 2:
        raise waveform.WaveformError(f"{outputs.size} output edges after the first {skipped}")
    exact = exact_periods(inputs, outputs, ratio)
    if not exact[0]:
        raise waveform.WaveformError("the first output period measured does not divide exactly")
    failing = np.nonzero(~exact)[0]
    if failing.size:
        return float(outputs[failing[0]])
    if np.count_nonzero(inputs > outputs[-1]) >= ratio:
        return float(outputs[-1])
    return None


def frequency_at(cycles, time):
    """Frequency of the cycle, among those starting at `cycles`, that holds `time`."""
    cycles = np.asarray(cycles, dtype=float)
    if cycles.size < 2:
        raise waveform.WaveformError("too few cycles to give the frequency")
    index = int(np.clip(np.searchsorted(cycles, time) - 1, 0, cycles.size - 2))
    return 1 / (cycles[index + 1] - cycles[index])


def buffer_stop(cycles, clock, start=0.0, tolerance=0.25):
    """Time of the first clock period from `start` on that is not one tank cycle long within
    `tolerance`, or None.

    The buffer in front of the chain has a top frequency of its own. Past it, clk_div loses edges
    and the chain's count is no longer a test of the chain.
    """
    clock = np.asarray(clock, dtype=float)
    for first, second in zip(clock[:-1], clock[1:]):
        if first >= start and abs((second - first) * frequency_at(cycles, first) - 1) > tolerance:
            return float(first)
    return None


def top_frequency(clock, stages, skipped, cycles=None, start=0.0):
    """Tank frequency where the first stage miscounts, and whether any stage did.

    `stages` holds (input edges, output edges, ratio) for each stage, and `cycles` the start of each
    tank cycle (by default the clock edges). Where every stage divided exactly to the end of the
    sweep, or until the clock stopped following the tank after `start`, the frequency there is
    returned as a lower bound.
    """
    clock = np.asarray(clock, dtype=float)
    cycles = clock if cycles is None else np.asarray(cycles, dtype=float)
    failures = [first_miscount(inputs, outputs, ratio, skipped) for inputs, outputs, ratio in stages]
    failures = [time for time in failures if time is not None]
    limit = buffer_stop(cycles, clock, start)
    end = limit if limit is not None else clock[-1]
    if failures and min(failures) <= end:
        return frequency_at(cycles, min(failures)), True
    return frequency_at(cycles, end), False


def parse_devices(text, cells):
    """Transistors of each listed subcircuit: {cell: (ports, [(name, [d, g, s, b]), ...])}."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found = {}
    current = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and words[1] in cells:
            current = words[1]
            found[current] = ([word.lower() for word in words[2:]], [])
        elif key == ".ends":
            current = None
        elif current and key.startswith("x") and len(words) > 5 and re.search(r"[np]fet", words[5]):
            found[current][1].append((words[0].lower(), [word.lower() for word in words[1:5]]))
    missing = [cell for cell in cells if cell not in found or not found[cell][1]]
    if missing:
        raise BenchError(f"no transistors found for {', '.join(missing)}")
    return found


def stage_nodes(devices):
    """Each stage's devices with their terminals as top-level node names, in STAGES order."""
    stages = []
    for instance, cell, clock, output in STAGES:
        ports, transistors = devices[cell]
        outside = dict(zip(ports, [clock, output, "vdd", "0"]))
        named = []
        for name, terminals in transistors:
            nodes = [outside.get(node, f"{instance}.{node}") for node in terminals]
            named.append((f"{instance}.{name}", nodes))
        stages.append(named)
    return stages


def divider_timing(corner):
    """Chain delay (s), top input frequency (Hz) and each stage's largest device voltage (V) at the
    corner."""
    _, amplitude, common = tank.drive(corner)
    cells = [cell for _, cell, _, _ in STAGES]
    stages = stage_nodes(parse_devices(pathlib.Path(corner.netlist).read_text(), cells))
    nodes = sorted({node for named in stages for _, terminals in named for node in terminals} - {"0", "vdd"})
    points, stop = phase_points()
    phase = "\n".join(f"+ {time:.6e} {cycle:.1f}" for time, cycle in points)
    step = 1 / (STEPS_PER_CYCLE * F_START)
    values = {"phase": phase, "amplitude": amplitude, "common": common, "nodes": " ".join(f"v({node})" for node in nodes),
              "step": f"{step:.4e}", "stop": f"{stop:.6e}"}
    corner.run("divider.sp", "divider", values, timeout=1200)
    columns = waveform.read_wrdata(corner.folder / "divider.txt", nodes)
    return analyse(columns, stages, corner.vdd, [time for time, _ in points])


def analyse(columns, stages, vdd, cycles):
    columns = dict(columns, **{"0": 0.0, "vdd": vdd})
    low, high = 0.3 * vdd, 0.7 * vdd
    chain = [clean_edges(columns["time"], columns[node], low, high)
             for node in ("clk_div", "div2_out", "div6_out", "div_out")]
    if chain[0].size < HELD_CYCLES:
        raise waveform.WaveformError(f"{chain[0].size} clock edges, expected {HELD_CYCLES} or more")
    held = chain[0][HELD_CYCLES - 1]
    settled_clock = chain[0][BUFFER_SETTLE_EDGES]
    chain = [edges[edges >= settled_clock] for edges in chain]
    counted = [(chain[index], chain[index + 1], ratio) for index, ratio in enumerate(RATIOS)]
    failed_at = [first_miscount(inputs, outputs, ratio, SKIPPED_PERIODS) for inputs, outputs, ratio in counted]
    if any(time is not None and time < held for time in failed_at):
        raise waveform.WaveformError(f"the chain does not divide by {DIVIDE} at {F_START / 1e9:.1f} GHz")
    settled = chain[-1][SKIPPED_PERIODS:]
    settled = settled[settled < held]
    if settled.size < 2:
        raise waveform.WaveformError(f"{settled.size} settled output edges at {F_START / 1e9:.1f} GHz")
    delays = chain_delay(chain[:-1], settled)
    top, failed = top_frequency(chain[0], counted, SKIPPED_PERIODS, cycles, start=settled_clock)

    cycles = np.asarray(cycles, dtype=float)
    faster = cycles[1:][1 / np.diff(cycles) > STRESS_TOP_HZ]
    stress_stop = faster[0] if faster.size else columns["time"][-1]
    stress_start = settled_clock
    stress = [largest_stress(columns, named, stress_stop, stress_start) for named in stages]
    return {"delay_s": float(np.mean(delays)), "delay_spread_s": float(np.ptp(delays)), "top_hz": top,
            "top_found": failed, "stress": stress}


def main():
    corner = Corner()
    timing = divider_timing(corner)
    print(f"divider_delay_ps = {timing['delay_s'] * 1e12:.2f}")
    print(f"divider_delay_spread_ps = {timing['delay_spread_s'] * 1e12:.2f}")
    print(f"divider_top_ghz = {timing['top_hz'] / 1e9:.4f}")
    print(f"divider_top_found = {int(timing['top_found'])}")
    for (_, cell, _, _), (volts, device, pair) in zip(STAGES, timing["stress"]):
        print(f"stress_{cell.removeprefix('brusk_')}_v = {volts:.4f}")
        print(f"# largest stress in {cell} on {device} ({pair})")
    print(f"divider_stress_v = {max(volts for volts, _, _ in timing['stress']):.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
