"""Search voltage bench: the filter's search voltage over temperature, its current and its settling."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.spice import BenchError, Corner, lock_figures, search_voltage  # noqa: E402

TEMPERATURES = {"cold": -40, "room": 27, "hot": 125}
STARTS = {"low": 0.0, "high": 1.1}


def main():
    started = os.times()
    corner = Corner()
    for name, temperature in TEMPERATURES.items():
        figures = search_voltage(corner, temperature, figures=True)
        print(f"search_{name}_v = {figures['search']:.4f}")
        print(f"current_{name}_ua = {figures['current'] * 1e6:.1f}")

    # settling at the corner's own temperature, from either end of the vtune window
    for name, start in STARTS.items():
        figures = search_voltage(corner, start=start, figures=True)
        print(f"settle_from_{name}_us = {figures['settle'] * 1e6:.3f}")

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
