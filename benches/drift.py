"""Temperature drift bench: the band chosen at one temperature extreme must still reach 2.4 GHz at the other."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.plan import F_TARGET, search_band, measure_band  # noqa: E402
from benches.spice import VTUNE_WINDOW, BenchError, Corner, search_voltage  # noqa: E402

COLD = -40
HOT = 125
NAMES = {COLD: "cold", HOT: "hot"}
LOW, HIGH = VTUNE_WINDOW


def main():
    started = os.times()
    corner = Corner()
    search = {temperature: round(search_voltage(corner, temperature), 3) for temperature in (COLD, HOT)}
    for temperature, level in search.items():
        print(f"vtune_search_{NAMES[temperature]}_v = {level:.3f}")

    margins = []
    for chosen, other in ((COLD, HOT), (HOT, COLD)):
        code, _ = search_band(corner, search[chosen], chosen)
        reach = measure_band(corner, code, [LOW, HIGH], other)
        low, high = reach[LOW][0], reach[HIGH][0]
        margin = min(high - F_TARGET, F_TARGET - low)
        margins.append(margin)
        print(f"band_{NAMES[chosen]} = {code}")
        print(f"f_{NAMES[other]}_low_ghz = {low / 1e9:.5f}")
        print(f"f_{NAMES[other]}_high_ghz = {high / 1e9:.5f}")
    print(f"drift_margin_mhz = {min(margins) / 1e6:.2f}")

    finished = os.times()
    print(f"cpu_s = {finished.children_user - started.children_user + finished.children_system - started.children_system:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, OSError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
