import numpy as np
import pytest

from benches import noise, waveform
from benches.spice import BenchError
from benches.tuning import PUSH_SETTLE, PUSH_WINDOW
from model import noise as loop_noise

BOLTZMANN = 1.380649e-23
SWEEP = np.logspace(3, 11, 41)

NETLIST = """* cells
.subckt other a b vdd vss
xm1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt chain in out en vdd vss
xm1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ first
xm2 mid in vdd vdd
+ sky130_fd_pr__pfet_01v8 w=2 l=0.15
xr1 vdd tap vss sky130_fd_pr__res_high_po w=0.35 l=10
xc1 tap vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cw out vss 3f
* xm9 ghost in vss vss model
xm3 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends chain
"""


SILENT_TOP = loop_noise.TopNoise(frequency=np.array([1e3, 1e9]), density={"feed": np.zeros(2)}, hz_per_v=0.0)


def node_density(f, current=1e-23, capacitance=20e-15, resistance=1e7):
    """Noise voltage of a white current into a capacitor with a large resistor across it."""
    return current / ((2 * np.pi * f * capacitance) ** 2 + 1 / resistance ** 2)


def write_raw(path, f, vectors):
    names = ["frequency"] + list(vectors)
    lines = ["Title: x", "Plotname: Noise Spectral Density Curves", f"No. Variables: {len(names)}",
             f"No. Points: {len(f)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, frequency in enumerate(f):
        lines.append(f" {k}\t{frequency:.10e}")
        lines += [f"\t{np.sqrt(vectors[name][k]):.10e}" for name in vectors]
    path.write_text("\n".join(lines) + "\n")


def test_inner_nodes_of_a_subcircuit():
    assert noise.subckt_nodes(NETLIST, "chain") == ["mid", "tap"]


def test_missing_subcircuit_or_one_without_inner_nodes_fails():
    with pytest.raises(BenchError):
        noise.subckt_nodes(NETLIST, "nokit_chain")
    with pytest.raises(BenchError):
        noise.subckt_nodes(NETLIST, "other")


def test_crossing_time_and_slew_of_a_ramp():
    time = np.arange(0, 1e-9, 1e-12)
    value = np.clip((time - 200e-12) * 10e9, 0, 1.8)
    at, slew = noise.crossing(time, value, 0.9, 1, 0, 1e-9)
    assert at == pytest.approx(290e-12, abs=1e-15)
    assert slew == pytest.approx(10e9, rel=1e-6)
    with pytest.raises(waveform.WaveformError):
        noise.crossing(time, value, 0.9, -1, 0, 1e-9)


@pytest.mark.parametrize("direction, expected", [(1, 1.0e-9), (-1, 1.5e-9)])
def test_crossing_takes_the_last_in_its_direction(direction, expected):
    time = np.arange(0, 2e-9, 1e-12)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    at, slew = noise.crossing(time, value, 0.9, direction, 0.1e-9, 1.9e-9)
    assert at == pytest.approx(expected, abs=1e-14)
    assert slew == pytest.approx(0.9 * 2 * np.pi * 1e9, rel=1e-3)


def test_crossing_outside_the_window_fails():
    time = np.arange(0, 1e-9, 1e-12)
    value = np.clip((time - 200e-12) * 10e9, 0, 1.8)
    with pytest.raises(waveform.WaveformError):
        noise.crossing(time, value, 0.9, 1, 300e-12, 1e-9)


def test_path_points_need_every_node():
    time = np.arange(0, 1e-9, 1e-12)
    columns = {"time": time, "a": np.clip((time - 200e-12) * 10e9, 0, 1.8),
               "b": 1.8 - np.clip((time - 250e-12) * 20e9, 0, 1.8)}
    points = noise.path_points(columns, [("a", 1), ("b", -1)], 0.9, 0, 1e-9)
    assert [point["node"] for point in points] == ["a", "b"]
    assert points[1]["time"] == pytest.approx(295e-12, abs=1e-15)
    assert points[1]["slew"] == pytest.approx(20e9, rel=1e-6)
    with pytest.raises(waveform.WaveformError):
        noise.path_points(columns, [("a", 1), ("c", 1)], 0.9, 0, 1e-9)


def test_frozen_commands_hold_each_node_at_the_point():
    time = np.array([0.0, 1e-9, 2e-9])
    columns = {"time": time, "x.a": np.array([0.0, 1.0, 2.0]), "b": np.array([1.8, 0.8, 0.0]),
               "pin": np.array([0.0, 0.5, 1.0])}
    text = noise.frozen_commands(columns, ["x.a", "b"], [{"node": "b", "time": 0.5e-9}], {"vsrc": "pin"}, "vsrc",
                                 "/run", "edge")
    assert "alter vsrc dc = 0.250000" in text
    assert "alter vhold0 dc = 0.500000" in text
    assert "alter vhold1 dc = 1.300000" in text
    assert f"noise v(b) vsrc {noise.EDGE_SWEEP} 1" in text
    assert "write /run/edge0.raw" in text
    assert "lhold1 hold1 b 1k" in noise.hold_lines(["x.a", "b"])


def test_band_power_of_a_single_pole():
    f = np.logspace(0, 14, 71)
    density = 1e-16 / (1 + (f / 1e8) ** 2)
    assert noise.band_power(f, density) == pytest.approx(1e-16 * 1e8 * np.pi / 2, rel=0.02)


def test_band_power_of_flicker_and_of_a_flat_density():
    f = np.logspace(3, 6, 4)
    assert noise.band_power(f, 1e-12 * 1e3 / f) == pytest.approx(1e-12 * 1e3 * np.log(1e3), rel=1e-9)
    assert noise.band_power(f, np.full(4, 2e-12)) == pytest.approx(2e-12 * (1e6 - 1e3), rel=1e-9)


@pytest.mark.parametrize("f, density", [(np.array([1e3]), np.array([1.0])),
                                        (np.array([1e4, 1e3]), np.array([1.0, 1.0])),
                                        (np.array([1e3, 1e4]), np.array([1.0, np.nan])),
                                        (np.array([1e3, 1e4]), np.array([1.0, -1.0]))])
def test_band_power_of_a_garbled_density_fails(f, density):
    with pytest.raises(ValueError):
        noise.band_power(f, density)


def test_white_current_on_a_node_gives_its_charge_over_the_transition():
    current, capacitance, slew, swing = 1e-23, 20e-15, 10e9, 1.8
    density = node_density(SWEEP, current, capacitance)
    white, flicker = noise.edge_noise(SWEEP, density, np.zeros(SWEEP.size), slew, swing)
    transition = swing / slew
    expected = current * transition / (2 * capacitance ** 2) / slew ** 2
    assert white == pytest.approx(expected, rel=0.05)
    assert flicker == 0.0
    # a slower edge integrates longer and turns each volt into more time
    slower, _ = noise.edge_noise(SWEEP, density, np.zeros(SWEEP.size), slew / 2, swing)
    assert slower == pytest.approx(8 * white, rel=0.05)


def test_flicker_on_a_node_is_held_at_the_transition():
    current, capacitance, slew, swing = 1e-23, 20e-15, 10e9, 1.8
    white_part = node_density(SWEEP, current, capacitance)
    slow = node_density(SWEEP, 1e-19 * 1e4 / SWEEP, capacitance)
    _, flicker = noise.edge_noise(SWEEP, white_part + slow, slow, slew, swing)
    edge = slew / (np.pi ** 2 * swing)
    expected = 1e-19 / (2 * np.pi * edge * capacitance) ** 2 * noise.FLICKER_F / slew ** 2
    assert flicker == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("slew, swing, f", [(0.0, 1.8, SWEEP), (-1e10, 1.8, SWEEP), (1e10, 0.0, SWEEP),
                                            (1e10, 1.8, np.logspace(5, 11, 31)),
                                            (1e10, 1.8, np.logspace(3, 8, 26))])
def test_edge_noise_without_its_inputs_fails(slew, swing, f):
    with pytest.raises(ValueError):
        noise.edge_noise(f, node_density(f), np.zeros(f.size), slew, swing)


def test_garbled_edge_density_fails():
    density = node_density(SWEEP)
    density[3] = np.nan
    with pytest.raises(ValueError):
        noise.edge_noise(SWEEP, density, np.zeros(SWEEP.size), 1e10, 1.8)
    with pytest.raises(ValueError):
        noise.edge_noise(SWEEP, node_density(SWEEP), np.zeros(5), 1e10, 1.8)


def test_path_noise_adds_the_block_devices_of_each_point(tmp_path):
    own = node_density(SWEEP)
    for k in range(2):
        write_raw(tmp_path / f"edge{k}.raw", SWEEP, {
            "onoise.m.xpfd.xm1.msky130_fd_pr__nfet_01v8": own * (k + 1),
            "onoise.m.xpfd.xm1.msky130_fd_pr__nfet_01v8.1overf": np.zeros(SWEEP.size),
            "onoise.m.xcp.xm1.msky130_fd_pr__nfet_01v8": 100 * own,
            "onoise.m.xcp.xm1.msky130_fd_pr__nfet_01v8.1overf": np.zeros(SWEEP.size)})
    points = [{"node": "a", "slew": 10e9}, {"node": "b", "slew": 10e9}]
    edge, missing = noise.path_noise(tmp_path, "edge", points, ("xpfd.",), 1.8)
    single, _ = noise.edge_noise(SWEEP, own, np.zeros(SWEEP.size), 10e9, 1.8)
    assert points[1]["white_s2"] == pytest.approx(2 * single, rel=1e-3)
    assert edge.sigma_s == pytest.approx(np.sqrt(3 * single), rel=1e-3)
    assert missing == 0
    # a point that names its stage counts that stage alone, and fails when none of it is there
    staged = [{"node": "a", "slew": 10e9, "devices": {"xm1"}}, {"node": "b", "slew": 10e9, "devices": {"xm1"}}]
    edge, _ = noise.path_noise(tmp_path, "edge", staged, ("xpfd.",), 1.8)
    assert edge.sigma_s == pytest.approx(np.sqrt(3 * single), rel=1e-3)
    with pytest.raises(BenchError):
        noise.path_noise(tmp_path, "edge", [dict(staged[0], devices={"xm2"})], ("xpfd.",), 1.8)
    with pytest.raises(BenchError):
        noise.path_noise(tmp_path, "edge", points, ("xbuf.",), 1.8)
    with pytest.raises(BenchError):
        noise.path_noise(tmp_path, "edge", points + [{"node": "c", "slew": 10e9}], ("xpfd.",), 1.8)


def test_edge_phase_noise_of_a_known_sigma():
    edge = loop_noise.EdgeNoise(sigma_s=1e-12, flicker_s2=1e-27)
    value = loop_noise.edge_ssb(edge, 100e6, np.array([1e4, 1e7]))
    white = (2 * np.pi * 100e6) ** 2 * 1e-24 / 100e6
    assert value[1] == pytest.approx(white + 0.5 * (2 * np.pi * 100e6) ** 2 * 1e-34, rel=1e-9)
    assert value[0] - white == pytest.approx(0.5 * (2 * np.pi * 100e6) ** 2 * 1e-31, rel=1e-9)


@pytest.mark.parametrize("edge", [None, loop_noise.EdgeNoise(float("nan")), loop_noise.EdgeNoise(-1e-12),
                                  loop_noise.EdgeNoise(1e-12, -1.0)])
def test_missing_or_garbled_edge_noise_fails(edge):
    with pytest.raises(ValueError):
        loop_noise.edge_ssb(edge, 100e6, np.array([1e6]))


@pytest.mark.parametrize("pushing", [-300e6, 300e6])
def test_supply_noise_of_a_known_pushing(pushing):
    # 300 MHz/V of 100 nV/rtHz is 30 Hz/rtHz of frequency noise, 0.5 * 900 / f^2
    assert loop_noise.supply_ssb(pushing, 100e-9, np.array([1e6]))[0] == pytest.approx(4.5e-10, rel=1e-9)


@pytest.mark.parametrize("pushing, density", [(None, 100e-9), (float("nan"), 100e-9), (-300e6, -1e-9)])
def test_supply_noise_without_its_inputs_fails(pushing, density):
    with pytest.raises(ValueError):
        loop_noise.supply_ssb(pushing, density, np.array([1e6]))


def inputs_with(**changes):
    frequency = np.logspace(3, 11, 81)
    values = dict(temperature_k=300.0, pump_frequency=frequency, pump_density=np.full(frequency.size, 1e-22),
                  pump_on_s=200e-12, divider_delay_s=400e-12, buffer=loop_noise.EdgeNoise(200e-15),
                  detector=loop_noise.EdgeNoise(400e-15), pushing_hz_per_v=-300e6)
    values.update(changes)
    return loop_noise.Inputs(**values)


def test_buffer_detector_and_supply_reach_the_output():
    from model.linear import Loop
    loop = Loop(icp=150e-6, kvco_hz_per_v=180e6, divide=24, filter=noise.DESIGN_FILTER)
    oscillator = loop_noise.Oscillator(white={"coil": 1e-2}, flicker={}, top=SILENT_TOP)
    f = np.array([10e3, 100e6])
    spectra = loop_noise.output_noise(loop, oscillator, inputs_with(), f)
    # the buffer is outside the loop, sampled at the carrier
    buffer = (2 * np.pi * 2.4e9) ** 2 * (200e-15) ** 2 / 2.4e9
    assert spectra["buffer"] == pytest.approx(np.full(2, buffer), rel=1e-9)
    # the detector is in band at the reference rate, times N^2, and gone far out
    detector = (2 * np.pi * 100e6) ** 2 * (400e-15) ** 2 / 100e6 * 576
    assert spectra["detector"][0] == pytest.approx(detector, rel=0.02)
    assert spectra["detector"][1] < 1e-3 * detector
    # the supply is the free-running oscillator's far out and suppressed in band
    assert spectra["supply"][1] == pytest.approx(0.5 * 30.0 ** 2 / 100e6 ** 2, rel=0.01)
    assert spectra["supply"][0] < 1e-2 * 0.5 * 30.0 ** 2 / 10e3 ** 2
    for missing in ({"buffer": None}, {"detector": None}, {"pushing_hz_per_v": None}):
        with pytest.raises(ValueError):
            loop_noise.output_noise(loop, oscillator, inputs_with(**missing), f)


def test_supply_jitter_scales_with_the_noise_density():
    from model.linear import Loop
    loop = Loop(icp=150e-6, kvco_hz_per_v=180e6, divide=24, filter=noise.DESIGN_FILTER)
    oscillator = loop_noise.Oscillator(white={"coil": 1e-2}, flicker={}, top=SILENT_TOP)
    grid = loop_noise.jitter_grid()
    jitter = [loop_noise.integrated_jitter(grid, loop_noise.output_noise(
        loop, oscillator, inputs_with(supply_v=density), grid)["supply"], 2.4e9) for density in (100e-9, 200e-9)]
    assert jitter[1] == pytest.approx(2 * jitter[0], rel=1e-9)
    assert jitter[0] > 0


def test_supply_step_follows_the_kicks():
    kicks, kick_end, t_push, stop = noise.isf_schedule()
    assert kick_end > kicks[-1] + noise.SETTLE_CYCLES / 2.4e9
    assert t_push - 2 * PUSH_WINDOW >= kick_end + noise.PUSH_GAP - 1e-15
    assert stop >= t_push + PUSH_SETTLE + PUSH_WINDOW


def test_isf_run_is_cut_before_the_supply_step():
    columns = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "outp": np.array([4.0, 5.0, 6.0, 7.0])}
    cut = noise.until(columns, 2.0)
    assert list(cut["time"]) == [0.0, 1.0]
    assert list(cut["outp"]) == [4.0, 5.0]


def test_stage_of_a_node_stops_at_the_supplies_and_the_other_path_nodes():
    devices, ports = noise.subckt_devices(NETLIST, "chain")
    assert ports == ["in", "out", "en", "vdd", "vss"]
    assert devices["xm2"] == ["mid", "in", "vdd", "vdd"]
    # mid is driven by xm1 and xm2 and reaches nothing else through a channel
    assert noise.stage_devices(devices, "mid", {"mid", "out"}) == {"xm1", "xm2"}
    assert noise.stage_devices(devices, "out", {"mid", "out"}) == {"xm3", "cw"}
    # the resistor and the capacitor on tap form one stage
    assert noise.stage_devices(devices, "tap", set()) == {"xr1", "xc1"}
    with pytest.raises(BenchError):
        noise.stage_devices(devices, "nokit_node", set())


def nan_spectrum(tmp_path, device):
    own = node_density(SWEEP)
    vectors = {"onoise.m.xbuf.xm1.msky130_fd_pr__nfet_01v8": own,
               "onoise.m.xbuf.xm1.msky130_fd_pr__nfet_01v8.id": own,
               "onoise.m.xbuf.xm1.msky130_fd_pr__nfet_01v8.1overf": np.zeros(SWEEP.size),
               f"onoise.m.xbuf.{device}.msky130_fd_pr__nfet_01v8": np.full(SWEEP.size, np.nan),
               f"onoise.m.xbuf.{device}.msky130_fd_pr__nfet_01v8.id": np.full(SWEEP.size, np.nan),
               f"onoise.m.xbuf.{device}.msky130_fd_pr__nfet_01v8.1overf": 4 * own}
    write_raw(tmp_path / "edge0.raw", SWEEP, vectors)
    return own


def test_nan_channel_noise_is_left_out_only_off_the_node(tmp_path):
    own = nan_spectrum(tmp_path, "xm9")
    point = {"node": "a", "slew": 10e9, "touching": {"xm1"}}
    edge, missing = noise.path_noise(tmp_path, "edge", [point], ("xbuf.",), 1.8)
    assert missing == 1
    # the left-out device keeps its flicker component, counted as flicker
    white, _ = noise.edge_noise(SWEEP, own, np.zeros(SWEEP.size), 10e9, 1.8)
    assert edge.sigma_s == pytest.approx(np.sqrt(white), rel=1e-3)
    assert edge.flicker_s2 > 0
    with pytest.raises(BenchError):
        noise.path_noise(tmp_path, "edge", [dict(point, touching={"xm9"})], ("xbuf.",), 1.8)
