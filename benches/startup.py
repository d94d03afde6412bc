"""Start-up bench: bias and oscillator from power-off with the sequencer's BIAS and VCO waits."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import waveform  # noqa: E402
from benches.plan import STEPS_PER_CYCLE  # noqa: E402
from benches.spice import BenchError, Corner, band_levels, search_voltage  # noqa: E402

T_BIAS = 200e-9
T_VCO = T_BIAS + 0.6e-6
T_KICK_OFF = T_VCO + 0.5e-6
T_STOP = T_KICK_OFF + 100e-9
RESET_BAND = 16
F_HIGHEST = 2.66e9


def settling_time(time, value, start, stop, tolerance):
    """Time after start from which value stays within tolerance (relative) of its value at stop."""
    final = float(np.interp(stop, time, value))
    window = (time >= start) & (time <= stop)
    outside = np.nonzero(np.abs(value[window] - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return 0.0
    return float(time[window][outside[-1]] - start)


def envelope_start(time, tank, start, fraction, final):
    """First time after start at which |tank| reaches fraction of the final amplitude."""
    after = np.nonzero((time > start) & (np.abs(tank) >= fraction * final))[0]
    if after.size == 0:
        raise BenchError(f"the tank never reaches {fraction:.0%} of {final:.3f} V")
    return float(time[after[0]] - start)


def largest_pair(columns, terminals, start):
    """Largest voltage between any two of the named terminals (and vss) after start, and the pair."""
    time = columns["time"]
    after = time >= start
    if not after.any():
        raise BenchError(f"no samples after {start:.4g} s")
    missing = [name for name in terminals if name not in columns]
    if missing:
        raise BenchError(f"no waveform for {missing}")
    levels = {name: np.asarray(columns[name])[after] for name in terminals}
    levels["vss"] = np.zeros(int(after.sum()))
    names = sorted(levels)
    worst = (-1.0, None)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            peak = float(np.max(np.abs(levels[first] - levels[second])))
            if peak > worst[0]:
                worst = (peak, (first, second))
    return worst


def deck_values(search, t_bias, t_vco, t_kick_off, t_stop, t_max):
    """Fields of the start-up deck: the reset band, vtune at the search voltage and the edge times."""
    values = {key: ("vbench" if level else "low") for key, level in band_levels(RESET_BAND).items()}
    values.update(search=f"{search:.3f}", t_bias=f"{t_bias:.4e}", t_bias_edge=f"{t_bias + 100e-12:.4e}",
                  t_vco=f"{t_vco:.4e}", t_vco_edge=f"{t_vco + 100e-12:.4e}", t_kick_off=f"{t_kick_off:.4e}",
                  t_kick_off_edge=f"{t_kick_off + 100e-12:.4e}", t_stop=f"{t_stop:.4e}", t_max=f"{t_max:.4e}")
    return values


def main():
    started = os.times()
    corner = Corner()
    values = deck_values(search_voltage(corner), T_BIAS, T_VCO, T_KICK_OFF, T_STOP,
                         1 / (F_HIGHEST * STEPS_PER_CYCLE))
    corner.run("startup.sp", "startup", values, timeout=3600)
    columns = waveform.read_wrdata(corner.folder / "startup.txt", ["tank", "vb", "vmid", "icp"])
    time = columns["time"]

    bias_settle = settling_time(time, columns["icp"], T_BIAS, T_VCO, 0.01)
    late = time > T_STOP - 50e-9
    amplitude = 0.5 * (columns["tank"][late].max() - columns["tank"][late].min())
    before_release = (time > T_KICK_OFF - 50e-9) & (time < T_KICK_OFF)
    kicked = 0.5 * (columns["tank"][before_release].max() - columns["tank"][before_release].min())
    start = envelope_start(time, columns["tank"], T_VCO, 0.5, kicked)

    bank_names = [f"{kind}{bit}" for bit in range(5) for kind in ("dp", "dn", "on")]
    bank = waveform.read_wrdata(corner.folder / "startup_bank.txt", bank_names)
    stress = []
    for bit in range(5):
        stress.append(largest_pair(bank, [f"dp{bit}", f"dn{bit}", f"on{bit}"], T_VCO))
    worst_bit = max(range(5), key=lambda bit: stress[bit][0])

    print(f"icp_ua = {np.interp(T_VCO, time, columns['icp']) * 1e6:.2f}")
    print(f"vb_v = {np.interp(T_STOP, time, columns['vb']):.4f}")
    print(f"vmid_v = {np.interp(T_STOP, time, columns['vmid']):.4f}")
    print(f"bias_settle_us = {bias_settle * 1e6:.3f}")
    print(f"vco_start_ns = {start * 1e9:.2f}")
    print(f"amplitude_kick_v = {kicked:.3f}")
    print(f"amplitude_v = {amplitude:.3f}")
    print(f"bank_switch_stress_v = {stress[worst_bit][0]:.3f}")
    print(f"bank_switch_stress_bit = {worst_bit}")
    print("bank switch stress between {} and {}".format(*stress[worst_bit][1]))
    finished = os.times()
    print(f"cpu_s = {finished.children_user - started.children_user + finished.children_system - started.children_system:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, OSError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
