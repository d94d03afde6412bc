"""Power-down bench: supply current of brusk_pll with every logic input at its reset value."""

import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches.figures import FigureError, read_figures  # noqa: E402
from benches.spice import BenchError, Corner  # noqa: E402


def supply_current(log):
    """Current into the IP's vdd pin in amperes from the operating point's log. ngspice gives the
    branch current of a source flowing in at its positive node, so the current drawn is its negative."""
    current = -read_figures(log, ["supply_current_a"])["supply_current_a"]
    if current < 0:
        raise BenchError(f"the IP feeds {-current * 1e6:.3f} uA back into its supply")
    return current


def power_down_current(corner):
    log = corner.run("power_down.sp", "power_down", {}, timeout=600)
    return supply_current(log)


def processor_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    current = power_down_current(Corner())
    print(f"power_down_ua = {current * 1e6:.3f}")
    print(f"cpu_s = {processor_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FigureError, OSError) as error:
        print(f"power_down bench failed: {error}", file=sys.stderr)
        sys.exit(1)
