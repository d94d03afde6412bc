"""Phase noise of the locked loop by source, and the jitter it integrates to."""

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
JITTER_BAND = (10e3, 20e6)

# stated reference input: -145 dBc/Hz at 10 kHz, falling 10 dB a decade to -155 dBc/Hz at 100 kHz
REFERENCE_DBC = ((10e3, -145.0), (100e3, -155.0))

# divider estimate
DIVIDER_EDGE_S = 30e-12
DIVIDER_NODE_F = 5e-15

# stated white noise on vdd (V/rtHz)
SUPPLY_NOISE_V = 100e-9


@dataclass(frozen=True)
class EdgeNoise:
    """Timing noise of a sampled edge: white rms sigma_s (s) and flicker, S_t(f) = flicker_s2 / f."""
    sigma_s: float
    flicker_s2: float = 0.0


@dataclass(frozen=True)
class TopNoise:
    """Noise density at the core's top node (V^2/Hz) of each group over its frequencies, and the
    oscillator's sensitivity to top (Hz/V)."""
    frequency: np.ndarray
    density: dict
    hz_per_v: float

    def density_at(self, f, group=None):
        """Density at f, log-log between the sweep's points and held at its ends."""
        frequency = np.asarray(self.frequency, dtype=float)
        if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise ValueError("noise at top needs a rising frequency grid")
        if not self.density:
            raise ValueError("noise at top lists no group")
        names = self.density if group is None else [group]
        total = 0.0
        for name in names:
            density = np.asarray(self.density[name], dtype=float)
            if density.shape != frequency.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
                raise ValueError(f"noise at top of {name} is not finite and positive")
            # a tiny floor keeps the logarithm of a silent group finite
            floor = np.maximum(density, 1e-60)
            total = total + np.exp(np.interp(np.log(f), np.log(frequency), np.log(floor)))
        return total

    def ssb(self, f, group=None):
        """Single-sideband phase noise (1/Hz) of the free-running oscillator from the noise at top."""
        if self.hz_per_v is None or not np.isfinite(self.hz_per_v):
            raise ValueError("sensitivity to top is not given")
        f = np.asarray(f, dtype=float)
        return 0.5 * self.hz_per_v ** 2 * self.density_at(f, group) / f ** 2


@dataclass(frozen=True)
class Oscillator:
    """Free-running phase noise of each source: L(f) = white / f^2 + flicker / f^3 (1/Hz) through the
    tank, and the noise at top through the tank's common mode (sources named top_<group>)."""
    white: dict
    flicker: dict
    top: TopNoise

    def sources(self):
        if self.top is None:
            raise ValueError("noise at top is not given")
        return list(self.white) + [f"top_{group}" for group in self.top.density]

    def ssb(self, f, source=None):
        f = np.asarray(f, dtype=float)
        names = self.sources() if source is None else [source]
        total = 0.0
        for name in names:
            if name.startswith("top_"):
                total = total + self.top.ssb(f, name.removeprefix("top_"))
            else:
                total = total + self.white[name] / f ** 2 + self.flicker.get(name, 0.0) / f ** 3
        return total


@dataclass(frozen=True)
class Inputs:
    """Noise entering the loop outside the oscillator."""
    temperature_k: float
    pump_frequency: np.ndarray = field(default_factory=lambda: np.array([]))
    pump_density: np.ndarray = field(default_factory=lambda: np.array([]))
    pump_on_s: float = 0.0
    f_ref: float = 100e6
    divider_delay_s: float = 0.0
    vdd: float = 1.8
    buffer: EdgeNoise = None
    detector: EdgeNoise = None
    pushing_hz_per_v: float = None
    supply_v: float = SUPPLY_NOISE_V


def reference_ssb(f):
    """The reference's stated single-sideband phase noise, linear (1/Hz)."""
    (f1, l1), (f2, l2) = REFERENCE_DBC
    f = np.asarray(f, dtype=float)
    slope = (l2 - l1) / np.log10(f2 / f1)
    level = np.where(f < f2, l1 + slope * np.log10(f / f1), l2)
    return 10 ** (level / 10)


def divider_jitter(delay, vdd, temperature, edge=DIVIDER_EDGE_S, node=DIVIDER_NODE_F):
    """Rms timing noise of one divider output edge.

    Every edge time along the chain's delay adds kT/C of noise at a node, turned into time by the
    slew vdd / edge, so sigma^2 = (delay / edge) * (kT / C) / (vdd / edge)^2.
    """
    if delay <= 0 or vdd <= 0:
        raise ValueError("divider delay and vdd must be positive")
    return float(np.sqrt(delay * edge * BOLTZMANN * temperature / node) / vdd)


def edge_ssb(edge, rate, f):
    """Single-sideband phase noise (1/Hz) of an edge sampled at `rate`.

    Each edge's white timing noise is independent of the next, so it spreads over the Nyquist band
    of the edges, L = (2 pi rate)^2 sigma^2 / rate. The flicker part is slow beside the rate and is
    sampled as it is.
    """
    if edge is None:
        raise ValueError("edge noise is not given")
    if not (np.isfinite(edge.sigma_s) and edge.sigma_s >= 0 and np.isfinite(edge.flicker_s2)
            and edge.flicker_s2 >= 0):
        raise ValueError(f"edge noise {edge} is not finite and positive")
    f = np.asarray(f, dtype=float)
    return (2 * np.pi * rate) ** 2 * (edge.sigma_s ** 2 / rate + 0.5 * edge.flicker_s2 / f)


def supply_ssb(pushing, density, f):
    """Single-sideband phase noise (1/Hz) of the free-running oscillator from white noise on vdd."""
    if pushing is None or not np.isfinite(pushing):
        raise ValueError("supply pushing is not given")
    if not (np.isfinite(density) and density >= 0):
        raise ValueError(f"supply noise {density} is not finite and positive")
    f = np.asarray(f, dtype=float)
    return 0.5 * (pushing * density) ** 2 / f ** 2


def resistor_transfers(loop_filter, f):
    """Open-loop gain from the noise voltage of R1 and of R3 to vtune."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z_c1 = 1 / (s * loop_filter.c1)
    z_zero = loop_filter.r1 + 1 / (s * loop_filter.c2)
    z_c3 = 1 / (s * loop_filter.c3)
    from_r1 = loop_filter.transimpedance(s) / z_zero
    z_pump = 1 / (1 / z_c1 + 1 / z_zero)
    from_r3 = z_c3 / (z_pump + loop_filter.r3 + z_c3)
    return from_r1, from_r3


def pump_density(inputs, f):
    """Pump current noise averaged over the reference cycle (A^2/Hz).

    The pump's sources reach vtune only while both are on, for t_on of each reference cycle. That
    gating, of duty d, folds the on-state noise near every harmonic k of f_ref down with weight
    (d sinc(pi k d))^2. The on-state spectrum is held at its last value above the sweep.
    """
    if inputs.pump_frequency.size < 2 or inputs.pump_on_s <= 0:
        raise ValueError("pump noise needs its spectrum and on-time")
    if np.any(inputs.pump_density <= 0) or not np.all(np.isfinite(inputs.pump_density)):
        raise ValueError("pump noise spectrum is not finite and positive")
    duty = inputs.pump_on_s * inputs.f_ref
    if not 0 < duty < 0.5:
        raise ValueError(f"pump on for {100 * duty:.1f} % of the cycle")
    log_f, log_density = np.log(inputs.pump_frequency), np.log(inputs.pump_density)

    def on_state(frequency):
        return np.exp(np.interp(np.log(frequency), log_f, log_density))

    harmonics = np.arange(1, int(np.ceil(20 / duty)) + 1)
    weights = np.sinc(harmonics * duty) ** 2
    folded = 2 * np.sum(weights * on_state(harmonics * inputs.f_ref))
    return duty ** 2 * (on_state(np.asarray(f, dtype=float)) + folded)


def output_noise(loop, oscillator, inputs, f):
    """Single-sideband phase noise at the oscillator output (1/Hz) of each source, closed loop."""
    f = np.asarray(f, dtype=float)
    h = loop.closed_loop(f)
    low_pass = np.abs(h) ** 2 * loop.divide ** 2
    high_pass = np.abs(1 - h) ** 2
    tuning = (loop.kvco_hz_per_v / f) ** 2
    from_r1, from_r3 = resistor_transfers(loop.filter, f)
    thermal = 4 * BOLTZMANN * inputs.temperature_k
    sigma = divider_jitter(inputs.divider_delay_s, inputs.vdd, inputs.temperature_k)

    result = {}
    for name in oscillator.sources():
        result[f"vco_{name}"] = oscillator.ssb(f, name) * high_pass
    result["pump"] = 0.5 * pump_density(inputs, f) * (2 * np.pi / loop.icp) ** 2 * low_pass
    result["r1"] = 0.5 * thermal * loop.filter.r1 * np.abs(from_r1) ** 2 * tuning * high_pass
    result["r3"] = 0.5 * thermal * loop.filter.r3 * np.abs(from_r3) ** 2 * tuning * high_pass
    result["divider"] = (2 * np.pi * inputs.f_ref * sigma) ** 2 / inputs.f_ref * np.ones_like(f) * low_pass
    result["reference"] = reference_ssb(f) * low_pass
    result["detector"] = edge_ssb(inputs.detector, inputs.f_ref, f) * low_pass
    result["buffer"] = edge_ssb(inputs.buffer, inputs.f_ref * loop.divide, f)
    result["supply"] = supply_ssb(inputs.pushing_hz_per_v, inputs.supply_v, f) * high_pass
    return result


def integrated_jitter(f, ssb, carrier, band=JITTER_BAND):
    """Rms jitter (s) of a single-sideband phase noise over the band, trapezoidal in f."""
    f = np.asarray(f, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if f.size != ssb.size or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("frequency grid must rise and match the spectrum")
    if f[0] > band[0] * 1.0001 or f[-1] < band[1] * 0.9999:
        raise ValueError("spectrum does not cover the jitter band")
    if not np.all(np.isfinite(ssb)) or np.any(ssb < 0):
        raise ValueError("spectrum is not finite and positive")
    inside = (f >= band[0] * 0.9999) & (f <= band[1] * 1.0001)
    grid, values = f[inside], ssb[inside]
    variance = 2 * np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(np.sqrt(variance) / (2 * np.pi * carrier))


def jitter_grid(band=JITTER_BAND, points_per_decade=200):
    decades = np.log10(band[1] / band[0])
    return np.logspace(np.log10(band[0]), np.log10(band[1]), int(round(decades * points_per_decade)) + 1)
