"""Writes parameters_tt.json from figures typed from the closed-loop bench at tt on the schematic."""

import json
import pathlib

import numpy as np

# band 17 against vtune, and six bands at the search voltage (GHz)
VTUNE = [0.3, 0.5, 0.54, 0.7, 0.9, 1.1]
BAND_17 = [2.34386, 2.38708, 2.39495, 2.42235, 2.44294, 2.44874]
AT_SEARCH = {15: 2.42826, 16: 2.41142, 17: 2.39495, 18: 2.37888, 20: 2.34742, 24: 2.28817}

SOURCE = (
    "Typed from the closed-loop bench's figures of the schematic at tt (band 17, search voltage "
    "0.540 V, Kvco 178.79 MHz/V, pump source 147.43 uA and sink 148.27 uA at one vtune, varactor load "
    "1.29 pF), the filter's drawn values, the start-up bench at tt (0.119 us, 23.91 ns) and the PFD's "
    "206 ps reset overlap at tt. The bands other than band 17 are band 17's varactor curve with each "
    "band's own capacitance added: 1/f^2 is offset by the bands measured at the search voltage, and "
    "by a straight line in the code fitted to them for the other codes. hold_resistance_ohm comes "
    "from the 0.27 us time constant of C2 through its own hold gate and the search divider in a run "
    "of the filter alone at tt (196 pF, so 1.4 kohm). "
    "divider_delay_s and divider_top_hz are not measured: the delay is an estimate of three TSPC "
    "stages and the top frequency is the divider's target, 1.2 times the highest band. charge_skew is "
    "not measured: it is the charge that the two pump currents give over the up and down pulses with "
    "the reset overlap, which is what the event model took before it read a measured curve. Written by "
    "tests/cases/parameters_tt.py.")


def tuning_table():
    inverse = {code: f ** -2 for code, f in AT_SEARCH.items()}
    codes = np.array(sorted(inverse))
    slope, intercept = np.polyfit(codes, [inverse[code] for code in codes], 1)
    base = np.array(BAND_17) ** -2
    rows = []
    for code in range(32):
        offset = inverse.get(code, intercept + slope * code) - inverse[17]
        rows.append([round(1e9 / np.sqrt(value + offset), 1) for value in base])
    return {"codes": list(range(32)), "vtune_v": VTUNE, "f_hz": rows}


def charge_curve(up, down, reset, skews=(-1e-9, 0.0, 1e-9)):
    """Up for the skew and the overlap, down for the overlap, or the other way round for a negative skew."""
    return [up * (max(skew, 0) + reset) - down * (max(-skew, 0) + reset) for skew in skews]


def parameters():
    return {
        "source": SOURCE,
        "corner": "tt",
        "vdd": 1.8,
        "temperature": 27.0,
        "f_ref_hz": 1e8,
        "divide": 24,
        "vtune_search_v": 0.540,
        "band_lock": 17,
        "vtune_lock_v": 0.5599,
        "kvco_hz_per_v": 178.79e6,
        "tuning": tuning_table(),
        "icp_up_a": 147.434e-6,
        "icp_dn_a": 148.271e-6,
        "icp_vtune": {"vtune_v": [0.5599], "up_a": [147.434e-6], "dn_a": [148.271e-6]},
        "charge_skew": {"vtune_v": 0.5599, "skew_s": [-1e-9, 0.0, 1e-9],
                        "charge_c": charge_curve(147.434e-6, 148.271e-6, 206e-12)},
        "filter": {"c1_f": 1.0e-12, "r1_ohm": 8.44e3, "c2_f": 196e-12, "r3_ohm": 404.0, "c3_f": 3.9e-12,
                   "vtune_load_f": 1.29e-12},
        "hold_resistance_ohm": 1.4e3,
        "pfd_reset_s": 206e-12,
        "divider_delay_s": 300e-12,
        "divider_top_hz": 3.2e9,
        "bias_settle_s": 0.119e-6,
        "vco_start_s": 23.91e-9,
    }


if __name__ == "__main__":
    path = pathlib.Path(__file__).with_name("parameters_tt.json")
    path.write_text(json.dumps(parameters(), indent=1) + "\n")
