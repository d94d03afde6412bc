import subprocess
import sys

import numpy as np
import pytest

from benches import noise, waveform
from benches.spice import BenchError
from benches.tuning import PUSH_SETTLE, PUSH_WINDOW
from model import noise as loop_noise
from model.linear import Loop

from test_edge_noise import write_raw

F0 = 2.4e9
T_STEP = 30e-9
SWEEP = np.logspace(4, 7.3, 34)


def stepped_tank(sensitivity, step, drift=2e12, top_drift=1e5):
    """Tank whose frequency and top voltage drift linearly and step together at T_STEP."""
    time = np.arange(0, T_STEP + PUSH_SETTLE + PUSH_WINDOW + 1e-9, 1e-12)
    ramp = np.clip((time - T_STEP) / 100e-12, 0.0, 1.0)
    top = 1.6 + top_drift * time + step * ramp
    frequency = F0 + drift * time + sensitivity * step * ramp
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    return time, 1.4 * np.sin(phase), top


@pytest.mark.parametrize("sensitivity, step", [(-460e6, 0.015), (-460e6, -0.015), (300e6, 0.012)])
def test_top_sensitivity_of_a_known_step(sensitivity, step):
    time, tank, top = stepped_tank(sensitivity, step)
    found, moved = noise.top_figures(time, tank, top, T_STEP)
    assert moved == pytest.approx(step, rel=1e-3)
    assert found == pytest.approx(sensitivity, rel=0.01)


def test_small_step_or_missing_top_fails():
    time, tank, top = stepped_tank(-460e6, 0.002)
    with pytest.raises(waveform.WaveformError):
        noise.top_figures(time, tank, top, T_STEP)
    _, _, top = stepped_tank(-460e6, 0.015)
    for garbled in (None, top[:-10], np.full(top.size, np.nan)):
        with pytest.raises(waveform.WaveformError):
            noise.top_figures(time, tank, garbled, T_STEP)


def test_top_step_follows_the_supply_step_windows():
    _, _, t_push, stop = noise.isf_schedule()
    t_top = noise.top_step_time(t_push)
    assert t_top - 2 * PUSH_WINDOW >= t_push + PUSH_SETTLE + PUSH_WINDOW - 1e-15
    assert stop >= t_top + PUSH_SETTLE + PUSH_WINDOW


def test_top_points_spread_evenly():
    assert noise.top_point_indices(32, 8) == [0, 4, 8, 12, 16, 20, 24, 28]
    assert noise.top_point_indices(noise.PHASES) == list(range(noise.PHASES))
    for count in (4, 30):
        with pytest.raises(BenchError):
            noise.top_point_indices(count, 8)


def test_top_commands_hold_each_chosen_point():
    frozen = {node: np.arange(32) * 0.01 for node in ["outp", "outn"] + noise.FROZEN_NODES}
    lines = noise.top_commands(frozen, [0, 4], "/run").splitlines()
    assert "alter vp dc = 0.040000" in lines
    assert "alter vtop dc = 0.040000" in lines
    assert lines.count(f"noise v(xvco.xcore.top) vp {noise.TOP_SWEEP} 1") == 2
    assert "write /run/noise_top1.raw" in lines


def write_top_point(folder, k, feed, pair, f=SWEEP):
    write_raw(folder / f"noise_top{k}.raw", f,
              {"onoise_r.xvco.xcore.xrt0.rx": feed, "onoise.m.xvco.xcore.xmp1.msky130_fd_pr__pfet_01v8": pair,
               "onoise.m.xvco.xcore.xmp1.msky130_fd_pr__pfet_01v8.1overf": 0.25 * pair,
               "onoise.m.xvco.xldo.xmpass.msky130_fd_pr__pfet_01v8": np.full(f.size, 5e-16)})


def test_top_density_is_grouped_and_averaged_over_the_points(tmp_path):
    write_top_point(tmp_path, 0, np.full(SWEEP.size, 1e-18), np.full(SWEEP.size, 4e-18))
    write_top_point(tmp_path, 1, np.full(SWEEP.size, 3e-18), np.zeros(SWEEP.size))
    f, groups, missing = noise.top_densities(tmp_path, 2)
    assert missing == 0
    assert f == pytest.approx(SWEEP)
    assert groups["feed"] == pytest.approx(np.full(SWEEP.size, 2e-18), rel=1e-6)
    assert groups["pair"] == pytest.approx(np.full(SWEEP.size, 2e-18), rel=1e-6)
    assert groups["regulator"] == pytest.approx(np.full(SWEEP.size, 5e-16), rel=1e-6)


def test_missing_or_garbled_top_noise_fails(tmp_path):
    write_top_point(tmp_path, 0, np.full(SWEEP.size, 1e-18), np.full(SWEEP.size, 4e-18))
    with pytest.raises(BenchError):
        noise.top_densities(tmp_path, 2)
    write_top_point(tmp_path, 1, np.full(SWEEP.size, 1e-18), np.full(SWEEP.size, 4e-18), f=SWEEP * 1.1)
    with pytest.raises(BenchError):
        noise.top_densities(tmp_path, 2)
    write_top_point(tmp_path, 1, np.full(SWEEP.size, np.nan), np.full(SWEEP.size, 4e-18))
    with pytest.raises(BenchError):
        noise.top_densities(tmp_path, 2)
    short = np.logspace(5, 7, 21)
    write_top_point(tmp_path, 0, np.full(short.size, 1e-18), np.full(short.size, 4e-18), f=short)
    with pytest.raises(BenchError):
        noise.top_densities(tmp_path, 1)


class SilentCorner:
    vdd = 1.8

    def __init__(self, folder):
        self.folder = folder

    def run(self, deck, name, values, timeout):
        assert deck == "noise_top.sp"
        assert values["points"].count("noise v(xvco.xcore.top)") == noise.PHASES


def test_spectra_of_an_earlier_run_are_not_read(tmp_path):
    write_top_point(tmp_path, 0, np.full(SWEEP.size, 1e-18), np.full(SWEEP.size, 4e-18))
    frozen = {node: np.full(noise.PHASES, 0.5) for node in ["outp", "outn"] + noise.FROZEN_NODES}
    with pytest.raises(BenchError):
        noise.run_top(SilentCorner(tmp_path), 16, 0.56, frozen)
    assert not (tmp_path / "noise_top0.raw").exists()


def test_regulator_devices_are_grouped():
    assert noise.group_of("onoise.m.xvco.xldo.xmpass.msky130_fd_pr__pfet_01v8") == "regulator"
    assert noise.group_of("onoise_r.xvco.xcore.xrt1.rx") == "feed"


def top_noise(hz_per_v=-460e6, feed=34e-9, pair=10e-9):
    f = np.logspace(4, 7.3, 34)
    return loop_noise.TopNoise(frequency=f, density={"feed": np.full(f.size, feed ** 2),
                                                     "pair": np.full(f.size, pair ** 2)}, hz_per_v=hz_per_v)


@pytest.mark.parametrize("hz_per_v", [-460e6, 460e6])
def test_phase_noise_of_a_known_density_at_top(hz_per_v):
    # 460 MHz/V of 34 nV/rtHz is 15.64 Hz/rtHz of frequency noise, 0.5 * 15.64^2 / f^2
    top = top_noise(hz_per_v, pair=0.0)
    assert top.ssb(1e6, "feed") == pytest.approx(1.2229e-10, rel=1e-4)
    assert top.ssb(2e6, "feed") == pytest.approx(1.2229e-10 / 4, rel=1e-4)
    assert top.ssb(1e6) == pytest.approx(1.2229e-10, rel=1e-4)


def test_density_at_top_between_and_beyond_the_sweep():
    f = np.array([1e4, 1e5, 1e6])
    top = loop_noise.TopNoise(frequency=f, density={"feed": np.array([1e-14, 1e-15, 1e-16])}, hz_per_v=1e8)
    assert top.density_at(np.sqrt(10) * 1e4) == pytest.approx(np.sqrt(10) * 1e-15, rel=1e-9)
    assert top.density_at(1e8) == pytest.approx(1e-16, rel=1e-9)
    assert top.density_at(1e3) == pytest.approx(1e-14, rel=1e-9)


@pytest.mark.parametrize("changes", [{"hz_per_v": None}, {"hz_per_v": float("nan")},
                                     {"density": {"feed": np.full(34, -1e-18)}},
                                     {"density": {"feed": np.full(33, 1e-18)}},
                                     {"density": {"feed": np.full(34, np.nan)}}, {"density": {}},
                                     {"frequency": np.logspace(7.3, 4, 34)}])
def test_garbled_noise_at_top_fails(changes):
    base = top_noise()
    values = dict(frequency=base.frequency, density=base.density, hz_per_v=base.hz_per_v)
    values.update(changes)
    with pytest.raises(ValueError):
        loop_noise.TopNoise(**values).ssb(np.array([1e6]))


def test_noise_at_top_is_part_of_the_free_running_oscillator():
    top = top_noise()
    oscillator = loop_noise.Oscillator(white={"coil": 1e-2}, flicker={}, top=top)
    assert oscillator.sources() == ["coil", "top_feed", "top_pair"]
    assert oscillator.ssb(1e6) == pytest.approx(1e-14 + top.ssb(1e6, "feed") + top.ssb(1e6, "pair"), rel=1e-9)
    assert oscillator.ssb(1e6, "top_pair") == pytest.approx(top.ssb(1e6, "pair"), rel=1e-9)
    with pytest.raises(ValueError):
        loop_noise.Oscillator(white={"coil": 1e-2}, flicker={}, top=None).ssb(1e6)


def test_noise_at_top_reaches_the_output_through_the_high_pass():
    from test_edge_noise import inputs_with
    loop = Loop(icp=150e-6, kvco_hz_per_v=180e6, divide=24, filter=noise.DESIGN_FILTER)
    top = top_noise()
    oscillator = loop_noise.Oscillator(white={"coil": 1e-2}, flicker={}, top=top)
    f = np.array([10e3, 20e6])
    spectra = loop_noise.output_noise(loop, oscillator, inputs_with(), f)
    high_pass = np.abs(1 - loop.closed_loop(f)) ** 2
    assert spectra["vco_top_feed"] == pytest.approx(top.ssb(f, "feed") * high_pass, rel=1e-9)
    assert spectra["vco_top_feed"][0] < 1e-2 * top.ssb(10e3, "feed")
    assert spectra["vco_top_feed"][1] == pytest.approx(top.ssb(20e6, "feed"), rel=0.01)


def write_csv(path, names):
    f = np.logspace(3, 8, 11)
    lines = ["f_hz," + ",".join(f"{name}_dbc" for name in names)]
    lines += [f"{x:.6e}," + ",".join("-130.0" for _ in names) for x in f]
    path.write_text("\n".join(lines) + "\n")


def test_plot_needs_the_noise_at_top(tmp_path):
    names = ["vco_free_running", "vco_tail", "pump", "r1", "r3", "divider", "reference", "detector", "buffer",
             "supply", "total"]
    write_csv(tmp_path / "without.csv", names)
    write_csv(tmp_path / "with.csv", names[:2] + ["vco_top_feed"] + names[2:])
    for name, code in (("without", 1), ("with", 0)):
        result = subprocess.run([sys.executable, "benches/plot_noise.py", str(tmp_path / f"{name}.csv"),
                                 str(tmp_path / f"{name}.png"), "--run", "test"], capture_output=True, text=True)
        assert result.returncode == code, result.stderr
    assert (tmp_path / "with.png").exists()
    assert not (tmp_path / "without.png").exists()


def test_only_groups_acting_through_top_are_counted():
    groups = {"bias": np.ones(3), "feed": 2 * np.ones(3), "tail": np.ones(3), "regulator": 3 * np.ones(3)}
    kept = noise.counted_top(groups)
    assert sorted(kept) == ["feed", "regulator"]
    assert kept["feed"][0] == 2
    assert sorted(noise.counted_top({"feed": np.ones(3), "pair": np.ones(3)})) == ["feed"]


def test_noise_at_top_without_a_counted_group_fails():
    with pytest.raises(BenchError):
        noise.counted_top({"bias": np.ones(3), "tail": np.ones(3)})
    with pytest.raises(BenchError):
        noise.counted_top({})


def test_row_jitter_leaves_the_supply_out_and_gives_it_beside():
    grid = np.linspace(10e3, 20e6, 2001)
    flat = np.full_like(grid, 1e-14)
    quiet, everything = noise.row_jitter(grid, {"vco_pair": flat, "supply": 3 * flat}, carrier=1e9)
    alone = np.sqrt(2 * 1e-14 * (20e6 - 10e3)) / (2 * np.pi * 1e9) * 1e12
    assert quiet == pytest.approx(alone, rel=1e-6)
    assert everything == pytest.approx(2 * alone, rel=1e-6)
    with pytest.raises(BenchError):
        noise.row_jitter(grid, {"vco_pair": flat})
