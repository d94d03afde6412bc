"""Phase-noise estimate of the oscillator from its impulse sensitivity and device noise, and the
loop's jitter estimate by source."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.plan import DIVIDE, F_REF, F_TARGET  # noqa: E402
from benches.spice import VTUNE_WINDOW, BenchError, Corner, band_levels, search_voltage, subckt_lines  # noqa: E402
from benches.sweep import EDGE  # noqa: E402
from benches.tuning import PUSH_SETTLE, PUSH_V, PUSH_WINDOW, push_figures  # noqa: E402
from model import noise as loop_noise  # noqa: E402
from model.linear import Filter, Loop  # noqa: E402

OFFSET = 1e6

# Stated defaults for a standalone run: the pfd's reset overlap at tt, a divider delay for the
# ripple chain of /2, /3 and /4, and brusk_lpf with the varactor load on vtune.
PUMP_ON_S = 206e-12
DIVIDER_DELAY_S = 400e-12

# vtune levels of the band's sweep when the lock point is not given
LOCK_LEVELS = [0.3, 0.5, 0.7, 0.9, 1.1]
DESIGN_FILTER = Filter(c1=1.0e-12, r1=8.44e3, c2=196e-12, r3=404.0, c3=3.9e-12 + 1.3e-12)

# kicks
KICKS = 28
KICK_CHARGE = 10e-15
KICK_WIDTH = 20e-12
KICK_CYCLES = 9.618
T_FIRST_KICK = 65e-9
STEP = 4e-12
SETTLE_CYCLES = 5
DRIFT_DEGREE = 4
ISF_HARMONICS = 5
ISF_CONDITION_LIMIT = 5.0

# frozen bias points
PHASES = 32
FLICKER_F = 1e4
WHITE_F = 1e6
CARRIER_HARMONICS = 5
FROZEN_NODES = ["top", "tg1", "tg2", "src1", "src2"]

# supply step for the pushing, after the kicks and the tail bias's recovery from the last one
PUSH_GAP = 5e-9

# current step into top after the supply step's windows, 16 mV at tt and 18 mV at ss_hot
TOP_CURRENT = 0.4e-3
TOP_STEP_MIN = 3e-3

# the supply noise's source in the loop's spectra
SUPPLY_SOURCE = "supply"

# noise at top, on every frozen point
TOP_POINTS = 32
TOP_SWEEP = "dec 10 1e4 2e7"

# Only these groups act on the frequency through top alone. A source in the core or the bias also
# moves the tails and the amplitude, and a step on vb moved the frequency by under a tenth of top's
# change times the sensitivity to top, so their part through top is printed but not counted.
TOP_COUNTED = ("feed", "regulator")

# edges frozen for the buffer's and the detector's timing noise: each node of the path with the
# direction of its crossing, the last node being the one that the next stage samples
EDGE_SWEEP = "dec 5 1e3 1e11"
BUFFER_PATH = [("xbuf.s1", 1), ("xbuf.s2", -1), ("clk_out", 1)]
SUPPLY_NETS = {"vdd", "vss", "0"}
BUFFER_PORTS = ["clk_out", "clk_div"]
DETECTOR_PATHS = {
    "up": [("xpfd.ref_b", -1), ("xpfd.ref_i", 1), ("xpfd.s_ref", -1), ("xpfd.qs_ref", 1), ("xpfd.qb_ref", -1),
           ("xpfd.q_ref", 1), ("xpfd.up_pass", 1), ("upb", -1)],
    "dn": [("xpfd.div_b", -1), ("xpfd.div_i", 1), ("xpfd.s_div", -1), ("xpfd.qs_div", 1), ("xpfd.qb_div", -1),
           ("xpfd.q_div", 1), ("xpfd.dn_mid", -1), ("dn", 1)],
}
DETECTOR_PINS = {"up": "ref", "dn": "div"}
DETECTOR_PORTS = ["ref", "div", "ref_mid", "div_mid", "up", "upb", "dn", "dnb", "up_mon", "dn_mon"]
# the deck's clocks rise at 2, 12 and 22 ns, and the last edge is frozen
DETECTOR_LAST_EDGE = 22e-9
DETECTOR_STOP = 24e-9
DETECTOR_STEP = 2e-12
DETECTOR_LEAD = 100e-12

GROUPS = [
    ("varactors", ("xvco.xcore.xmvp", "xvco.xcore.xmvn")),
    ("tail", ("xvco.xcore.xmt", "xvco.xcore.xrg", "xvco.xcore.xrb", "xvco.xcore.xmpass")),
    ("pair", ("xvco.xcore.xmp1", "xvco.xcore.xmp2", "xvco.xcore.xmn1", "xvco.xcore.xmn2")),
    ("coil", ("xvco.xcoil.",)),
    ("bank", ("xvco.xbank.",)),
    ("feed", ("xvco.xcore.xrt",)),
    ("bias", ("xbias.",)),
    ("regulator", ("xvco.xldo.",)),
]
OTHER = "other"


def kick_schedule(start=T_FIRST_KICK, kicks=KICKS, cycles=KICK_CYCLES, f_guess=F_TARGET):
    """Kick centres, `cycles` periods of f_guess apart.

    The fraction of a cycle is near the golden ratio's, which spreads the kicks over the cycle at
    f_guess. A frequency error of a few tenths of a percent can bring the fraction to a simple
    ratio (0.600 for 2.3955 GHz against 2.4 GHz), where the 28 kicks fall on five phases alone, so
    the phases are checked by kick_phases_usable().
    """
    return start + cycles / f_guess * np.arange(kicks)


class ClusteredKicks(waveform.WaveformError):
    pass


def kick_phases_usable(phases, harmonics=ISF_HARMONICS, limit=ISF_CONDITION_LIMIT):
    """Raise ClusteredKicks unless the kick phases carry a Fourier series of `harmonics` well.

    The measure is the condition number of the series' basis at the phases: about 1.5 for phases
    spread over the cycle, unbounded when they fall on fewer than 2 * harmonics + 1 places.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.size < 2 * harmonics + 1:
        raise ClusteredKicks(f"{phases.size} kicks cannot carry {harmonics} harmonics")
    condition = float(np.linalg.cond(fourier_basis(phases, harmonics)))
    if not condition <= limit:
        raise ClusteredKicks(f"kick phases too clustered for {harmonics} harmonics (condition {condition:.3g})")
    return condition


def kick_pwl(centres, charge, width=KICK_WIDTH):
    """PWL points of triangular current pulses of the given charge each."""
    peak = 2.0 * charge / width
    points = ["0 0"]
    for centre in centres:
        points += [f"{centre - width / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + width / 2:.6e} 0"]
    return " ".join(points)


def zero_crossings(time, value):
    """Times of every zero crossing of value and whether each one rises."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    sign = value >= 0
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index]), sign[index + 1]


def phase_steps(crossings, rising, kicks, settle_cycles=SETTLE_CYCLES, degree=DRIFT_DEGREE):
    """Step in the crossing times that each kick leaves, against a smooth drift of the frequency.

    The crossings from one cycle before the first kick onward are fitted by a polynomial in the
    crossing count, an offset between rising and falling crossings, and a step at each kick. The
    crossings within `settle_cycles` after a kick carry its amplitude transient and are left out.
    Returns the steps in seconds (positive is later), the kick phases in radians from the preceding
    rising crossing, the period, and the rms residual of the fit.
    """
    crossings = np.asarray(crossings, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 4:
        raise waveform.WaveformError(f"{kicks.size} kicks, need at least 4")
    if crossings.size < 8 or crossings[0] > kicks[0] or crossings[-1] < kicks[-1]:
        raise waveform.WaveformError("crossings do not span the kicks")
    half = float(np.median(np.diff(crossings)))
    use = crossings > kicks[0] - 4 * half
    times, rises = crossings[use], rising[use]
    count = np.round((times - times[0]) / half)
    if np.any(np.abs((times - times[0]) / half - count) > 0.25) or np.any(np.diff(count) != 1):
        raise waveform.WaveformError("zero crossings are not evenly spaced; the oscillator is not settled")
    scaled = 2 * count / count[-1] - 1
    keep = np.ones(times.size, dtype=bool)
    for kick in kicks:
        keep &= ~((times > kick - half) & (times < kick + 2 * settle_cycles * half))
    columns = [scaled ** power for power in range(degree + 1)] + [rises.astype(float)]
    columns += [(times > kick).astype(float) for kick in kicks]
    design = np.column_stack(columns)
    if np.any(design[keep][:, degree + 2:].sum(axis=0) == design[keep].shape[0]):
        raise waveform.WaveformError("no settled crossing between the first kick and the one before it")
    solution, _, rank, _ = np.linalg.lstsq(design[keep], times[keep], rcond=None)
    if rank < design.shape[1]:
        raise waveform.WaveformError("kicks too close together to separate their steps")
    residual = float(np.sqrt(np.mean((design[keep] @ solution - times[keep]) ** 2)))
    steps = solution[degree + 2:]

    smooth = np.column_stack(columns[:degree + 1]) @ solution[:degree + 1] + solution[degree + 1] * rises
    cumulative = np.column_stack(columns[degree + 2:]) @ steps
    period = 2 * half
    phases = []
    for kick in kicks:
        before = np.nonzero(rises & (times < kick))[0]
        if before.size == 0:
            raise waveform.WaveformError("no rising crossing before a kick")
        last = before[-1]
        # the unkicked crossing time, so the phase does not include earlier steps
        reference = smooth[last] + cumulative[last]
        phases.append(2 * np.pi * (((kick - reference) / period) % 1.0))
    return steps, np.array(phases), period, residual


def isf_from_steps(steps, period, charge, q_max):
    """ISF at each kick: phase advance per charge, in units of q_max."""
    return -2 * np.pi * np.asarray(steps) / period * q_max / charge


def fourier_fit(phases, values, harmonics=ISF_HARMONICS):
    """Least-squares Fourier series through values at phases; returns a function of phase."""
    phases = np.asarray(phases, dtype=float)
    if phases.size < 2 * harmonics + 1:
        raise waveform.WaveformError(f"{phases.size} points cannot carry {harmonics} harmonics")

    coefficients, *_ = np.linalg.lstsq(fourier_basis(phases, harmonics), np.asarray(values, dtype=float), rcond=None)
    return lambda x: fourier_basis(x, harmonics) @ coefficients


def fourier_basis(x, harmonics=ISF_HARMONICS):
    x = np.asarray(x, dtype=float)
    rows = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        rows += [np.cos(n * x), np.sin(n * x)]
    return np.column_stack(rows)


def harmonic_power(values, n):
    """Power c_n^2 / 2 of harmonic n of a periodic sequence (c_0^2 for n = 0), by the DFT."""
    values = np.asarray(values, dtype=float)
    coefficient = np.mean(values * np.exp(-1j * n * 2 * np.pi * np.arange(values.size) / values.size))
    return float(abs(coefficient) ** 2) * (1.0 if n == 0 else 2.0)


def source_phase_noise(isf, white, flicker, q_max, offset):
    """Single-sideband phase noise (linear, 1/Hz) of one source at an offset.

    white maps a harmonic n (0 for low frequency) to the white density at each phase near n f0;
    flicker is the flicker density at the offset at each phase, which reaches the phase through the
    effective ISF's mean alone.
    """
    isf = np.asarray(isf, dtype=float)
    total = harmonic_power(isf * np.sqrt(flicker), 0)
    for n, density in white.items():
        total += harmonic_power(isf * np.sqrt(density), n)
    return total / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)


def group_of(name):
    for group, prefixes in GROUPS:
        if any(prefix in name for prefix in prefixes):
            return group
    return OTHER


def isf_schedule(f_guess=F_TARGET):
    """Kick centres, the end of the kicks' stretch, the supply step and the end of the run."""
    kicks = kick_schedule(f_guess=f_guess)
    kick_end = kicks[-1] + (KICK_CYCLES + 1) / f_guess
    t_push = kick_end + PUSH_GAP + 2 * PUSH_WINDOW
    return kicks, kick_end, t_push, top_step_time(t_push) + PUSH_SETTLE + PUSH_WINDOW + 1e-9


def top_step_time(t_push):
    """The step into top, whose two windows ahead of it follow the supply step's window after it."""
    return t_push + PUSH_SETTLE + 3 * PUSH_WINDOW


def top_figures(time, tank, top, t_step, minimum=TOP_STEP_MIN):
    """Sensitivity of the frequency to top in Hz/V and the step of top in V.

    The frequency and top's mean voltage are each taken over the supply step's windows, less the
    drift that the two windows ahead of the step show.
    """
    if top is None or len(top) != len(time):
        raise waveform.WaveformError("no waveform of top")
    change, _ = push_figures(time, tank, t_step, 1.0)
    earlier, before, after = (waveform.average(time, top, start, start + PUSH_WINDOW) for start in
                              (t_step - 2 * PUSH_WINDOW, t_step - PUSH_WINDOW, t_step + PUSH_SETTLE))
    step = after - before - (before - earlier) * (PUSH_SETTLE + PUSH_WINDOW) / PUSH_WINDOW
    if not abs(step) >= minimum:
        raise waveform.WaveformError(f"top moved by {step * 1e3:.3g} mV, less than {minimum * 1e3:.3g} mV")
    return change / step, step


def run_kicks(corner, code, vtune, buffer_nodes, charge=KICK_CHARGE, name="noise_isf", f_guess=F_TARGET):
    """One transient of the running oscillator with the kicks, then a supply step; returns its
    waveforms, the buffer's nodes among them, the schedule and the log."""
    kicks, kick_end, t_push, stop = isf_schedule(f_guess)
    t_top = top_step_time(t_push)
    values = {key: value * corner.vdd for key, value in band_levels(code).items()}
    values.update(vtune=f"{vtune:.4f}", kicks=kick_pwl(kicks, charge), step=f"{STEP:.3e}", t_stop=f"{stop:.4e}",
                  t_push=f"{t_push:.4e}", t_push_end=f"{t_push + EDGE:.4e}", push_v=f"{PUSH_V:.3f}",
                  t_top=f"{t_top:.4e}", t_top_end=f"{t_top + EDGE:.4e}", top_current=f"{TOP_CURRENT:.4e}",
                  buffer=" ".join(f"v({node})" for node in buffer_nodes), name=name)
    log = corner.run("noise_isf.sp", name, values, timeout=1800)
    names = ["outp", "outn"] + FROZEN_NODES + ["supply"] + list(buffer_nodes)
    columns = waveform.read_wrdata(corner.folder / f"{name}.txt", names)
    return columns, {"kicks": kicks, "kick_end": kick_end, "t_push": t_push, "t_top": t_top}, log


def until(columns, stop):
    keep = columns["time"] < stop
    return {name: values[keep] for name, values in columns.items()}


def tank_figures(columns, kicks, charge, inductance, vdd):
    """ISF at the kicks, the settled cycle before them, q_max and the oscillator's power."""
    time = columns["time"]
    tank = columns["outp"] - columns["outn"]
    crossings, rising = zero_crossings(time, tank)
    steps, phases, period, residual = phase_steps(crossings, rising, kicks)

    rises = crossings[rising & (crossings < kicks[0] - period)]
    if rises.size < 12:
        raise waveform.WaveformError("too few settled cycles before the first kick")
    start, stop = rises[-11], rises[-1]
    settled = (time >= start) & (time <= stop)
    amplitude = 0.5 * (tank[settled].max() - tank[settled].min())
    if amplitude < 0.2:
        raise waveform.WaveformError(f"tank amplitude {amplitude:.3f} V, no oscillation")
    frequency = 10 / (stop - start)
    capacitance = 1 / ((2 * np.pi * frequency) ** 2 * inductance)
    q_max = capacitance * amplitude
    power = -vdd * waveform.average(time, columns["supply"], start, stop)
    isf = isf_from_steps(steps, period, charge, q_max)

    # the last settled cycle, sampled at equal phases from its rising crossing
    sample_times = rises[-2] + (rises[-1] - rises[-2]) * np.arange(PHASES) / PHASES
    frozen = {node: np.interp(sample_times, time, columns[node]) for node in ["outp", "outn"] + FROZEN_NODES}
    return {"isf_phases": phases, "isf": isf, "period": period, "residual": residual, "frequency": frequency,
            "amplitude": amplitude, "capacitance": capacitance, "q_max": q_max, "power": power, "frozen": frozen}


def coil_inductance(log):
    match = re.search(r"^\s*inductance\s+(\S+)\s*$", log, re.MULTILINE)
    if not match:
        raise BenchError("no coil inductance in the log")
    value = float(match.group(1))
    if not 0.5e-9 < value < 10e-9:
        raise BenchError(f"coil inductance {value:.3g} H is out of range")
    return value


def read_raw(path, allow_nan=False):
    """Vectors of a noise spectrum that ngspice wrote as an ASCII raw file, keyed by name."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if "Plotname: Noise Spectral Density Curves" not in lines:
        raise BenchError(f"{path}: not a noise spectrum")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = []
        for line in lines[values_at:]:
            fields = line.split()
            if fields:
                numbers.append(float(fields[-1]))
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: not an ASCII raw file ({error})") from error
    if len(numbers) != count * points:
        raise BenchError(f"{path}: {len(numbers)} values, expected {count * points}")
    data = np.array(numbers).reshape(points, count)
    if np.any(np.isinf(data)) or (np.any(np.isnan(data)) and not allow_nan):
        raise BenchError(f"{path}: value is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def bank_switch_channel(name):
    return ".xbank." in name and "nfet" in name and name.endswith(".id")


def device_densities(vectors, left_out=bank_switch_channel):
    """Total and flicker density (A^2/Hz) of each noise source in a spectrum, keyed by device, and
    the number of components left out.

    A vector whose name extends another's by '.' or '_' is one of that device's components. ngspice
    gives NaN for the channel noise of a bank nfet that is on, with no drain-source voltage, in the
    ff models at -40 C. That component alone is left out and counted; any other NaN fails. The
    extracted bank numbers its devices afresh, so a bank nfet is known by its model, not its name.
    left_out names the components that may be left out.
    """
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    if not names:
        raise BenchError("the noise spectrum lists no device")
    known = set(names)
    result = {}
    components = {}
    for name in names:
        owner = next((name[:k] for k, letter in enumerate(name) if letter in "._" and name[:k] in known), None)
        if owner is None:
            result[name] = None
        else:
            components.setdefault(owner, []).append(name)
    missing = 0
    for total in result:
        parts = components.get(total, [])
        broken = [name for name in parts if np.any(np.isnan(vectors[name]))]
        if any(not left_out(name) for name in broken):
            raise BenchError(f"NaN noise in {broken[0]}")
        missing += len(broken)
        if np.any(np.isnan(vectors[total])):
            if not parts or not broken:
                raise BenchError(f"NaN noise in {total}")
            density = sum((vectors[name] ** 2 for name in parts if name not in broken), np.zeros_like(vectors[total]))
        else:
            density = vectors[total] ** 2
        flicker = sum((vectors[name] ** 2 for name in parts if name.endswith("1overf")), np.zeros_like(density))
        result[total] = (density, flicker)
    return result, missing


def point_commands(frozen, frequency, folder):
    """Control lines that hold the cycle at each point and run .noise near DC and near each harmonic."""
    lines = []
    for k in range(len(frozen["outp"])):
        lines.append(f"alter vp dc = {frozen['outp'][k]:.6f}")
        lines.append(f"alter vn dc = {frozen['outn'][k]:.6f}")
        for node in FROZEN_NODES:
            lines.append(f"alter v{node} dc = {frozen[node][k]:.6f}")
        for band, sweep in (("low", f"lin 2 {FLICKER_F:g} {WHITE_F:g}"),
                            ("high", f"lin {CARRIER_HARMONICS} {frequency:.6e} {CARRIER_HARMONICS * frequency:.6e}")):
            lines.append(f"noise v(sense_p,sense_n) vp {sweep} 1")
            lines.append("setplot previous")
            lines.append(f"write {folder}/noise_point{k}_{band}.raw")
            lines.append("destroy all")
    return "\n".join(lines)


def run_points(corner, code, vtune, frozen, frequency, name="noise_points"):
    """Noise of every source at each frozen point, {device: {harmonic or 'flicker': densities over
    phase}}, and the count of components left out.

    Harmonic 0 is the white density near DC (at WHITE_F, less flicker); 'flicker' is the flicker
    density at FLICKER_F.
    """
    values = {key: value * corner.vdd for key, value in band_levels(code).items()}
    values.update(vtune=f"{vtune:.4f}", points=point_commands(frozen, frequency, corner.folder))
    corner.run("noise_points.sp", name, values, timeout=1800)
    sources = {}
    missing = 0
    for k in range(len(frozen["outp"])):
        low, left_low = device_densities(read_raw(corner.folder / f"noise_point{k}_low.raw", allow_nan=True))
        high, left_high = device_densities(read_raw(corner.folder / f"noise_point{k}_high.raw", allow_nan=True))
        missing += left_low + left_high
        if set(low) != set(high):
            raise BenchError(f"point {k}: the two sweeps list different devices")
        for device in low:
            entry = sources.setdefault(device, {n: np.zeros(len(frozen["outp"])) for n in
                                                ["flicker"] + list(range(CARRIER_HARMONICS + 1))})
            total, flicker = low[device]
            entry["flicker"][k] = flicker[0]
            entry[0][k] = max(total[1] - flicker[1], 0.0)
            for n in range(1, CARRIER_HARMONICS + 1):
                entry[n][k] = high[device][0][n - 1]
    return sources, missing


def top_point_indices(count, points=TOP_POINTS):
    if count < points or count % points:
        raise BenchError(f"{count} frozen points cannot be spread evenly over {points}")
    return list(range(0, count, count // points))


def top_commands(frozen, indices, folder):
    """Control lines that hold the cycle at each chosen point and run .noise at top."""
    lines = []
    for k, index in enumerate(indices):
        lines.append(f"alter vp dc = {frozen['outp'][index]:.6f}")
        lines.append(f"alter vn dc = {frozen['outn'][index]:.6f}")
        for node in FROZEN_NODES:
            lines.append(f"alter v{node} dc = {frozen[node][index]:.6f}")
        lines += [f"noise v(xvco.xcore.top) vp {TOP_SWEEP} 1", "setplot previous",
                  f"write {folder}/noise_top{k}.raw", "destroy all"]
    return "\n".join(lines)


def row_jitter(grid, spectra, carrier=F_TARGET):
    """Jitter (ps) of every source but the supply, and of every source.

    The supply's part stays out of the row's figure while the tank is fed from vdd, and is given
    beside it with the total that it makes.
    """
    if SUPPLY_SOURCE not in spectra:
        raise BenchError("the spectra have no supply source")
    quiet = sum(spectrum for name, spectrum in spectra.items() if name != SUPPLY_SOURCE)
    everything = sum(spectra.values())
    return (loop_noise.integrated_jitter(grid, quiet, carrier) * 1e12,
            loop_noise.integrated_jitter(grid, everything, carrier) * 1e12)


def counted_top(groups, counted=TOP_COUNTED):
    """The groups of the noise at top that the estimate counts."""
    kept = {group: density for group, density in groups.items() if group in counted}
    if not kept:
        raise BenchError("the noise at top has no group that acts through top alone")
    return kept


def top_densities(folder, points):
    """Noise density at top (V^2/Hz) of each group, averaged over the points, its frequencies, and
    the count of components left out."""
    grid, groups, missing = None, {}, 0
    for k in range(points):
        vectors = read_raw(folder / f"noise_top{k}.raw", allow_nan=True)
        f = vectors.get("frequency")
        if f is None or np.any(np.isnan(f)):
            raise BenchError(f"noise_top{k}.raw lacks the frequency")
        if grid is None:
            grid = f
        elif f.size != grid.size or not np.allclose(f, grid, rtol=1e-9):
            raise BenchError(f"noise_top{k}.raw has another frequency grid")
        densities, left = device_densities(vectors)
        missing += left
        for device, (density, _) in densities.items():
            group = group_of(device)
            groups[group] = groups.get(group, 0.0) + density / points
    if grid is None or grid.size < 2 or grid[0] > FLICKER_F * 1.0001 or grid[-1] < OFFSET:
        raise BenchError("the noise at top does not cover 10 kHz to 1 MHz")
    return grid, groups, missing


def run_top(corner, code, vtune, frozen, name="noise_top"):
    """Noise at top at TOP_POINTS of the frozen points, spread evenly, by group."""
    indices = top_point_indices(len(frozen["outp"]))
    values = {key: value * corner.vdd for key, value in band_levels(code).items()}
    values.update(vtune=f"{vtune:.4f}", points=top_commands(frozen, indices, corner.folder))
    # a spectrum left from an earlier run must not stand in for one that this run failed to write
    for stale in corner.folder.glob("noise_top*.raw"):
        stale.unlink()
    corner.run("noise_top.sp", name, values, timeout=1800)
    return top_densities(corner.folder, len(indices))


def run_pump(corner, vtune, name="noise_pump"):
    """Current noise (A^2/Hz) of the pump with both sources on, against frequency."""
    corner.run("noise_pump.sp", name, {"vctrl": f"{vtune:.4f}", "name": name}, timeout=600)
    vectors = read_raw(corner.folder / f"{name}.raw")
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise BenchError(f"{name}.raw lacks the frequency or the output noise")
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2


def subckt_devices(text, name):
    """Devices of a subcircuit in a netlist, each with its terminals, and the subcircuit's ports."""
    ports, lines = subckt_lines(text, name)
    devices = {}
    for line in lines:
        fields = [field for field in line.lower().split() if "=" not in field]
        if fields[0][0] in "rcl":
            devices[fields[0]] = fields[1:3]
        elif fields[0][0] == "x":
            devices[fields[0]] = fields[1:-1]
    return devices, [port.lower() for port in ports]


def subckt_nodes(text, name):
    """Inner nodes of a subcircuit in a netlist: every net of its devices that is not a port."""
    devices, ports = subckt_devices(text, name)
    nodes = {node for terminals in devices.values() for node in terminals} - set(ports) - {"0"}
    if not nodes:
        raise BenchError(f"subcircuit {name} has no inner node")
    return sorted(nodes)


def channel_terminals(terminals):
    # a transistor's drain and source, both ends of a resistor or a capacitor
    return [terminals[0], terminals[2]] if len(terminals) == 4 else terminals[:2]


def stage_devices(devices, node, stops):
    """Devices channel-connected to a node through drains, sources, resistors and capacitors, short of
    the supplies and of the nodes in stops."""
    found, queue, seen = set(), [node], {node}
    while queue:
        current = queue.pop()
        for device, terminals in devices.items():
            ends = channel_terminals(terminals)
            if current not in ends:
                continue
            found.add(device)
            for end in ends:
                if end not in seen and end not in SUPPLY_NETS and end not in stops:
                    seen.add(end)
                    queue.append(end)
    if not found:
        raise BenchError(f"no device drives {node}")
    return found


def local_name(node, prefix):
    return node[len(prefix):] if node.startswith(prefix) else node


def stage_points(points, devices, prefix):
    """Each point counts its own stage's devices alone, its input's noise being counted upstream, and
    knows the devices with a terminal on its node."""
    stops = {local_name(point["node"], prefix) for point in points}
    for point in points:
        node = local_name(point["node"], prefix)
        point["devices"] = stage_devices(devices, node, stops)
        point["touching"] = {device for device, terminals in devices.items() if node in terminals}
    return points


def crossing(time, value, level, direction, start, stop):
    """Last crossing of level in the given direction (1 rising, -1 falling) within [start, stop], and
    the slew there in V/s."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    above = value >= 0
    index = np.nonzero((above[:-1] != above[1:]) & (direction * (value[1:] - value[:-1]) > 0))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    inside = np.nonzero((times >= start) & (times <= stop))[0]
    if inside.size == 0:
        raise waveform.WaveformError(f"no {'rising' if direction > 0 else 'falling'} crossing of "
                                     f"{level:.3f} V between {start:.4g} and {stop:.4g} s")
    k = index[inside[-1]]
    slew = abs(value[k + 1] - value[k]) / (time[k + 1] - time[k])
    return float(times[inside[-1]]), float(slew)


def path_points(columns, path, level, start, stop):
    """Each node of a path at its crossing within [start, stop]: node, time and slew."""
    points = []
    for node, direction in path:
        if node not in columns:
            raise waveform.WaveformError(f"no waveform of {node}")
        at, slew = crossing(columns["time"], columns[node], level, direction, start, stop)
        points.append({"node": node, "time": at, "slew": slew})
    return points


def hold_lines(nodes):
    lines = []
    for k, node in enumerate(nodes):
        lines += [f"vhold{k} hold{k} 0 dc 0", f"lhold{k} hold{k} {node} 1k"]
    return "\n".join(lines)


def frozen_commands(columns, nodes, points, sources, source, folder, prefix):
    """Control lines that hold every node at each point's time and run .noise at its node."""
    lines = []
    for k, point in enumerate(points):
        for name, column in sources.items():
            lines.append(f"alter {name} dc = {np.interp(point['time'], columns['time'], columns[column]):.6f}")
        for index, node in enumerate(nodes):
            lines.append(f"alter vhold{index} dc = {np.interp(point['time'], columns['time'], columns[node]):.6f}")
        lines += [f"noise v({point['node']}) {source} {EDGE_SWEEP} 1", "setplot previous",
                  f"write {folder}/{prefix}{k}.raw", "destroy all"]
    return "\n".join(lines)


def band_power(f, density):
    """Integral of a density over its sweep, as a power law between neighbouring points."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.size < 2 or np.any(np.diff(f) <= 0) or f.size != density.size:
        raise ValueError("frequency grid must rise and match the density")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density is not finite and positive")
    total = 0.0
    for k in range(f.size - 1):
        f1, f2, s1, s2 = f[k], f[k + 1], density[k], density[k + 1]
        if s1 <= 0 or s2 <= 0 or abs(s1 - s2) <= 1e-9 * max(s1, s2):
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(total)


def block_density(vectors, prefixes, devices=None, touching=()):
    """Total and flicker density of the devices whose names hold one of the prefixes, all of them or
    those named in devices, and the number of NaN components left out.

    ngspice gives NaN for the channel noise of a device that is on with no drain-source voltage in the
    ff models at -40 C. That component alone is left out and counted for a device with no terminal on
    the frozen node (those in touching); any other NaN fails.
    """
    def device(name):
        prefix = next((prefix for prefix in prefixes if prefix in name), None)
        return None if prefix is None else name.split(prefix, 1)[1].split(".")[0]

    def channel(name):
        return name.endswith(".id") and device(name) not in touching

    densities, missing = device_densities(vectors, left_out=channel)
    chosen = [name for name in densities if device(name) is not None and (devices is None or device(name) in devices)]
    if not chosen:
        raise BenchError(f"no device of {', '.join(prefixes)} in the noise spectrum")
    total = sum(densities[name][0] for name in chosen)
    flicker = sum(densities[name][1] for name in chosen)
    return total, flicker, missing


def log_interp(x, f, density):
    density = np.asarray(density, dtype=float)
    if np.all(density > 0):
        return float(np.exp(np.interp(np.log(x), np.log(f), np.log(density))))
    return float(np.interp(np.log(x), np.log(f), density))


def edge_noise(f, total, flicker, slew, swing):
    """Timing noise of one node at its crossing from its frozen noise density: the white variance
    (s^2) and the flicker's timing density at FLICKER_F times FLICKER_F (s^2), so S_t(f) = that / f.

    A node integrates its noise current only over its transition, t_e = swing / slew, so its frozen
    density is held below f_e = 1 / (pi^2 t_e) at no more than its level there. For a capacitive node
    that gives exactly the variance that a white current builds over t_e, S_i t_e / (2 C^2).
    """
    if not slew > 0 or not swing > 0:
        raise ValueError(f"slew {slew:.3g} V/s and swing {swing:.3g} V must be positive")
    f = np.asarray(f, dtype=float)
    total = np.asarray(total, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if f.size < 2 or f.size != total.size or f.size != flicker.size:
        raise ValueError("frequency grid must match the densities")
    if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))) or np.any(total < 0) or np.any(flicker < 0):
        raise ValueError("noise density is not finite and positive")
    edge = 1 / (np.pi ** 2 * swing / slew)
    if not f[0] <= FLICKER_F < edge <= f[-1]:
        raise ValueError(f"sweep {f[0]:.3g} to {f[-1]:.3g} Hz does not hold {FLICKER_F:g} Hz and the edge's "
                         f"{edge:.3g} Hz")
    white = np.clip(total - flicker, 0.0, None)
    at_edge = log_interp(edge, f, white)
    grid = np.union1d(f, [edge])
    held = np.array([log_interp(x, f, white) for x in grid])
    held = np.where(grid < edge, np.minimum(held, at_edge), held)
    slow = log_interp(FLICKER_F, f, flicker) * min(1.0, at_edge / log_interp(FLICKER_F, f, white))
    return band_power(grid, held) / slew ** 2, slow * FLICKER_F / slew ** 2


def path_noise(folder, prefix, points, prefixes, swing):
    """Sum over a path's frozen points of each node's timing noise, and the NaN components left out.

    A point counts the devices in its 'devices' of the first prefix, or every device of the prefixes
    without them.
    """
    variance, flicker, missing = 0.0, 0.0, 0
    for k, point in enumerate(points):
        vectors = read_raw(folder / f"{prefix}{k}.raw", allow_nan=True)
        if "frequency" not in vectors or np.any(np.isnan(vectors["frequency"])):
            raise BenchError(f"{prefix}{k}.raw lacks the frequency")
        devices = point.get("devices")
        total, slow, left = block_density(vectors, prefixes if devices is None else prefixes[:1], devices,
                                          point.get("touching", ()))
        white, fl = edge_noise(vectors["frequency"], total, slow, point["slew"], swing)
        point.update(white_s2=white, flicker_s2=fl)
        variance += white
        flicker += fl
        missing += left
    return loop_noise.EdgeNoise(sigma_s=float(np.sqrt(variance)), flicker_s2=flicker), missing


def buffer_noise(corner, columns, nodes, devices, before, period, name="noise_buffer"):
    """Timing noise of clk_out's rising edge, frozen at the last one before `before`.

    The slicer's output counts every device of the buffer and of the bias, because the noise of the
    input stage and of the slicer's bias reaches the edge through it.
    """
    level = corner.vdd / 2
    edge, _ = crossing(columns["time"], columns["clk_out"], level, 1, before - 2 * period, before)
    points = stage_points(path_points(columns, BUFFER_PATH, level, edge - period / 2, edge), devices, "xbuf.")
    points[0]["devices"] = None
    values = {"holds": hold_lines(nodes),
              "points": frozen_commands(columns, nodes, points, {"vp": "outp", "vn": "outn"}, "vp",
                                        corner.folder, "noise_buffer_point")}
    corner.run("noise_buffer.sp", name, values, timeout=900)
    return path_noise(corner.folder, "noise_buffer_point", points, ("xbuf.", "xbias."), corner.vdd) + (points,)


def detector_noise(corner, vtune, nodes, devices, name="noise_detector"):
    """Timing noise of the detector's two paths from the pins to the pump switch gates."""
    values = {"vctrl": f"{vtune:.4f}", "nodes": " ".join(f"v({node})" for node in ["ref_src", "div_src"] + nodes),
              "t_stop": f"{DETECTOR_STOP:.4e}", "t_max": f"{DETECTOR_STEP:.4e}", "name": name}
    corner.run("noise_detector.sp", name, values, timeout=900)
    columns = waveform.read_wrdata(corner.folder / f"{name}.txt", ["ref_src", "div_src"] + nodes)
    level = corner.vdd / 2
    points = []
    for side, path in DETECTOR_PATHS.items():
        pin, _ = crossing(columns["time"], columns[DETECTOR_PINS[side]], level, 1, DETECTOR_LAST_EDGE,
                          DETECTOR_STOP)
        node, direction = path[-1]
        out, _ = crossing(columns["time"], columns[node], level, direction, pin, pin + 0.4 / F_REF)
        points += [dict(point, side=side) for point in path_points(columns, path, level, pin - DETECTOR_LEAD, out)]
    stage_points(points, devices, "xpfd.")
    values = {"vctrl": f"{vtune:.4f}", "holds": hold_lines(nodes),
              "points": frozen_commands(columns, nodes, points, {"vref_src": "ref_src", "vdiv_src": "div_src"},
                                        "vref_src", corner.folder, "noise_detector_point")}
    corner.run("noise_detector_points.sp", f"{name}_points", values, timeout=900)
    return path_noise(corner.folder, "noise_detector_point", points, ("xpfd.",), corner.vdd) + (points,)


def header_temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", pathlib.Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"{header} sets no temperature")
    return float(match.group(1)) + 273.15


def oscillator_noise(tank, sources):
    """Phase-noise coefficients of each group of sources, L(f) = white / f^2 + flicker / f^3.

    The ISF is the Fourier fit through the kicks, taken at the frozen points' phases.
    """
    isf = fourier_fit(tank["isf_phases"], tank["isf"])(2 * np.pi * np.arange(PHASES) / PHASES)
    silent = np.zeros(PHASES)
    white, flicker = {}, {}
    for device, entry in sources.items():
        group = group_of(device)
        bands = {n: entry[n] for n in range(CARRIER_HARMONICS + 1)}
        white[group] = white.get(group, 0.0) + source_phase_noise(isf, bands, silent, tank["q_max"], 1.0)
        # flicker taken as 1/f from FLICKER_F
        slow = source_phase_noise(isf, {}, entry["flicker"], tank["q_max"], 1.0)
        flicker[group] = flicker.get(group, 0.0) + slow * FLICKER_F
    return isf, white, flicker


def to_db(value):
    return 10 * np.log10(value)


def estimate(corner, code, vtune, loop, pump_on_s=PUMP_ON_S, divider_delay_s=DIVIDER_DELAY_S):
    """Phase-noise and jitter estimate at the lock point (band code, vtune) for a Loop.

    The loop's filter.c3 must include the varactor load on vtune. Returns a dict of figures:
    pn_1mhz_dbc, fom_db and jitter_ps, each also by source, and the oscillator's own figures. The
    spectra go to phase_noise.csv in the run folder. A failed simulation or measurement raises
    BenchError, WaveformError or ValueError.
    """
    started = os.times()
    netlist = pathlib.Path(corner.netlist).read_text()
    buffer_devices, _ = subckt_devices(netlist, "brusk_outbuf")
    buffer_nodes = BUFFER_PORTS + [f"xbuf.{node}" for node in subckt_nodes(netlist, "brusk_outbuf")]
    columns, schedule, log = run_kicks(corner, code, vtune, buffer_nodes)
    tank = tank_figures(until(columns, schedule["kick_end"]), schedule["kicks"], KICK_CHARGE, coil_inductance(log),
                        corner.vdd)
    try:
        kick_phases_usable(tank["isf_phases"])
    except ClusteredKicks:
        # again, spaced for the frequency of the settled cycles before the kicks
        columns, schedule, log = run_kicks(corner, code, vtune, buffer_nodes, name="noise_isf_again",
                                           f_guess=tank["frequency"])
        tank = tank_figures(until(columns, schedule["kick_end"]), schedule["kicks"], KICK_CHARGE,
                            coil_inductance(log), corner.vdd)
        kick_phases_usable(tank["isf_phases"])
    if KICK_CHARGE > 0.01 * tank["q_max"]:
        raise BenchError(f"kick of {KICK_CHARGE:.3g} C is over 1 % of q_max {tank['q_max']:.3g} C")
    pushing, push_drift = push_figures(columns["time"], columns["outp"] - columns["outn"], schedule["t_push"], PUSH_V)
    top_hz_per_v, top_step = top_figures(columns["time"], columns["outp"] - columns["outn"], columns.get("top"),
                                         schedule["t_top"])
    isf_done = os.times()

    buffer, buffer_missing, buffer_points = buffer_noise(corner, columns, buffer_nodes, buffer_devices,
                                                         schedule["kicks"][0], tank["period"])
    buffer_done = os.times()
    detector_devices, _ = subckt_devices(netlist, "brusk_pfd")
    detector_nodes = DETECTOR_PORTS + [f"xpfd.{node}" for node in subckt_nodes(netlist, "brusk_pfd")]
    detector, detector_missing, detector_points = detector_noise(corner, vtune, detector_nodes, detector_devices)
    detector_done = os.times()

    sources, missing = run_points(corner, code, vtune, tank["frozen"], tank["frequency"])
    isf, white, flicker = oscillator_noise(tank, sources)
    points_done = os.times()
    top_frequency, top_density, top_missing = run_top(corner, code, vtune, tank["frozen"])
    top_done = os.times()
    top = loop_noise.TopNoise(frequency=top_frequency, density=counted_top(top_density), hz_per_v=top_hz_per_v)
    every_top = loop_noise.TopNoise(frequency=top_frequency, density=top_density, hz_per_v=top_hz_per_v)
    oscillator = loop_noise.Oscillator(white=white, flicker=flicker, top=top)
    pump_frequency, pump_density = run_pump(corner, vtune)
    inputs = loop_noise.Inputs(temperature_k=header_temperature(corner.header), pump_frequency=pump_frequency,
                               pump_density=pump_density, pump_on_s=pump_on_s,
                               f_ref=F_REF, divider_delay_s=divider_delay_s, vdd=corner.vdd,
                               buffer=buffer, detector=detector, pushing_hz_per_v=pushing)

    grid = loop_noise.jitter_grid()
    spectra = loop_noise.output_noise(loop, oscillator, inputs, grid)
    figures = {}
    pn = float(oscillator.ssb(OFFSET))
    figures["pn_1mhz_dbc"] = to_db(pn)
    figures["fom_db"] = to_db(pn) - 20 * np.log10(tank["frequency"] / OFFSET) + 10 * np.log10(tank["power"] / 1e-3)
    for group in sorted(white):
        figures[f"pn_1mhz_{group}_dbc"] = to_db(float(oscillator.ssb(OFFSET, group)))
    figures["pn_top_dbc"] = to_db(float(top.ssb(OFFSET)))
    figures["top_noise_nv"] = float(np.sqrt(top.density_at(OFFSET))) * 1e9
    left = [group for group in top_density if group not in top.density]
    if left:
        figures["pn_top_uncounted_dbc"] = to_db(sum(float(every_top.ssb(OFFSET, group)) for group in left))
    for group in sorted(top_density):
        figures[f"pn_top_{group}_dbc"] = to_db(float(every_top.ssb(OFFSET, group)))
        figures[f"top_noise_{group}_nv"] = float(np.sqrt(every_top.density_at(OFFSET, group))) * 1e9
    figures["jitter_ps"], figures["jitter_with_supply_ps"] = row_jitter(grid, spectra)
    vco = sum(spectrum for name, spectrum in spectra.items() if name.startswith("vco_"))
    figures["jitter_vco_ps"] = loop_noise.integrated_jitter(grid, vco, F_TARGET) * 1e12
    through_top = sum(spectrum for name, spectrum in spectra.items() if name.startswith("vco_top_"))
    figures["jitter_top_ps"] = loop_noise.integrated_jitter(grid, through_top, F_TARGET) * 1e12
    for name, spectrum in spectra.items():
        figures[f"jitter_{name}_ps"] = loop_noise.integrated_jitter(grid, spectrum, F_TARGET) * 1e12
    supply_alone = spectra["supply"] * (100e-9 / inputs.supply_v) ** 2
    figures["jitter_per_100nv_ps"] = loop_noise.integrated_jitter(grid, supply_alone, F_TARGET) * 1e12
    figures.update({
        "pushing_mhz_per_v": pushing / 1e6, "push_drift_mhz_per_us": push_drift / 1e12,
        "top_sensitivity_mhz_per_v": top_hz_per_v / 1e6, "top_step_mv": top_step * 1e3,
        "top_components_missing": float(top_missing), "points_cpu_s": cpu_between(detector_done, points_done),
        "top_noise_cpu_s": cpu_between(points_done, top_done),
        "supply_noise_nv": inputs.supply_v * 1e9,
        "buffer_edge_jitter_fs": buffer.sigma_s * 1e15, "detector_edge_jitter_fs": detector.sigma_s * 1e15,
        "buffer_flicker_fs2": buffer.flicker_s2 * 1e30, "detector_flicker_fs2": detector.flicker_s2 * 1e30,
        "buffer_components_missing": float(buffer_missing), "detector_components_missing": float(detector_missing),
        "isf_cpu_s": cpu_between(started, isf_done), "buffer_noise_cpu_s": cpu_between(isf_done, buffer_done),
        "detector_noise_cpu_s": cpu_between(buffer_done, detector_done),
    })
    for name, points in (("buffer", buffer_points), ("detector", detector_points)):
        for point in points:
            label = point["node"].split(".")[-1]
            figures[f"{name}_{label}_slew_v_per_ns"] = point["slew"] * 1e-9
            figures[f"{name}_{label}_jitter_fs"] = np.sqrt(point["white_s2"]) * 1e15
    figures.update({
        "vco_frequency_ghz": tank["frequency"] / 1e9, "amplitude_v": tank["amplitude"],
        "tank_capacitance_pf": tank["capacitance"] * 1e12, "q_max_pc": tank["q_max"] * 1e12,
        "kick_share_pct": 100 * KICK_CHARGE / tank["q_max"], "isf_rms": float(np.sqrt(np.mean(isf ** 2))),
        "isf_mean": float(np.mean(isf)), "isf_fit_residual_fs": tank["residual"] * 1e15,
        "vco_power_mw": tank["power"] * 1e3, "pump_on_ps": pump_on_s * 1e12,
        "divider_delay_ps": divider_delay_s * 1e12,
        "divider_edge_jitter_fs": loop_noise.divider_jitter(divider_delay_s, corner.vdd, inputs.temperature_k) * 1e15,
        "bank_switch_components_missing": missing,
        "reference_10khz_dbc": loop_noise.REFERENCE_DBC[0][1], "reference_floor_dbc": loop_noise.REFERENCE_DBC[1][1],
    })

    plot_grid = np.logspace(3, 8, 201)
    write_spectra(corner.folder / "phase_noise.csv", plot_grid, oscillator,
                  loop_noise.output_noise(loop, oscillator, inputs, plot_grid))
    figures["noise_cpu_s"] = cpu_between(started, os.times())
    return figures


def cpu_between(start, stop):
    return float(sum(stop[k] - start[k] for k in range(4)))


def write_spectra(path, f, oscillator, spectra):
    names = ["vco_free_running"] + list(spectra) + ["total"]
    columns = [oscillator.ssb(f)] + list(spectra.values()) + [sum(spectra.values())]
    with open(path, "w") as handle:
        handle.write("f_hz," + ",".join(f"{name}_dbc" for name in names) + "\n")
        for k, frequency in enumerate(f):
            handle.write(f"{frequency:.6e}," + ",".join(f"{to_db(column[k]):.3f}" for column in columns) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, help="band code at lock; searched when absent")
    parser.add_argument("--vtune", type=float, help="vtune at lock in V; from the band's sweep when absent")
    parser.add_argument("--kvco-mhz", type=float, help="oscillator gain at lock in MHz/V; from the sweep when absent")
    parser.add_argument("--icp-ua", type=float, help="pump current in uA; measured when absent")
    arguments = parser.parse_args()
    corner = Corner()

    from benches import blocks, plan
    code = arguments.band
    if code is None:
        code, _ = plan.search_band(corner, round(search_voltage(corner), 3))
    vtune, gain = arguments.vtune, arguments.kvco_mhz
    if vtune is None or gain is None:
        band = plan.measure_band(corner, code, LOCK_LEVELS)
        found, slope = plan.lock_point(LOCK_LEVELS, [band[level][0] for level in LOCK_LEVELS])
        vtune = found if vtune is None else vtune
        gain = slope / 1e6 if gain is None else gain
    if not VTUNE_WINDOW[0] <= vtune <= VTUNE_WINDOW[1]:
        raise BenchError(f"lock point {vtune:.3f} V lies outside the vtune window")
    icp = arguments.icp_ua * 1e-6 if arguments.icp_ua else 0.5 * sum(blocks.measure_pump(corner, vtune))

    loop = Loop(icp=icp, kvco_hz_per_v=gain * 1e6, divide=DIVIDE, filter=DESIGN_FILTER)
    print(f"band = {code}")
    print(f"vtune_lock_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {gain:.2f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print("phase noise and jitter are estimates from the ISF and .noise, with the stated reference, pump "
          "on-time and divider inputs", file=sys.stderr)
    for name, value in estimate(corner, code, vtune, loop).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, ValueError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
