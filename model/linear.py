"""Linear loop: G(s) = Icp * Kvco * Z(s) / (N * s), closed loop H = G / (1 + G)."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Filter:
    c1: float
    r1: float
    c2: float
    r3: float
    c3: float

    def pump_impedance(self, s):
        """C1 || (R1 + C2) || (R3 + C3), seen by the pump."""
        y_c1 = s * self.c1
        y_zero = 1.0 / (self.r1 + 1.0 / (s * self.c2))
        y_pole = 1.0 / (self.r3 + 1.0 / (s * self.c3))
        return 1.0 / (y_c1 + y_zero + y_pole)

    def transimpedance(self, s):
        """Pump current to vtune: the pump node's impedance, then the R3-C3 divider."""
        return self.pump_impedance(s) / (1.0 + s * self.r3 * self.c3)


@dataclass(frozen=True)
class Loop:
    icp: float
    kvco_hz_per_v: float
    divide: int
    filter: Filter

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.kvco_hz_per_v * self.filter.transimpedance(s) / (self.divide * s)

    def closed_loop(self, f):
        g = self.open_loop(f)
        return g / (1.0 + g)


def frequency_grid(start=1e3, stop=1e9, points_per_decade=400):
    decades = np.log10(stop / start)
    return np.logspace(np.log10(start), np.log10(stop), int(decades * points_per_decade) + 1)


def crossover(loop, f=None):
    """Unity-gain frequency of G and the phase margin there, in degrees."""
    f = frequency_grid() if f is None else f
    magnitude = np.abs(loop.open_loop(f))
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("open-loop gain does not cross unity on the grid")
    k = below[0]
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    fc = float(np.exp(np.log(f[k - 1]) + fraction * (np.log(f[k]) - np.log(f[k - 1]))))
    margin = 180.0 + float(np.degrees(np.angle(loop.open_loop(fc))))
    return fc, margin


def bandwidth_and_peaking(loop, f=None):
    """Closed-loop -3 dB frequency and peaking in dB of |H| (H normalised to 1 at DC)."""
    f = frequency_grid() if f is None else f
    magnitude_db = 20.0 * np.log10(np.abs(loop.closed_loop(f)))
    peaking = max(0.0, float(magnitude_db.max()))
    below = np.nonzero(magnitude_db < -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("closed loop does not fall 3 dB on the grid")
    k = below[0]
    fraction = (magnitude_db[k - 1] + 3.0103) / (magnitude_db[k - 1] - magnitude_db[k])
    bandwidth = float(np.exp(np.log(f[k - 1]) + fraction * (np.log(f[k]) - np.log(f[k - 1]))))
    return bandwidth, peaking


@dataclass(frozen=True, eq=False)
class MeasuredTransimpedance:
    """Pump current to vtune from an .ac sweep, interpolated in log magnitude and phase over log f."""

    f_hz: np.ndarray
    z_ohm: np.ndarray

    def __post_init__(self):
        f = np.asarray(self.f_hz, dtype=float)
        z = np.asarray(self.z_ohm, dtype=complex)
        if f.ndim != 1 or f.size < 2 or f.shape != z.shape:
            raise ValueError("transimpedance needs matching frequency and impedance lists")
        if not np.all(np.isfinite(f)) or not np.all(np.isfinite(z)) or np.any(z == 0):
            raise ValueError("transimpedance holds a zero or a value that is not finite")
        if np.any(np.diff(f) <= 0) or f[0] <= 0:
            raise ValueError("transimpedance frequencies must rise from above zero")
        object.__setattr__(self, "f_hz", f)
        object.__setattr__(self, "z_ohm", z)

    def transimpedance(self, s):
        f = np.abs(np.asarray(s)) / (2 * np.pi)
        if np.any(f < self.f_hz[0] * (1 - 1e-9)) or np.any(f > self.f_hz[-1] * (1 + 1e-9)):
            raise ValueError(f"frequency outside the measured {self.f_hz[0]:.3g} to {self.f_hz[-1]:.3g} Hz")
        log_f = np.log(self.f_hz)
        magnitude = np.interp(np.log(f), log_f, np.log(np.abs(self.z_ohm)))
        phase = np.interp(np.log(f), log_f, np.unwrap(np.angle(self.z_ohm)))
        return np.exp(magnitude + 1j * phase)


def bandwidth_margin(bandwidth, low, high):
    """Ratio by which a bandwidth clears the nearer end of [low, high]; below 1 it misses."""
    return min(bandwidth / low, high / bandwidth)


def worst_bandwidth(bandwidths, low, high):
    """The bandwidth nearest a limit of the window, or furthest past one."""
    if len(bandwidths) == 0:
        raise ValueError("no bandwidth to choose from")
    return min(bandwidths, key=lambda bandwidth: bandwidth_margin(bandwidth, low, high))
