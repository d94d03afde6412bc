"""Divider chain timing for the loop model, and the largest voltage across any divider device."""

import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.spice import BenchError, Corner  # noqa: E402

DIVIDE = 24
RATIOS = (2, 3, 4)
F_START = 2.4e9
F_END = 6.4e9
HELD_CYCLES = 120
RAMP_CYCLES = 480
EDGE = 50e-12
STEPS_PER_CYCLE = 50
SKIPPED_PERIODS = 2

# stress is taken up to 1.2 times the highest band (2.66 GHz at tt), the toggle margin of the /2
STRESS_TOP_HZ = 1.2 * 2.66e9

STAGES = [("xdiv2", "brusk_div2", "clk_div", "div2_out"), ("xdiv3", "brusk_div3", "div2_out", "div6_out"),
          ("xdiv4", "brusk_div4", "div6_out", "div_out")]
PAIRS = [(0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3)]
TERMINALS = "dgsb"


def clock_points(vdd):
    """PWL points of a clock held at F_START and then swept geometrically up to F_END."""
    points = [(0.0, 0.0)]
    start = 100e-12
    frequencies = [F_START] * HELD_CYCLES
    frequencies += list(F_START * (F_END / F_START) ** (np.arange(1, RAMP_CYCLES + 1) / RAMP_CYCLES))
    for frequency in frequencies:
        period = 1 / frequency
        points += [(start, 0.0), (start + EDGE, vdd), (start + period / 2, vdd),
                   (start + period / 2 + EDGE, 0.0)]
        start += period
    return points, start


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


def top_frequency(clock, stages, skipped):
    """Clock frequency where the first stage miscounts, and whether any stage did.

    `stages` holds (input edges, output edges, ratio) for each stage. Where every stage divided
    exactly to the end of the sweep, the frequency at the end is returned as a lower bound.
    """
    clock = np.asarray(clock)
    failures = [first_miscount(inputs, outputs, ratio, skipped) for inputs, outputs, ratio in stages]
    failures = [time for time in failures if time is not None]
    stop = min(failures) if failures else clock[-1]
    near = clock[clock <= stop][-3:]
    if near.size < 3:
        raise waveform.WaveformError("too few clock edges to give the frequency")
    return 2 / (near[-1] - near[0]), bool(failures)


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
    """Each device's terminals as top-level node names."""
    named = []
    for instance, cell, clock, output in STAGES:
        ports, transistors = devices[cell]
        outside = dict(zip(ports, [clock, output, "vdd", "0"]))
        for name, terminals in transistors:
            nodes = [outside.get(node, f"{instance}.{node}") for node in terminals]
            named.append((f"{instance}.{name}", nodes))
    return named


def largest_stress(columns, named, stop):
    """Largest |v(a) - v(b)| over every terminal pair of every device, up to time `stop`."""
    keep = columns["time"] <= stop
    worst = (0.0, "", "")
    for name, nodes in named:
        for first, second in PAIRS:
            if nodes[first] == nodes[second]:
                continue
            value = np.max(np.abs(columns[nodes[first]][keep] - columns[nodes[second]][keep]))
            if value > worst[0]:
                worst = (float(value), name, TERMINALS[first] + TERMINALS[second])
    return worst


def divider_timing(corner):
    """Chain delay (s), top input frequency (Hz) and largest device voltage (V) at the corner."""
    cells = [cell for _, cell, _, _ in STAGES]
    named = stage_nodes(parse_devices(pathlib.Path(corner.netlist).read_text(), cells))
    nodes = sorted({node for _, terminals in named for node in terminals} - {"0"})
    points, stop = clock_points(corner.vdd)
    clock = "\n".join(f"+ {time:.5e} {value:.4f}" for time, value in points)
    step = 1 / (STEPS_PER_CYCLE * F_START)
    values = {"clock": clock, "nodes": " ".join(f"v({node})" for node in nodes),
              "step": f"{step:.4e}", "stop": f"{stop:.5e}"}
    corner.run("divider.sp", "divider", values, timeout=1200)
    columns = waveform.read_wrdata(corner.folder / "divider.txt", nodes)
    return analyse(columns, named, corner.vdd)


def analyse(columns, named, vdd):
    columns = dict(columns, **{"0": np.zeros(columns["time"].size)})
    low, high = 0.3 * vdd, 0.7 * vdd
    chain = [clean_edges(columns["time"], columns[node], low, high)
             for node in ("clk_div", "div2_out", "div6_out", "div_out")]
    if chain[0].size < HELD_CYCLES:
        raise waveform.WaveformError(f"{chain[0].size} clock edges, expected {HELD_CYCLES} or more")
    held = chain[0][HELD_CYCLES - 1]
    stages = [(chain[index], chain[index + 1], ratio) for index, ratio in enumerate(RATIOS)]
    failed_at = [first_miscount(inputs, outputs, ratio, SKIPPED_PERIODS) for inputs, outputs, ratio in stages]
    if any(time is not None and time < held for time in failed_at):
        raise waveform.WaveformError(f"the chain does not divide by {DIVIDE} at {F_START / 1e9:.1f} GHz")
    settled = chain[-1][SKIPPED_PERIODS:]
    settled = settled[settled < held]
    if settled.size < 2:
        raise waveform.WaveformError(f"{settled.size} settled output edges at {F_START / 1e9:.1f} GHz")
    delays = chain_delay(chain[:-1], settled)
    top, failed = top_frequency(chain[0], stages, SKIPPED_PERIODS)

    faster = chain[0][1:][1 / np.diff(chain[0]) > STRESS_TOP_HZ]
    stress_stop = faster[0] if faster.size else columns["time"][-1]
    stress, device, pair = largest_stress(columns, named, stress_stop)
    return {"delay_s": float(np.mean(delays)), "delay_spread_s": float(np.ptp(delays)), "top_hz": top,
            "top_found": failed, "stress_v": stress, "stress_device": device, "stress_pair": pair}


def main():
    corner = Corner()
    timing = divider_timing(corner)
    print(f"divider_delay_ps = {timing['delay_s'] * 1e12:.2f}")
    print(f"divider_delay_spread_ps = {timing['delay_spread_s'] * 1e12:.2f}")
    print(f"divider_top_ghz = {timing['top_hz'] / 1e9:.4f}")
    print(f"divider_top_found = {int(timing['top_found'])}")
    print(f"divider_stress_v = {timing['stress_v']:.4f}")
    print(f"# largest stress on {timing['stress_device']} ({timing['stress_pair']})")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
