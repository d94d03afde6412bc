"""Filter bench: the loop's crossover and phase margin through brusk_lpf at the gain it was sized for."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.blocks import measure_filter  # noqa: E402
from benches.plan import DIVIDE  # noqa: E402
from benches.spice import BenchError, Corner, search_voltage  # noqa: E402
from model.linear import Loop, MeasuredTransimpedance, crossover  # noqa: E402

# design gain and load, as brusk_lpf's sizing comments give them: icp 148 ua and kvco 350 mhz/v
# measured at tt, with the varactors adding about 2.6 pf to c3. the measured gain and load at each
# corner are the model bench's, so this bench moves with the filter's own parts alone.
ICP_DESIGN = 148e-6
KVCO_DESIGN = 350e6
VARACTOR_LOAD = 2.6e-12

# the sweep runs 1 khz to 1 ghz; the ends are left out of the crossover search
GRID = (1e4, 5e8)


def design_margin(f, z_tune, icp=ICP_DESIGN, kvco=KVCO_DESIGN, divide=DIVIDE):
    """Crossover in Hz and phase margin in degrees of Icp * Kvco * Z(f) / (N * s)."""
    f = np.asarray(f, dtype=float)
    z_tune = np.asarray(z_tune, dtype=complex)
    keep = (f >= GRID[0]) & (f <= GRID[1])
    if np.count_nonzero(keep) < 2:
        raise BenchError("the filter sweep does not cover 10 khz to 500 mhz")
    loop = Loop(icp=icp, kvco_hz_per_v=kvco, divide=divide, filter=MeasuredTransimpedance(f, z_tune))
    try:
        return crossover(loop, f[keep])
    except ValueError as error:
        raise BenchError(f"filter: {error}") from error


def main():
    started = os.times()
    corner = Corner()
    vtune = search_voltage(corner)
    sweeps, hold = measure_filter(corner, vtune, [VARACTOR_LOAD])
    f, _, z_tune = sweeps[0]
    fc, margin = design_margin(f, z_tune)
    print(f"filter_phase_margin_deg = {margin:.2f}")
    print(f"filter_crossover_mhz = {fc / 1e6:.4f}")
    print(f"filter_vtune_v = {vtune:.4f}")
    finished = os.times()
    print(f"cpu_s = {finished.children_user - started.children_user + finished.children_system - started.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, OSError) as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
