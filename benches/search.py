"""Search voltage bench: the filter's search voltage over temperature, its current and its settling."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.spice import BenchError, Corner, lock_figures, search_voltage  # noqa: E402

TEMPERATURES = {"cold": -40, "room": 27, "hot": 125}
STARTS = {"low": 0.0, "high": 1.1}

# reset values of the TIMING register, in reference cycles
BIAS_WAIT = 60
VCO_WAIT = 50
DECISION_WAIT = 10
REFERENCE_PERIOD = 10e-9

# en_bias rises one cycle after the sequencer leaves RESET and count_start 120 cycles later. the
# counter's synchroniser takes the base of the first count from the div_out edges two cycles before
# count_start, so the first count starts 1.18 us after en_bias rises.
FIRST_COUNT = (BIAS_WAIT + VCO_WAIT + DECISION_WAIT - 2) * REFERENCE_PERIOD


def precharge_margin(settle, first_count=FIRST_COUNT):
    """Time left before the first count after the slowest of the settling times, and its name."""
    if not settle:
        raise BenchError("no settling time to judge")
    slowest = max(settle, key=settle.get)
    return first_count - settle[slowest], slowest


def main():
    started = os.times()
    corner = Corner()
    for name, temperature in TEMPERATURES.items():
        figures = search_voltage(corner, temperature, figures=True)
        print(f"search_{name}_v = {figures['search']:.4f}")
        print(f"current_{name}_ua = {figures['current'] * 1e6:.1f}")

    # settling from en_bias rising at the corner's own temperature, from either end of the vtune window
    settle = {}
    for name, start in STARTS.items():
        settle[name] = search_voltage(corner, start=start, figures=True)["settle"]
        print(f"settle_from_{name}_us = {settle[name] * 1e6:.3f}")
    margin, slowest = precharge_margin(settle)
    print(f"precharge_margin_us = {margin * 1e6:.3f}")
    print(f"precharge margin set by the start from {slowest}")

    # hold low, from the top of the window
    figures = lock_figures(corner)
    print(f"lock_current_na = {figures['current'] * 1e9:.2f}")
    print(f"lock_vsearch_mv = {figures['vsearch'] * 1e3:.3f}")

    finished = os.times()
    print(f"cpu_s = {finished.children_user - started.children_user + finished.children_system - started.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, OSError) as error:
        print(f"search bench failed: {error}", file=sys.stderr)
        sys.exit(1)
