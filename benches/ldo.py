"""Regulator bench: level, loop gain, supply rejection, output noise and dropout of brusk_ldo with
brusk_vref and the oscillator's feed as its load."""

import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.noise import read_raw  # noqa: E402
from benches.spice import BenchError, Corner, subckt_lines  # noqa: E402

# the core's average draw at top, about 4 ma at 1.4 v
LOAD_W = 2.87

# the amplifier's input on the divider's tap, where the loop is broken for its gain
BREAK = "fb"

# vreg 1 % low marks dropout
DROPOUT_FALL = 0.01
DC_HIGH = 1.95
DC_LOW = 1.3

REJECTION_POINTS = {"1mhz": 1e6, "100mhz": 100e6}
NOISE_POINT = 1e6
CONTRIBUTORS = 5

# devices whose noise is the regulator's own
OWN = ("xldo.", "xvref.")


def read_value(log, name):
    """A value that the deck echoes as 'name = value'; a missing or garbled one fails."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, flags=re.M)
    if len(found) != 1:
        raise BenchError(f"the log holds {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError as error:
        raise BenchError(f"{name} is not a number: {found[0]!r}") from error
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def at_frequency(frequency, value, point):
    """Value at `point`, interpolated on log frequency and log value."""
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value, dtype=float)
    if not frequency[0] <= point <= frequency[-1]:
        raise BenchError(f"the sweep does not reach {point:.4g} Hz")
    if np.any(value <= 0):
        raise BenchError("a magnitude in the sweep is not positive")
    return float(10 ** np.interp(math.log10(point), np.log10(frequency), np.log10(value)))


def rejection_db(frequency, gain, point):
    """Supply rejection in dB at `point`, positive where vreg moves less than vdd."""
    return -20 * math.log10(at_frequency(frequency, gain, point))


def probed(text, name="brusk_ldo", node=BREAK):
    """brusk_ldo as brusk_ldo_probe, with a zero-volt source between the divider's tap and every
    transistor gate on it, so that the loop can be broken there for its gain."""
    ports, lines = subckt_lines(text, name)
    rewired = []
    gates = 0
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("x") and len(words) > 5 and "fet" in line and words[2] == node:
            words[2] = f"{node}_probe"
            gates += 1
        rewired.append(" ".join(words))
    if gates == 0:
        raise BenchError(f"no transistor gate on {node} in {name}")
    body = "\n".join(rewired)
    return (f".subckt {name}_probe {' '.join(ports)}\n{body}\n"
            f"vprobe {node}_probe {node} dc 0 ac 0\n.ends {name}_probe\n")


def middlebrook(voltage, current):
    """Loop gain from the voltage and the current injection ratios at one break."""
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    return (voltage * current - 1) / (voltage + current + 2)


def loop_gain(forward, back, into):
    """Loop gain from the two injections: forward and back are the voltages after and before the
    source with the source at 1 V, into the current that then enters the amplifier's side with 1 A
    injected at the break."""
    forward = np.asarray(forward, dtype=complex)
    back = np.asarray(back, dtype=complex)
    into = np.asarray(into, dtype=complex)
    if np.any(forward == 0) or np.any(into == 0):
        raise BenchError("an injection gave no response")
    return middlebrook(-back / forward, (1 - into) / into)


def phase_margin(frequency, gain):
    """Crossover frequency and phase margin in degrees of a loop gain that is positive at low
    frequency, at its first fall through unity."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if not np.all(np.isfinite(gain)):
        raise BenchError("the loop gain is not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise BenchError("the loop gain is below unity at the start of the sweep")
    if gain[0].real <= 0:
        raise BenchError("the loop gain is not positive at the start of the sweep")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise BenchError("the loop gain does not fall through unity within the sweep")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    low, high = index - 1, index
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    crossing = 10 ** (math.log10(frequency[low]) + share * (math.log10(frequency[high]) - math.log10(frequency[low])))
    margin = 180 + phase[low] + share * (phase[high] - phase[low])
    return float(crossing), float(margin)


def device_noise(vectors, point, own=OWN):
    """Noise density at `point` of each device whose name holds one of `own`, and their total."""
    if "frequency" not in vectors:
        raise BenchError("the noise spectrum has no frequency")
    frequency = np.asarray(vectors["frequency"], dtype=float).real
    names = [name for name in vectors if name not in ("frequency", "inoise_spectrum", "onoise_spectrum")]
    # a device's total has its parts beside it under longer names
    totals = [name for name in names if any(other.startswith(name + ".") or other.startswith(name + "_")
                                            for other in names)]
    densities = {}
    for name in totals:
        if any(prefix in name for prefix in own):
            values = np.asarray(vectors[name], dtype=float)
            if not np.all(np.isfinite(values)) or np.any(values < 0):
                raise BenchError(f"{name}: noise is not a finite density")
            densities[name] = at_frequency(frequency, np.maximum(values, 1e-30), point)
    if not densities:
        raise BenchError("the spectrum holds no device of the regulator")
    total = math.sqrt(sum(value ** 2 for value in densities.values()))
    return densities, total


def short_name(name):
    """xldo.xm2 from onoise.m.xldo.xm2.msky130_fd_pr__nfet_01v8_lvt."""
    parts = [part for part in name.split(".") if part.startswith("x")]
    if not parts:
        raise BenchError(f"no instance in {name}")
    return ".".join(parts)


def dropout(supply, output, nominal_supply, fall=DROPOUT_FALL):
    """Supply less output, and the supply, where the output first falls `fall` below its value at
    the nominal supply, going down from it."""
    supply = np.asarray(supply, dtype=float)
    output = np.asarray(output, dtype=float)
    order = np.argsort(supply)[::-1]
    supply, output = supply[order], output[order]
    if not supply[-1] < nominal_supply <= supply[0]:
        raise BenchError(f"the supply sweep does not cover {nominal_supply:.3f} V")
    nominal = float(np.interp(nominal_supply, supply[::-1], output[::-1]))
    limit = nominal * (1 - fall)
    below = np.nonzero((supply <= nominal_supply) & (output < limit))[0]
    if below.size == 0:
        raise BenchError(f"the output stays within {100 * fall:g} % down to {supply[-1]:.3f} V")
    index = below[0]
    if index == 0:
        raise BenchError("the output is already low at the top of the sweep")
    upper, lower = index - 1, index
    share = (output[upper] - limit) / (output[upper] - output[lower])
    at = supply[upper] + share * (supply[lower] - supply[upper])
    return float(at - limit), float(at)


def main():
    started = os.times()
    corner = Corner()
    probe = corner.folder / "ldo_probe.spice"
    probe.write_text(probed(pathlib.Path(corner.netlist).read_text()))
    values = dict(load_w=LOAD_W, dc_high=DC_HIGH, dc_low=DC_LOW, probe=probe, brk=BREAK)
    log = corner.run("ldo.sp", "ldo", values, timeout=600)
    vreg = read_value(log, "ldo_vreg_v")
    top = read_value(log, "ldo_top_v")
    supply_current = -read_value(log, "supply_current_a")

    voltage = waveform.read_wrdata(corner.folder / "ldo_voltage.txt", ["fr", "fi", "br", "bi"])
    current = waveform.read_wrdata(corner.folder / "ldo_current.txt", ["ir", "ii"])
    if len(current["time"]) != len(voltage["time"]) or np.any(current["time"] != voltage["time"]):
        raise BenchError("the two injections have different frequencies")
    gain = loop_gain(voltage["fr"] + 1j * voltage["fi"], voltage["br"] + 1j * voltage["bi"],
                     current["ir"] + 1j * current["ii"])
    crossover, margin = phase_margin(voltage["time"], gain)
    rejection = waveform.read_wrdata(corner.folder / "ldo_rejection.txt", ["vreg", "top"])
    sweep = waveform.read_wrdata(corner.folder / "ldo_dc.txt", ["vreg"])

    print(f"vreg_v = {vreg:.4f}")
    print(f"top_v = {top:.4f}")
    print(f"supply_ma = {1e3 * supply_current:.3f}")
    print(f"loop_gain_1khz_db = {20 * math.log10(at_frequency(voltage['time'], np.abs(gain), 1e3)):.2f}")
    print(f"loop_gain_1mhz_db = {20 * math.log10(at_frequency(voltage['time'], np.abs(gain), 1e6)):.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.2f}")
    print(f"phase_margin_deg = {margin:.1f}")
    for label, point in REJECTION_POINTS.items():
        print(f"rejection_{label}_db = {rejection_db(rejection['time'], rejection['vreg'], point):.2f}")
        print(f"rejection_top_{label}_db = {rejection_db(rejection['time'], rejection['top'], point):.2f}")
    for node in ("vreg", "top"):
        densities, total = device_noise(read_raw(corner.folder / f"ldo_noise_{node}.raw", allow_nan=True),
                                        NOISE_POINT)
        print(f"noise_{node}_1mhz_nv = {1e9 * total:.2f}")
        largest = sorted(densities.items(), key=lambda item: item[1], reverse=True)[:CONTRIBUTORS]
        print(f"largest at {node}, nV/rtHz at 1 MHz: " +
              ", ".join(f"{short_name(name)} {1e9 * value:.2f}" for name, value in largest))
    dropout_v, dropout_supply = dropout(sweep["time"], sweep["vreg"], corner.vdd)
    print(f"dropout_v = {dropout_v:.4f}")
    print(f"dropout_supply_v = {dropout_supply:.4f}")
    print(f"supply_margin_v = {corner.vdd - dropout_supply:.4f}")

    finished = os.times()
    print(f"cpu_s = {finished.children_user - started.children_user + finished.children_system - started.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, OSError) as error:
        print(f"ldo bench failed: {error}", file=sys.stderr)
        sys.exit(1)
