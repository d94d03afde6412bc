"""Temperature drift bench: the band chosen at one temperature extreme must still reach 2.4 GHz at the other."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.loop import F_TARGET, search_band, measure_band  # noqa: E402
from benches.spice import SEARCH_RATIO, VTUNE_WINDOW, BenchError, Corner  # noqa: E402

COLD = -40
HOT = 125
NAMES = {COLD: "cold", HOT: "hot"}
LOW, HIGH = VTUNE_WINDOW


def main():
    corner = Corner()
    search = round(SEARCH_RATIO * corner.vdd, 3)
    margins = []
    for chosen, other in ((COLD, HOT), (HOT, COLD)):
        code, _ = search_band(corner, search, chosen)
        reach = measure_band(corner, code, [LOW, HIGH], other)
        low, high = reach[LOW][0], reach[HIGH][0]
        margin = min(high - F_TARGET, F_TARGET - low)
        margins.append(margin)
        print(f"band_{NAMES[chosen]} = {code}")
        print(f"f_{NAMES[other]}_low_ghz = {low / 1e9:.5f}")
        print(f"f_{NAMES[other]}_high_ghz = {high / 1e9:.5f}")
    print(f"drift_margin_mhz = {min(margins) / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, OSError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
