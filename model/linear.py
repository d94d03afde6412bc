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

    def transimpedance(self, s):
        """Pump current to vtune: C1 || (R1 + C2) || (R3 + C3), then the R3-C3 divider."""
        y_c1 = s * self.c1
        y_zero = 1.0 / (self.r1 + 1.0 / (s * self.c2))
        y_pole = 1.0 / (self.r3 + 1.0 / (s * self.c3))
        z_cp = 1.0 / (y_c1 + y_zero + y_pole)
        return z_cp / (1.0 + s * self.r3 * self.c3)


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
