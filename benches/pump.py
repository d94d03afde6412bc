"""Pump bench: reference spur with the oscillator's own gain, pump currents and static phase offset."""

import json
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.figures import FigureError, read_figures  # noqa: E402
from benches.plan import F_TARGET, binary_search  # noqa: E402
from benches.spice import BenchError, Corner, search_voltage, subckt_lines  # noqa: E402
from benches.stress import largest_stress  # noqa: E402

F_REF = 100e6
PERIOD = 1 / F_REF
SWEEP_MV = list(range(300, 1501, 100))

# oscillator segments: start-up, then one band or pump-node level each
T_START = 45e-9
T_BAND = 14e-9
T_LEVEL = 20e-9
T_WINDOW = 8e-9
T_EDGE = 100e-12
BANK_PROBES = (8, 24)
KVCO_STEP = 0.02
GAIN_GUESS = 180e6
SEARCH_TRIES = 3

# detector and pump at a fixed skew
T_ENABLE = 6e-9
OFFSET_CYCLES = 2
SPUR_CYCLES = 3
SPUR_SETTLE = 3
LEAD = 3e-9
BRACKET = 5e-12
OFFSET_TRIES = 5
T_MAX = 10e-12

# divider chain from a tank-like clock
T_PLACE = 17e-9
T_SLACK = 0.5e-9
REF_DELAY = 100e-12
TANK_FILE = "tank.json"
BUFFER_NODES = ("sbias", "filt", "boost_g")
BUFFER_START = {"sbias": 0.42, "filt": 0.25, "boost_g": 0.5}
BUFFER_FILE = "buffer.json"
T_BUFFER = 100e-9
TANK_BAND = 16

# a tone on the board supply through the package, measured once the oscillator has started
RIPPLE = 1e-3
T_RIPPLE = 60e-9
RIPPLE_CYCLES = 4
RIPPLE_FLOOR = 0.1
T_RIPPLE_SLACK = 1e-9


def bank_law(codes, frequencies):
    """Frequency against band code from two measured codes, taking 1/f^2 as linear in the code."""
    (first, second), (f_first, f_second) = codes, frequencies
    slope = (f_second ** -2 - f_first ** -2) / (second - first)
    if slope <= 0:
        raise BenchError(f"frequency does not fall from band {first} to band {second}")
    return lambda code: float((f_first ** -2 + slope * (code - first)) ** -0.5)


def pwl(points):
    return " ".join(f"{time:.4e} {level:.4f}" for time, level in points)


def stepped(levels, starts):
    """PWL points holding each level from its start time, with T_EDGE transitions."""
    points = [(0.0, levels[0])]
    for before, after, start in zip(levels, levels[1:], starts[1:]):
        points += [(start, before), (start + T_EDGE, after)]
    return pwl(points)


def oscillator_run(corner, name, segments):
    """Run the oscillator through the filter for (band, pump-node level, length) segments.

    Returns the waveform and, for each segment, its frequency over the last T_WINDOW and the mean
    vtune over the same whole cycles.
    """
    lengths = [length for _, _, length in segments]
    starts = np.concatenate(([0.0], np.cumsum(lengths)[:-1]))
    ends = np.cumsum(lengths)
    values = {"name": name, "t_stop": f"{ends[-1]:.4e}", "vcp_start": f"{segments[0][1]:.4f}",
              "vcp": stepped([level for _, level, _ in segments], starts)}
    for bit in range(5):
        levels = [corner.vdd * ((code >> bit) & 1) for code, _, _ in segments]
        values[f"b{bit}"] = stepped(levels, starts)
    corner.run("pump_vco.sp", name, values, timeout=900)
    columns = waveform.read_wrdata(corner.folder / f"{name}.txt", ["tank", "vtune", "current", "sum"])
    time, tank = columns["time"], columns["tank"]
    frequencies, levels = [], []
    for end in ends:
        frequencies.append(waveform.window_frequency(time, tank, end - T_WINDOW, end))
        levels.append(waveform.average(time, columns["vtune"], *waveform.whole_cycles(time, tank, end - T_WINDOW, end)))
    return columns, starts, frequencies, levels


def search_and_gain(corner, search):
    """The sequencer's band search at the search voltage, then the gain and load at the lock point.

    Two bank codes give a law for the bank. The search run on that law gives a guess, whose
    neighbours are then measured on the running oscillator, and the search is run again on the
    measured frequencies. Two pump-node levels about the expected lock point follow at the kept band.
    """
    _, _, probes, _ = oscillator_run(corner, "bank", [(code, search, T_START if k == 0 else T_BAND)
                                                      for k, code in enumerate(BANK_PROBES)])
    law = bank_law(BANK_PROBES, probes)
    guess = binary_search(law)
    measured = {}
    for attempt in range(SEARCH_TRIES):
        neighbours = [code for code in (guess - 1, guess + 1, guess) if 0 <= code <= 31]
        centre = search + (F_TARGET - law(guess)) / GAIN_GUESS
        pair = (centre - KVCO_STEP / 2, centre + KVCO_STEP / 2)
        segments = [(code, search, T_START if k == 0 else T_BAND) for k, code in enumerate(neighbours)]
        segments += [(guess, level, T_LEVEL) for level in pair]
        columns, starts, frequencies, levels = oscillator_run(corner, f"band{attempt}", segments)
        measured.update(zip(neighbours, frequencies))
        code = binary_search(lambda k: measured.get(k, law(k)))
        if code == guess:
            break
        guess = code
    else:
        raise BenchError(f"band search did not settle after {SEARCH_TRIES} runs")
    gain, lock = lock_from_pair(levels[-2:], frequencies[-2:])
    time = columns["time"]
    charge = waveform.step_charge(time, columns["current"], columns["tank"], starts[-1], T_LEVEL - T_WINDOW,
                                  T_WINDOW)
    load = charge / (levels[-1] - levels[-2])
    amplitude, common = write_tank(corner.folder / TANK_FILE, columns, starts[-1] + T_LEVEL)
    return {"band": code, "f_search": measured[code], "gain": gain, "vtune": lock, "load": load,
            "amplitude": amplitude, "common": common}


def lock_from_pair(levels, frequencies):
    """Gain between two points and the vtune of the target frequency on that line."""
    (low, high), (f_low, f_high) = levels, frequencies
    if high - low < 1e-3:
        raise BenchError(f"vtune moved only {1e3 * (high - low):.2f} mV between the two levels")
    gain = (f_high - f_low) / (high - low)
    if gain <= 0:
        raise BenchError(f"frequency does not rise with vtune at {low:.3f} V")
    lock = 0.5 * (low + high) + (F_TARGET - 0.5 * (f_low + f_high)) / gain
    if abs(lock - 0.5 * (low + high)) > 2 * (high - low) + 0.03:
        raise BenchError(f"lock point {lock:.3f} V lies too far from the levels measured")
    return gain, lock


def pump_currents(corner):
    """Up and down currents at each level of SWEEP_MV, from one ngspice process."""
    log = corner.run("pump_icp.sp", "icp", {"levels": " ".join(str(level) for level in SWEEP_MV)}, timeout=300)
    names = [f"{side}_{level}" for level in SWEEP_MV for side in ("up", "dn")]
    try:
        figures = read_figures(log, names)
    except FigureError as error:
        raise BenchError(f"pump sweep: {error}") from error
    levels = np.array(SWEEP_MV) / 1e3
    return levels, np.array([figures[f"up_{level}"] for level in SWEEP_MV]), \
        np.array([figures[f"dn_{level}"] for level in SWEEP_MV])


def worst_mismatch(levels, up, down):
    """The up-down mismatch of largest magnitude, in % of the mean, and the level where it falls."""
    levels, up, down = (np.asarray(values, dtype=float) for values in (levels, up, down))
    if levels.size == 0 or not levels.size == up.size == down.size:
        raise BenchError("pump currents and levels do not pair up")
    if np.any(up <= 0) or np.any(down <= 0):
        raise BenchError("a pump current is not positive")
    mismatch = 200 * (up - down) / (up + down)
    worst = int(np.argmax(np.abs(mismatch)))
    return float(mismatch[worst]), float(levels[worst])


def cycle_charges(time, current, reference_edges, period=PERIOD, lead=LEAD):
    """Charge that the pump delivers in each whole reference period that the waveform holds, each
    window starting `lead` ahead of a reference edge."""
    starts = np.asarray(reference_edges, dtype=float) - lead
    starts = starts[(starts >= time[0]) & (starts + period <= time[-1])]
    if starts.size == 0:
        raise waveform.WaveformError("no whole reference period in the waveform")
    return np.array([waveform.average(time, current, start, start + period) * period for start in starts])


def zero_crossing(skews, charges):
    """Skew at which the charge a cycle is zero, by linear interpolation between the two neighbouring
    skews whose charges have opposite signs."""
    order = np.argsort(skews)
    skews, charges = np.asarray(skews, dtype=float)[order], np.asarray(charges, dtype=float)[order]
    for k in range(skews.size - 1):
        low, high = charges[k], charges[k + 1]
        if low == 0:
            return float(skews[k])
        if low * high < 0:
            return float(skews[k] - low * (skews[k + 1] - skews[k]) / (high - low))
    if charges.size and charges[-1] == 0:
        return float(skews[-1])
    raise BenchError("charge a cycle does not change sign over the skews run")


def tone_amplitude(time, value, frequency, start, cycles):
    """Amplitude of the component at `frequency` over whole cycles from `start`, less a straight trend
    through the cycle means."""
    period = 1 / frequency
    stop = start + cycles * period
    if cycles < 2 or not time[0] <= start < stop <= time[-1]:
        raise waveform.WaveformError("too few whole cycles inside the waveform for the tone")
    grid = start + np.arange(cycles * 2000) * period / 2000
    samples = np.interp(grid, time, value)
    means = samples.reshape(cycles, 2000).mean(axis=1)
    middles = start + (np.arange(cycles) + 0.5) * period
    slope, offset = np.polyfit(middles, means, 1)
    samples = samples - (slope * grid + offset)
    phase = 2 * np.pi * frequency * (grid - start)
    return float(2 * np.abs(np.mean(samples * np.exp(-1j * phase))))


def spur_dbc(gain, amplitude, f_ref=F_REF):
    """Narrow-band FM sideband of a tone of `amplitude` on vtune."""
    if gain <= 0 or amplitude <= 0:
        raise BenchError("spur needs a positive gain and a positive ripple")
    return 20 * np.log10(gain * amplitude / (2 * f_ref))


def fm_deviation(crossings, frequency, start, cycles):
    """Peak phase deviation in radians at `frequency` of a carrier given by its rising crossings,
    over `cycles` whole cycles of the tone from `start`.

    The carrier's phase advances by one turn from crossing to crossing. A quadratic in time takes
    out the carrier, its offset from any nominal frequency and a slow drift, and the tone is fitted
    with them. Amplitude modulation leaves the crossings where they are, so it gives no deviation.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 2 or not np.all(np.isfinite(crossings)):
        raise waveform.WaveformError("the carrier's crossings are missing or not finite")
    if np.any(np.diff(crossings) <= 0):
        raise waveform.WaveformError("the carrier's crossings do not follow one another in time")
    if cycles < 2 or frequency <= 0:
        raise waveform.WaveformError("the tone needs a positive frequency and two whole cycles")
    stop = start + cycles / frequency
    if crossings[0] > start or crossings[-1] < stop:
        raise waveform.WaveformError("the crossings do not cover the whole cycles of the tone")
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 8 * cycles:
        raise waveform.WaveformError(f"{inside.size} crossings over {cycles} cycles of the tone, too few to fit it")
    phase = 2 * np.pi * np.arange(inside.size)
    tone = (inside - start) * frequency
    basis = np.column_stack([np.ones_like(tone), tone, tone ** 2, np.cos(2 * np.pi * tone),
                             np.sin(2 * np.pi * tone)])
    coefficients = np.linalg.lstsq(basis, phase, rcond=None)[0]
    return float(np.hypot(coefficients[3], coefficients[4]))


def sideband_dbc(deviation):
    """First sideband of a tone's phase modulation against the carrier, J1/J0 of the peak deviation."""
    if not math.isfinite(deviation) or deviation <= 0:
        raise BenchError(f"phase deviation of {deviation} rad gives no sideband")
    if deviation >= 2:
        raise BenchError(f"phase deviation of {deviation:.3f} rad is not a small tone on the carrier")
    half = deviation / 2
    j0 = sum((-1) ** m * half ** (2 * m) / math.factorial(m) ** 2 for m in range(12))
    j1 = sum((-1) ** m * half ** (2 * m + 1) / (math.factorial(m) * math.factorial(m + 1)) for m in range(12))
    return 20 * math.log10(j1 / j0)


def mismatch_sample(header):
    """Whether a run is one mismatch sample, from the kit's mismatch switch in its header."""
    switches = re.findall(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)", header, re.IGNORECASE | re.MULTILINE)
    if not switches:
        raise BenchError("the header sets no mismatch switch")
    try:
        return float(switches[-1]) != 0
    except ValueError as error:
        raise BenchError(f"mismatch switch '{switches[-1]}' is not a number") from error


def supply_run(corner, band, vtune):
    """The oscillator at `band` with the pump node at `vtune` and RIPPLE at F_REF on the board supply,
    through the package into brusk_decap. Returns the tone on the IP's vdd and on vtune, the peak
    deviation of the tank's frequency, the sideband and the run's processor time."""
    values = {"name": "supply", "ripple": f"{RIPPLE:.4e}", "f_ripple": f"{F_REF:.4e}", "vcp": f"{vtune:.4f}",
              "t_stop": f"{T_RIPPLE + RIPPLE_CYCLES * PERIOD + T_RIPPLE_SLACK:.4e}"}
    values.update({f"b{bit}": f"{corner.vdd * ((band >> bit) & 1):.4f}" for bit in range(5)})
    before = os.times()
    corner.run("pump_supply.sp", "supply", values, timeout=900)
    after = os.times()
    columns = waveform.read_wrdata(corner.folder / "supply.txt", ["tank", "vdd", "vtune"])
    time = columns["time"]
    ripple = tone_amplitude(time, columns["vdd"], F_REF, T_RIPPLE, RIPPLE_CYCLES)
    if ripple < RIPPLE_FLOOR * RIPPLE:
        raise BenchError(f"only {ripple * 1e6:.1f} uV of the supply tone reaches the IP's vdd")
    deviation = fm_deviation(waveform.rising_edges(time, columns["tank"], 0.0), F_REF, T_RIPPLE, RIPPLE_CYCLES)
    return {"ripple": ripple, "vtune": tone_amplitude(time, columns["vtune"], F_REF, T_RIPPLE, RIPPLE_CYCLES),
            "deviation": deviation * F_REF, "sideband": sideband_dbc(deviation),
            "cpu": (after.children_user - before.children_user) + (after.children_system - before.children_system)}


def pulse_widths(time, value, threshold):
    """Width of every whole high pulse, each from a rising to the next falling crossing."""
    rises = waveform.rising_edges(time, value, threshold)
    falls = waveform.rising_edges(time, -np.asarray(value, dtype=float), -threshold)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise waveform.WaveformError("no whole pulse")
    return np.array(widths)


def edge_delays(time, start, end, threshold, start_rising=True, end_rising=True):
    """Delay from every edge of `start` to the next edge of `end` that follows it within one
    reference period, each taken where the waveform crosses `threshold` in its direction."""
    def edges(value, rising):
        value = np.asarray(value, dtype=float)
        return waveform.rising_edges(time, value, threshold) if rising else \
            waveform.rising_edges(time, -value, -threshold)

    starts, ends = edges(start, start_rising), edges(end, end_rising)
    delays = []
    for edge in starts:
        later = ends[(ends > edge) & (ends < edge + PERIOD)]
        if later.size:
            delays.append(later[0] - edge)
    if not delays:
        raise waveform.WaveformError("no edge follows the start edges")
    return np.array(delays)


def subckt_devices(text, name):
    """Terminal nets (drain, gate, source, bulk) of every kit transistor in one subcircuit."""
    _, lines = subckt_lines(text, name)
    devices = {}
    for line in lines:
        words = line.split()
        if words[0][0] in "XxMm" and len(words) > 5 and "fet" in words[5]:
            devices[words[0]] = words[1:5]
    if not devices:
        raise BenchError(f"no transistor of {name} found in the netlist")
    return devices


def worst_stress(devices, voltages):
    """Largest voltage between any two terminals of any device, and that device's name.

    voltages maps each net to its waveform (or a constant)."""
    worst, where = -1.0, None
    for device, nets in devices.items():
        try:
            waves = [np.asarray(voltages[net], dtype=float) for net in nets]
        except KeyError as error:
            raise BenchError(f"no voltage for net {error} of {device}") from error
        for first in range(4):
            for second in range(first + 1, 4):
                stress = float(np.max(np.abs(waves[first] - waves[second])))
                if stress > worst:
                    worst, where = stress, device
    if where is None:
        raise BenchError("no device to judge")
    return worst, where


def tank_drive(corner, vtune):
    """Peak differential amplitude and common mode of the tank, from the bench's own oscillator run
    at the kept band if there is one, otherwise from a start-up run at TANK_BAND and vtune."""
    path = corner.folder / TANK_FILE
    if not path.exists():
        columns, _, _, _ = oscillator_run(corner, "tank", [(TANK_BAND, vtune, T_START)])
        write_tank(path, columns, T_START)
    try:
        drive = json.loads(path.read_text())
        amplitude, common = float(drive["amplitude_v"]), float(drive["common_v"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"tank drive in {path} cannot be read: {error}") from error
    if not 0 < amplitude < 2 * corner.vdd or not 0 < common < corner.vdd:
        raise BenchError(f"tank drive of {amplitude:.3f} V about {common:.3f} V is not a running tank")
    return amplitude, common


def write_tank(path, columns, end):
    """Tank amplitude and common mode over the last T_WINDOW before `end`, into a file that skew_run
    reads."""
    time = columns["time"]
    start, stop = waveform.whole_cycles(time, columns["tank"], end - T_WINDOW, end)
    inside = (time >= start) & (time <= stop)
    amplitude = 0.5 * float(np.ptp(columns["tank"][inside]))
    common = 0.5 * waveform.average(time, columns["sum"], start, stop)
    path.write_text(json.dumps({"amplitude_v": amplitude, "common_v": common}))
    return amplitude, common


def buffer_state(corner, vtune, load):
    """Levels of the output buffer's slow nodes (BUFFER_NODES) to start a skew run from: where the
    last run left them, or, before the first, where a run of T_BUFFER from BUFFER_START leaves them."""
    path = corner.folder / BUFFER_FILE
    if not path.exists():
        start = {node: fraction * corner.vdd for node, fraction in BUFFER_START.items()}
        skew_deck(corner, "buffer", 0.0, vtune, load, 1, (), T_BUFFER, start)
    try:
        state = json.loads(path.read_text())
        levels = {node: float(state[node]) for node in BUFFER_NODES}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"buffer state in {path} cannot be read: {error}") from error
    for node, level in levels.items():
        if not 0 <= level <= corner.vdd:
            raise BenchError(f"buffer node {node} at {level:.3f} V lies outside the supply")
    return levels


def skew_deck(corner, name, skew, vtune, load, cycles, probes, place, state):
    """One run of the skew deck, placed after `place` with the buffer's slow nodes starting at
    `state`; keeps their final levels for the next run."""
    amplitude, common = tank_drive(corner, vtune)
    values = {"name": name, "t_place": f"{place:.4e}", "skew": f"{skew:.6e}", "ref_delay": f"{REF_DELAY:.4e}",
              "half": f"{corner.vdd / 2:.4f}", "tank_half": f"{amplitude / 2:.4f}", "tank_cm": f"{common:.4f}",
              "t_en": f"{T_ENABLE:.4e}", "vtune": f"{vtune:.4f}", "load": f"{load:.4e}",
              "t_last": f"{cycles * PERIOD - LEAD + T_SLACK:.6e}",
              "t_stop": f"{place + (cycles + 2) * PERIOD:.6e}", "t_max": f"{T_MAX:.1e}",
              "probes": " ".join(vector for _, vector in probes), "stress": ""}
    values.update({node: f"{level:.4f}" for node, level in state.items()})
    if probes:
        values["stress"] = f"wrdata {corner.folder}/{name}_nodes.txt " + values["probes"]
    corner.run("pump_skew.sp", name, values, timeout=900)
    columns = waveform.read_wrdata(corner.folder / f"{name}.txt",
                                   ["ref", "div", "up", "dn", "vtune", "current"] + list(BUFFER_NODES))
    state = {node: float(columns[node][-1]) for node in BUFFER_NODES}
    (corner.folder / BUFFER_FILE).write_text(json.dumps(state))
    return columns


def skew_run(corner, name, skew, vtune, load, cycles, probes=()):
    """Detector and pump at one source skew of the reference, with the divider chain running. Returns
    the skew at the detector's pins (t_div - t_ref at vdd/2), the charge of each reference period, the
    reference edges and the waveform.

    The deck enables the pump T_ENABLE ahead of a divider edge once the chain runs, and places the
    first reference edge on that divider edge less the skew, so `cycles` counts periods from there.
    """
    state = buffer_state(corner, vtune, load)
    columns = skew_deck(corner, name, skew, vtune, load, cycles, probes, T_PLACE, state)
    time = columns["time"]
    threshold = corner.vdd / 2
    reference = waveform.rising_edges(time, columns["ref"], threshold)
    divider = waveform.rising_edges(time, columns["div"], threshold)
    charges = cycle_charges(time, columns["current"], reference)
    if charges.size < cycles:
        raise BenchError(f"{name}: {charges.size} whole reference periods, need {cycles}")
    skews = waveform.phase_errors(reference, divider)
    return float(np.mean(skews[-2:])), charges, reference, columns


def static_offset(corner, vtune, load, icp):
    """Pin skew of zero charge a cycle, interpolated between runs of opposite charge.

    The first run is at equal source edges. Its charge and icp place two runs BRACKET either side of
    the expected zero, and a further run follows the line through the nearest two until the charge
    has taken both signs.
    """
    pins, charges, sources, firsts = [], [], [], []

    def run(source):
        pin, charge, _, _ = skew_run(corner, f"skew{len(pins)}", source, vtune, load, OFFSET_CYCLES)
        pins.append(pin)
        charges.append(float(charge[-1]))
        sources.append(source)
        firsts.append(float(charge[0] - charge[-1]))

    def source_for(pin):
        return pin - float(np.mean(np.array(pins) - np.array(sources)))

    run(0.0)
    estimate = pins[0] - charges[0] / icp
    run(source_for(estimate - BRACKET))
    run(source_for(estimate + BRACKET))
    while True:
        try:
            offset = zero_crossing(pins, charges)
            break
        except BenchError:
            if len(pins) >= OFFSET_TRIES:
                raise
            nearest = np.argsort(np.abs(charges))[:2]
            slope = (charges[nearest[1]] - charges[nearest[0]]) / (pins[nearest[1]] - pins[nearest[0]])
            if slope <= 0:
                raise BenchError("pump charge does not rise with the divider's delay") from None
            estimate = pins[nearest[0]] - charges[nearest[0]] / slope
            run(source_for(estimate + np.sign(estimate - pins[nearest[0]]) * BRACKET))
    slope = float(np.polyfit(pins, charges, 1)[0])
    return offset, source_for(offset), slope, max(firsts, key=abs), len(pins)


PFD_PORTS = {"ref": "ref", "div": "div", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "up_mon": "up_mon",
             "dn_mon": "dn_mon", "en": "cp_en"}


def detector_probes(devices):
    """Net names and the vectors that carry them in the skew deck, for every net of the detector."""
    nets = sorted({net for nets in devices.values() for net in nets} - {"vdd", "vss"})
    return [(net, f"v({PFD_PORTS[net]})" if net in PFD_PORTS else f"v(xpfd.{net})") for net in nets]


def detector_paths(nodes, threshold, cycles=SPUR_CYCLES):
    """Median over the last `cycles` reference periods of each path of the detector, from its pin to
    the pump's switch gates at `threshold`, and the width of the pulse at each output switch's gate."""
    missing = sorted({"time", "ref", "div", "q_ref", "q_div", "upb", "dn"} - set(nodes))
    if missing:
        raise BenchError(f"detector paths need the nodes {missing}")
    time = nodes["time"]
    paths = {"ref_to_q": ("ref", True, "q_ref", True), "div_to_q": ("div", True, "q_div", True),
             "ref_to_upb": ("ref", True, "upb", False), "div_to_dn": ("div", True, "dn", True)}
    result = {}
    for name, (start, start_rising, end, end_rising) in paths.items():
        delays = edge_delays(time, nodes[start], nodes[end], threshold, start_rising, end_rising)
        result[name] = float(np.median(delays[-cycles:]))
    result["upb_low"] = float(np.median(pulse_widths(time, -np.asarray(nodes["upb"]), -threshold)[-cycles:]))
    result["dn_high"] = float(np.median(pulse_widths(time, nodes["dn"], threshold)[-cycles:]))
    result["path_skew"] = result["div_to_dn"] - result["ref_to_upb"]
    return result


def detector_stress(corner, name, devices, probes):
    """Worst terminal-pair voltage over the detector's devices in a run made with its nets probed."""
    nodes = waveform.read_wrdata(corner.folder / f"{name}_nodes.txt", [net for net, _ in probes])
    voltages = {net: nodes[net] for net, _ in probes}
    voltages.update(vdd=corner.vdd, vss=0.0)
    return worst_stress(devices, voltages)


def main():
    corner = Corner()
    started = os.times()
    search = round(search_voltage(corner), 3)

    levels, up, down = pump_currents(corner)
    oscillator = search_and_gain(corner, search)
    vtune, gain, load = oscillator["vtune"], oscillator["gain"], oscillator["load"]
    if load <= 0:
        raise BenchError(f"varactor load on vtune measured as {load * 1e12:.3f} pF")
    up_lock, down_lock = float(np.interp(vtune, levels, up)), float(np.interp(vtune, levels, down))
    icp = 0.5 * (up_lock + down_lock)
    mismatch, worst_level = worst_mismatch(levels, up, down)
    supply = None
    if not mismatch_sample(pathlib.Path(corner.header).read_text()):
        supply = supply_run(corner, oscillator["band"], vtune)

    offset, source, slope, first_cycle, runs = static_offset(corner, vtune, load, icp)
    devices = subckt_devices(pathlib.Path(corner.netlist).read_text(), "brusk_pfd")
    probes = detector_probes(devices)
    pins, charges, reference, columns = skew_run(corner, "spur", source, vtune, load, SPUR_SETTLE + SPUR_CYCLES,
                                                 probes)
    stress, _ = detector_stress(corner, "spur", devices, probes)
    pfd_nodes = waveform.read_wrdata(corner.folder / "spur_nodes.txt", [net for net, _ in probes])
    pfd_stress = largest_stress(dict(pfd_nodes, vdd=corner.vdd, vss=0.0), devices.items())
    time = columns["time"]
    start = reference[SPUR_SETTLE] - LEAD
    ripple = tone_amplitude(time, columns["vtune"], F_REF, start, SPUR_CYCLES)
    threshold = corner.vdd / 2
    up_width = float(np.median(pulse_widths(time, columns["up"], threshold)[SPUR_SETTLE:]))
    down_width = float(np.median(pulse_widths(time, columns["dn"], threshold)[SPUR_SETTLE:]))
    paths = detector_paths(pfd_nodes, threshold)
    finished = os.times()
    cpu = (finished.children_user - started.children_user) + (finished.children_system - started.children_system)

    print(f"band = {oscillator['band']}")
    print(f"vtune_search_v = {search:.3f}")
    print(f"f_search_ghz = {oscillator['f_search'] / 1e9:.5f}")
    print(f"vtune_lock_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"vtune_load_pf = {load * 1e12:.3f}")
    print(f"tank_amplitude_v = {oscillator['amplitude']:.3f}")
    print(f"tank_common_v = {oscillator['common']:.3f}")
    for level, source_current, sink_current in zip(SWEEP_MV, up, down):
        print(f"icp_up_{level}mv_ua = {source_current * 1e6:.2f}")
        print(f"icp_dn_{level}mv_ua = {sink_current * 1e6:.2f}")
    print(f"icp_up_ua = {up_lock * 1e6:.2f}")
    print(f"icp_dn_ua = {down_lock * 1e6:.2f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"icp_mismatch_lock_pct = {200 * (up_lock - down_lock) / (up_lock + down_lock):.2f}")
    print(f"icp_mismatch_pct = {mismatch:.2f}")
    print(f"icp_mismatch_worst_v = {worst_level:.2f}")
    print(f"static_phase_offset_ps = {offset * 1e12:.2f}")
    print(f"charge_slope_ua = {slope * 1e6:.1f}")
    print(f"offset_runs = {runs}")
    print(f"first_cycle_error_ps = {first_cycle / icp * 1e12:.2f}")
    print(f"spur_cycle_charge_ps = {np.mean(charges[SPUR_SETTLE:]) / icp * 1e12:.3f}")
    print(f"vtune_ripple_uv = {ripple * 1e6:.3f}")
    print(f"spur_dbc = {spur_dbc(gain, ripple):.2f}")
    print(f"up_width_ps = {up_width * 1e12:.1f}")
    print(f"dn_width_ps = {down_width * 1e12:.1f}")
    print(f"pfd_reset_ps = {min(up_width, down_width) * 1e12:.1f}")
    for name, value in paths.items():
        print(f"{name}_ps = {value * 1e12:.1f}")
    print(f"pfd_stress_v = {stress:.3f}")
    print(f"stress_pfd_v = {pfd_stress[0]:.4f}")
    print(f"# largest stress in brusk_pfd on {pfd_stress[1]} ({pfd_stress[2]})")
    if supply is not None:
        print(f"supply_ripple_uv = {supply['ripple'] * 1e6:.1f}")
        print(f"supply_vtune_ripple_uv = {supply['vtune'] * 1e6:.2f}")
        print(f"supply_fm_khz = {supply['deviation'] / 1e3:.2f}")
        print(f"supply_pushing_mhz_per_v = {supply['deviation'] / supply['ripple'] / 1e6:.1f}")
        print(f"supply_spur_dbc = {supply['sideband']:.2f}")
        print(f"supply_cpu_s = {supply['cpu']:.1f}")
    else:
        print("# mismatch sample: no supply run")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, OSError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
