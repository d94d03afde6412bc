import numpy as np
import pytest

from benches import noise, waveform
from benches.spice import BenchError
from model import noise as loop_noise
from model.linear import Filter, Loop

F0 = 2.4e9
AMPLITUDE = 1.5
INDUCTANCE = 2e-9
CAPACITANCE = 1 / ((2 * np.pi * F0) ** 2 * INDUCTANCE)
Q_MAX = CAPACITANCE * AMPLITUDE
FOUR_KT_1K = 4 * 1.380649e-23 * 300 / 1e3


SILENT_TOP = loop_noise.TopNoise(frequency=np.array([1e3, 1e9]), density={"feed": np.zeros(2)}, hz_per_v=0.0)


def true_isf(x):
    return 0.9 * np.cos(x - 0.6) + 0.2 * np.cos(3 * x)


def kicked_tank(charge=noise.KICK_CHARGE, sign=1.0):
    """Differential tank with a slow drift in frequency and a phase step at every kick."""
    kicks = noise.kick_schedule()
    time = np.arange(0, kicks[-1] + 12 / F0, 0.5e-12)
    phase = 2 * np.pi * F0 * time * (1 + 2e-4 * time / time[-1])
    steps = np.zeros(kicks.size)
    for k, kick in enumerate(kicks):
        at = np.interp(kick, time, phase)
        steps[k] = sign * true_isf(at % (2 * np.pi)) * charge / Q_MAX
        phase = phase + np.where(time >= kick, steps[k], 0.0)
    tank = AMPLITUDE * np.sin(phase)
    columns = {"time": time, "outp": 0.9 + tank / 2, "outn": 0.9 - tank / 2, "supply": np.full(time.size, -4e-3)}
    for node in noise.FROZEN_NODES:
        columns[node] = np.full(time.size, 0.5)
    return columns, kicks


def test_isf_from_kicks_of_a_known_tank():
    columns, kicks = kicked_tank()
    tank = noise.tank_figures(columns, kicks, noise.KICK_CHARGE, INDUCTANCE, 1.8)
    assert tank["amplitude"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert tank["q_max"] == pytest.approx(Q_MAX, rel=2e-3)
    assert tank["power"] == pytest.approx(7.2e-3, rel=1e-6)
    assert tank["isf"] == pytest.approx(true_isf(tank["isf_phases"]), abs=0.03)
    assert np.ptp(tank["isf_phases"]) > 1.8 * np.pi


def test_isf_follows_the_sign_of_the_kick():
    columns, kicks = kicked_tank(sign=-1.0)
    tank = noise.tank_figures(columns, kicks, noise.KICK_CHARGE, INDUCTANCE, 1.8)
    assert tank["isf"] == pytest.approx(-true_isf(tank["isf_phases"]), abs=0.03)


def test_crossings_later_mean_a_phase_lag():
    period = 1 / F0
    assert noise.isf_from_steps([1e-15], period, 1e-15, 1e-12)[0] == pytest.approx(-2 * np.pi * 1e-15 / period * 1e3)


def test_frozen_points_start_at_a_rising_crossing():
    columns, kicks = kicked_tank()
    frozen = noise.tank_figures(columns, kicks, noise.KICK_CHARGE, INDUCTANCE, 1.8)["frozen"]
    tank = frozen["outp"] - frozen["outn"]
    expected = AMPLITUDE * np.sin(2 * np.pi * np.arange(noise.PHASES) / noise.PHASES)
    assert tank == pytest.approx(expected, abs=0.02)


def test_white_source_with_a_sine_isf():
    phases = 2 * np.pi * np.arange(noise.PHASES) / noise.PHASES
    density = np.full(noise.PHASES, FOUR_KT_1K)
    bands = {n: density for n in range(6)}
    value = noise.source_phase_noise(np.sin(phases), bands, np.zeros(noise.PHASES), 1e-12, 1e6)
    # 0.5 * 4kT/1k / (2 * (1 pC)^2 * (2 pi 1 MHz)^2) by hand
    assert 10 * np.log10(value) == pytest.approx(-129.79, abs=0.01)


def test_source_on_half_the_cycle_gives_half_the_noise():
    phases = 2 * np.pi * np.arange(noise.PHASES) / noise.PHASES
    isf = np.cos(phases)
    zero = np.zeros(noise.PHASES)
    full = {n: np.full(noise.PHASES, FOUR_KT_1K) for n in range(15)}
    half = {n: np.where(np.cos(phases) > 0, FOUR_KT_1K, 0.0) for n in range(15)}
    gated = noise.source_phase_noise(isf, half, zero, 1e-12, 1e6)
    assert 10 * np.log10(gated / noise.source_phase_noise(isf, full, zero, 1e-12, 1e6)) == pytest.approx(-3.01, abs=0.05)


def test_oscillator_coefficients_give_the_phase_noise_at_an_offset():
    phases = 2 * np.pi * np.arange(noise.PHASES) / noise.PHASES
    tank = {"isf_phases": phases, "isf": np.sin(phases), "q_max": 1e-12}
    entry = {n: np.full(noise.PHASES, FOUR_KT_1K) for n in range(noise.CARRIER_HARMONICS + 1)}
    entry["flicker"] = np.full(noise.PHASES, 1e-20) * (1 + np.sin(phases)) ** 2
    _, white, flicker = noise.oscillator_noise(tank, {"onoise.m.xvco.xcore.xmt1.m": entry})
    assert 10 * np.log10(white["tail"] / 1e12) == pytest.approx(-129.79, abs=0.01)
    # mean of sin * 1e-10 (1 + sin) is 0.5e-10, at 10 kHz and falling as 1/f to 1 MHz
    expected = (0.5e-10) ** 2 * 1e-2 / (2e-24 * (2 * np.pi * 1e6) ** 2)
    assert flicker["tail"] / 1e18 == pytest.approx(expected, rel=1e-3)


def test_flicker_reaches_the_phase_through_the_mean_of_the_effective_isf():
    phases = 2 * np.pi * np.arange(noise.PHASES) / noise.PHASES
    isf = np.cos(phases)
    gated = np.where(np.cos(phases) > 0, 1e-22, 0.0)
    zero = {n: np.zeros(noise.PHASES) for n in range(6)}
    value = noise.source_phase_noise(isf, zero, gated, 1e-12, 1e6)
    mean = np.mean(isf * np.sqrt(gated))
    assert value == pytest.approx(mean ** 2 / (2e-24 * (2 * np.pi * 1e6) ** 2), rel=1e-9)
    assert noise.source_phase_noise(isf, zero, np.full(noise.PHASES, 1e-22), 1e-12, 1e6) < 1e-6 * value


def test_jitter_of_a_flat_spectrum():
    grid = loop_noise.jitter_grid()
    # -100 dBc/Hz from 10 kHz to 20 MHz: sqrt(2 * 1e-10 * 19.99e6) / (2 pi 2.4 GHz)
    assert loop_noise.integrated_jitter(grid, np.full(grid.size, 1e-10), 2.4e9) == pytest.approx(4.1935e-12, rel=1e-4)


def test_jitter_band_must_be_covered():
    grid = np.logspace(5, 7, 100)
    with pytest.raises(ValueError):
        loop_noise.integrated_jitter(grid, np.full(grid.size, 1e-10), 2.4e9)
    grid = loop_noise.jitter_grid()
    with pytest.raises(ValueError):
        loop_noise.integrated_jitter(grid, np.full(grid.size, np.nan), 2.4e9)


def loop_and_inputs(density=1e-22):
    loop = Loop(icp=150e-6, kvco_hz_per_v=180e6, divide=24, filter=noise.DESIGN_FILTER)
    frequency = np.logspace(3, 11, 81)
    inputs = loop_noise.Inputs(temperature_k=300.0, pump_frequency=frequency,
                               pump_density=np.full(frequency.size, density), pump_on_s=200e-12,
                               divider_delay_s=400e-12, buffer=loop_noise.EdgeNoise(100e-15),
                               detector=loop_noise.EdgeNoise(300e-15), pushing_hz_per_v=-300e6)
    return loop, inputs


def test_reference_and_pump_in_band():
    loop, inputs = loop_and_inputs()
    oscillator = loop_noise.Oscillator(white={"coil": 1e-2}, flicker={}, top=SILENT_TOP)
    spectra = loop_noise.output_noise(loop, oscillator, inputs, np.array([10e3, 100e6]))
    assert 10 * np.log10(spectra["reference"][0]) == pytest.approx(-145 + 20 * np.log10(24), abs=0.05)
    # a flat on-state spectrum folds to duty times itself
    assert loop_noise.pump_density(inputs, np.array([1e4]))[0] == pytest.approx(0.02 * 1e-22, rel=0.02)
    assert spectra["pump"][0] == pytest.approx(0.5 * 0.02e-22 * (2 * np.pi / 150e-6) ** 2 * 576, rel=0.03)
    # far outside the loop the oscillator is free-running and the inputs are gone
    assert spectra["vco_coil"][1] == pytest.approx(1e-2 / 100e6 ** 2, rel=0.01)
    assert spectra["reference"][1] < 1e-3 * loop_noise.reference_ssb(100e6) * 576


def test_resistor_transfers_at_the_limits():
    loop_filter = Filter(c1=1e-12, r1=8e3, c2=200e-12, r3=400.0, c3=5e-12)
    from_r1, from_r3 = loop_noise.resistor_transfers(loop_filter, np.array([1.0, 1e12]))
    # near DC each noise voltage splits over the capacitors in series with it
    assert abs(from_r1[0]) == pytest.approx(200 / 206, rel=1e-3)
    assert abs(from_r3[0]) == pytest.approx(201 / 206, rel=1e-3)
    assert abs(from_r1[1]) < 1e-3 and abs(from_r3[1]) < 1e-3


def test_pump_needs_its_spectrum():
    loop, inputs = loop_and_inputs()
    with pytest.raises(ValueError):
        loop_noise.pump_density(loop_noise.Inputs(temperature_k=300.0), np.array([1e6]))
    with pytest.raises(ValueError):
        loop_noise.pump_density(loop_and_inputs(density=0.0)[1], np.array([1e6]))


RAW_HEAD = ("Title: x\nPlotname: {plot}\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
            "\t0\tfrequency\tfrequency\n\t1\tonoise_r1\tvoltage-density\nValues:\n 0\t1e4\n")


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text(RAW_HEAD.format(plot="Noise Spectral Density Curves") + "\t4.0e-12\n")
    assert noise.read_raw(path)["onoise_r1"][0] == pytest.approx(4e-12)


@pytest.mark.parametrize("plot, tail", [("Noise Spectral Density Curves", ""),
                                        ("Noise Spectral Density Curves", "\tnan\n"),
                                        ("Noise Spectral Density Curves", "\tfour\n"),
                                        ("Integrated Noise", "\t4.0e-12\n")])
def test_garbled_raw_file_fails(tmp_path, plot, tail):
    path = tmp_path / "point.raw"
    path.write_text(RAW_HEAD.format(plot=plot) + tail)
    with pytest.raises(BenchError):
        noise.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BenchError):
        noise.read_raw(tmp_path / "missing.raw")


def test_device_densities_split_flicker():
    vectors = {"frequency": np.array([1e4]), "onoise_spectrum": np.array([5.0]),
               "onoise.m.x1.m0": np.array([3.0]), "onoise.m.x1.m0.id": np.array([2.0]),
               "onoise.m.x1.m0.1overf": np.array([np.sqrt(5.0)]),
               "onoise_r1": np.array([4.0]), "onoise_r1_thermal": np.array([4.0]), "onoise_r1_1overf": np.array([0.0])}
    densities, missing = noise.device_densities(vectors)
    assert missing == 0
    assert set(densities) == {"onoise.m.x1.m0", "onoise_r1"}
    assert densities["onoise.m.x1.m0"][0][0] == pytest.approx(9.0)
    assert densities["onoise.m.x1.m0"][1][0] == pytest.approx(5.0)
    assert densities["onoise_r1"][1][0] == pytest.approx(0.0)
    with pytest.raises(BenchError):
        noise.device_densities({"frequency": np.array([1e4]), "onoise_spectrum": np.array([1.0])})


def test_nan_noise_is_counted_in_a_bank_nfet_alone():
    switch = "onoise.m.xvco.xbank.xms0.msky130_fd_pr__nfet_01v8"
    vectors = {"onoise_spectrum": np.array([5.0]), switch: np.array([3.0]), switch + ".id": np.array([np.nan]),
               switch + ".rd": np.array([3.0])}
    densities, missing = noise.device_densities(vectors)
    assert missing == 1
    assert densities[switch][0][0] == pytest.approx(9.0)
    extracted = "onoise.m.xvco.xbank.x17.msky130_fd_pr__nfet_01v8"
    vectors = {"onoise_spectrum": np.array([5.0]), extracted: np.array([3.0]), extracted + ".id": np.array([np.nan])}
    assert noise.device_densities(vectors)[1] == 1
    inverter = "onoise.m.xvco.xbank.x3.msky130_fd_pr__pfet_01v8"
    vectors = {"onoise_spectrum": np.array([5.0]), inverter: np.array([3.0]), inverter + ".id": np.array([np.nan])}
    with pytest.raises(BenchError):
        noise.device_densities(vectors)
    pair = "onoise.m.xvco.xcore.xmn1.msky130_fd_pr__nfet_01v8"
    vectors = {"onoise_spectrum": np.array([5.0]), pair: np.array([3.0]), pair + ".id": np.array([np.nan])}
    with pytest.raises(BenchError):
        noise.device_densities(vectors)


def test_missing_log_lines_fail(tmp_path):
    with pytest.raises(BenchError):
        noise.coil_inductance("no such line\n")
    assert noise.coil_inductance(" inductance              2.04e-09\n") == pytest.approx(2.04e-9)
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.param vdd=1.8\n")
    with pytest.raises(BenchError):
        noise.header_temperature(header)


def test_too_few_kicks_or_crossings_fail():
    columns, kicks = kicked_tank()
    crossings, rising = noise.zero_crossings(columns["time"], columns["outp"] - columns["outn"])
    with pytest.raises(waveform.WaveformError):
        noise.phase_steps(crossings, rising, kicks[:3])
    with pytest.raises(waveform.WaveformError):
        noise.phase_steps(crossings[crossings < kicks[-2]], rising[crossings < kicks[-2]], kicks)


def test_groups():
    assert noise.group_of("onoise.m.xvco.xcore.xmt1.msky130_fd_pr__nfet_01v8") == "tail"
    assert noise.group_of("onoise.m.xvco.xcore.xmp2.msky130_fd_pr__pfet_01v8") == "pair"
    assert noise.group_of("onoise_r.xvco.xcoil.rser") == "coil"
    assert noise.group_of("onoise.m.xvco.xbank.xms4.msky130_fd_pr__nfet_01v8") == "bank"
    assert noise.group_of("onoise.m.xvco.xcore.xmvn.msky130_fd_pr__nfet_01v8") == "varactors"
    assert noise.group_of("onoise.m.xbias.xmbn1.msky130_fd_pr__nfet_01v8") == "bias"
    assert noise.group_of("onoise.m.xbuf.xm1.msky130_fd_pr__nfet_01v8") == "other"


def kick_phases_at(kicks, frequency):
    return 2 * np.pi * np.mod(kicks * frequency, 1.0)


def test_kicks_spread_at_the_guessed_frequency_and_cluster_at_a_simple_ratio():
    kicks = noise.kick_schedule()
    assert noise.kick_phases_usable(kick_phases_at(kicks, 2.4e9)) < 2.0
    # 9.618 cycles of 2.4 GHz are 9.600 cycles of 2.3955 GHz: five phases for 28 kicks
    clustered = kick_phases_at(kicks, 2.3955e9)
    assert np.unique(np.round(clustered, 1)).size <= 6
    with pytest.raises(noise.ClusteredKicks):
        noise.kick_phases_usable(clustered)
    again = noise.kick_schedule(f_guess=2.3955e9)
    assert noise.kick_phases_usable(kick_phases_at(again, 2.3955e9)) < 2.0


def test_too_few_kick_phases_fail():
    with pytest.raises(noise.ClusteredKicks):
        noise.kick_phases_usable(np.linspace(0, 6, 10))
    with pytest.raises(noise.ClusteredKicks):
        noise.kick_phases_usable(np.array([0.1, 0.1, 2.0, 2.0, 4.0, 4.0, 1.0, 1.0, 3.0, 3.0, 5.0, 5.0]))
