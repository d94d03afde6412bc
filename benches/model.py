"""Model bench: measures the blocks at the corner, writes parameters.json and runs the linear loop."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import noise, waveform  # noqa: E402
from benches.blocks import measure  # noqa: E402
from benches.plan import DIVIDE  # noqa: E402
from benches.spice import BenchError, Corner  # noqa: E402
from benches.sweep import Timer  # noqa: E402
from model.linear import Filter, Loop, bandwidth_margin, worst_bandwidth  # noqa: E402
from model.lock_time import lock_time  # noqa: E402

BANDWIDTH_WINDOW = (1.5e6, 3.0e6)


def worst_of(results):
    """Row figures over the points: the bandwidth nearest a limit, the largest peaking, the least margin."""
    results = list(results)
    bandwidth = worst_bandwidth([result["bandwidth"] for result in results], *BANDWIDTH_WINDOW)
    return bandwidth, max(result["peaking"] for result in results), min(result["margin"] for result in results)


def cpu_seconds(start):
    now = os.times()
    return (now.user - start.user) + (now.system - start.system) + (now.children_user - start.children_user) + \
        (now.children_system - start.children_system)


def noise_loop(parameters):
    """The linear loop at the lock point with the fitted filter, the varactor load in C3."""
    values = parameters["filter"]
    return Loop(icp=0.5 * (parameters["icp_up_a"] + parameters["icp_dn_a"]),
                kvco_hz_per_v=parameters["kvco_hz_per_v"], divide=DIVIDE,
                filter=Filter(c1=values["c1_f"], r1=values["r1_ohm"], c2=values["c2_f"], r3=values["r3_ohm"],
                              c3=values["c3_f"] + values["vtune_load_f"]))


def main():
    started = os.times()
    corner = Corner()
    timer = Timer()
    parameters, results, report = measure(corner, timer)
    print("\n".join(report))
    sys.stdout.flush()

    bandwidth, peaking, margin = worst_of(results.values())
    print(f"bandwidth_margin = {bandwidth_margin(bandwidth, *BANDWIDTH_WINDOW):.3f}")
    print(f"phase_margin_deg = {margin:.1f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"peaking_db = {peaking:.3f}")
    sys.stdout.flush()

    # noise estimates through the loop at the lock point
    estimate = noise.estimate(corner, parameters["band_lock"], parameters["vtune_lock_v"], noise_loop(parameters),
                              pump_on_s=parameters["pfd_reset_s"], divider_delay_s=parameters["divider_delay_s"])
    rows = ("pn_1mhz_dbc", "fom_db", "jitter_ps")
    for name in sorted(set(estimate) - set(rows)):
        if isinstance(estimate[name], float):
            print(f"{name} = {estimate[name]:.4g}")
    print(f"pn_1mhz_dbc = {estimate['pn_1mhz_dbc']:.2f}")
    print(f"fom_db = {estimate['fom_db']:.2f}")
    print(f"jitter_ps = {estimate['jitter_ps']:.4f}")
    sys.stdout.flush()

    # lock time from a cold start, closed around the logic
    timing = lock_time(parameters, folder=corner.folder / "lock_time")
    print(f"lock_closing_phase = {timing['closing_phase']:.4f}")
    print(f"lock_cpu_s = {timing['cpu_s']:.1f}")
    print(f"lock_time_us = {timing['lock_time_us']:.3f}")
    print(f"cpu_s = {cpu_seconds(started):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
