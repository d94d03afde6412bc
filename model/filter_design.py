"""Loop filter for a measured pump current and oscillator gain.

The reference filter (1 pF, 33 kohm, 50 pF, 10 kohm, 0.3 pF) gives a 2.2 MHz closed-loop bandwidth at
Icp * Kvco = 7 mA MHz/V. Scaling every impedance by the ratio of loop gains keeps G(s), so the
bandwidth and peaking stay. The varactors load vtune, so their capacitance is taken out of C3.
"""

import argparse
from dataclasses import replace

from model.linear import Filter, Loop, bandwidth_and_peaking, crossover

REFERENCE = Filter(c1=1e-12, r1=33e3, c2=50e-12, r3=10e3, c3=0.3e-12)
REFERENCE_GAIN = 150e-6 * 46.67e6


def scaled_filter(icp, kvco_hz_per_v, vtune_load):
    """Reference filter scaled to the loop gain, with C3 less the load on vtune (never below zero)."""
    ratio = icp * kvco_hz_per_v / REFERENCE_GAIN
    scaled = Filter(c1=REFERENCE.c1 * ratio, r1=REFERENCE.r1 / ratio, c2=REFERENCE.c2 * ratio,
                    r3=REFERENCE.r3 / ratio, c3=REFERENCE.c3 * ratio)
    if vtune_load >= scaled.c3:
        # keep the third pole where it was by shrinking R3 against the load alone
        return replace(scaled, r3=scaled.r3 * scaled.c3 / vtune_load, c3=0.0), vtune_load
    return replace(scaled, c3=scaled.c3 - vtune_load), vtune_load


def report(icp, kvco_hz_per_v, filter_, vtune_load):
    loaded = replace(filter_, c3=filter_.c3 + vtune_load)
    loop = Loop(icp=icp, kvco_hz_per_v=kvco_hz_per_v, divide=24, filter=loaded)
    fc, margin = crossover(loop)
    bandwidth, peaking = bandwidth_and_peaking(loop)
    return {"crossover_mhz": fc / 1e6, "margin_deg": margin, "bandwidth_mhz": bandwidth / 1e6,
            "peaking_db": peaking}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--icp-ua", type=float, required=True)
    parser.add_argument("--kvco-mhz", type=float, required=True, help="oscillator gain at lock, MHz/V")
    parser.add_argument("--load-pf", type=float, default=0.0, help="varactor load on vtune, pF")
    arguments = parser.parse_args()
    icp, kvco, load = arguments.icp_ua * 1e-6, arguments.kvco_mhz * 1e6, arguments.load_pf * 1e-12

    filter_, load = scaled_filter(icp, kvco, load)
    print(f"c1 = {filter_.c1 * 1e12:.3f} pF, r1 = {filter_.r1 / 1e3:.2f} kohm, c2 = {filter_.c2 * 1e12:.2f} pF, "
          f"r3 = {filter_.r3 / 1e3:.2f} kohm, c3 = {filter_.c3 * 1e12:.3f} pF (plus {load * 1e12:.3f} pF of varactor)")
    for gain in (0.7, 1.0, 1.3):
        figures = report(icp * gain, kvco, filter_, load)
        print(f"loop gain x{gain}: " + ", ".join(f"{key} {value:.2f}" for key, value in figures.items()))


if __name__ == "__main__":
    main()
