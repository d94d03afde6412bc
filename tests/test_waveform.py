import numpy as np
import pytest

from benches import waveform


def square(time, period, delay, high=1.8, duty=0.5, edge=50e-12):
    """Trapezoidal clock with linear edges, first rising edge starting at delay."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return high * (rise - fall)


def write(path, time, *columns):
    with open(path, "w") as handle:
        for k in range(time.size):
            handle.write(" ".join(f"{time[k]:.12e} {column[k]:.12e}" for column in columns) + "\n")


def test_rising_edges_of_known_clock():
    time = np.linspace(0, 100e-9, 200001)
    edges = waveform.rising_edges(time, square(time, 10e-9, 1e-9), 0.9)
    assert edges.size == 10
    assert np.allclose(edges, 1e-9 + 25e-12 + 10e-9 * np.arange(10), atol=0.1e-12)


def test_falling_edge_is_not_taken_for_rising():
    time = np.linspace(0, 40e-9, 80001)
    # duty 0.3: the falling edge sits 3 ns after the rising one
    edges = waveform.rising_edges(time, square(time, 10e-9, 2e-9, duty=0.3), 0.9)
    assert np.allclose(edges - 2e-9 - 25e-12, 10e-9 * np.arange(edges.size), atol=0.1e-12)


def test_phase_error_sign_and_size():
    time = np.linspace(0, 200e-9, 400001)
    reference = waveform.rising_edges(time, square(time, 10e-9, 1e-9), 0.9)
    late = waveform.rising_edges(time, square(time, 10e-9, 1.5e-9), 0.9)
    early = waveform.rising_edges(time, square(time, 10e-9, 0.7e-9), 0.9)
    assert np.allclose(waveform.phase_errors(reference, late), 500e-12, atol=0.1e-12)
    assert np.allclose(waveform.phase_errors(reference, early), -300e-12, atol=0.1e-12)


def test_residual_phase_takes_the_last_cycles_and_the_largest():
    reference = 10e-9 * np.arange(40)
    offsets = np.concatenate((np.full(20, 400e-12), np.linspace(-12e-12, 7e-12, 20)))
    divider = reference + offsets
    assert waveform.residual_phase(reference, divider, 20) == pytest.approx(12e-12, abs=1e-16)
    offsets[-1] = 15e-12
    assert waveform.residual_phase(reference, reference + offsets, 20) == pytest.approx(15e-12, abs=1e-16)


def test_residual_phase_needs_enough_cycles():
    reference = 10e-9 * np.arange(10)
    with pytest.raises(waveform.WaveformError):
        waveform.residual_phase(reference, reference, 20)


def test_clocks_at_different_frequencies_fail():
    reference = 10e-9 * np.arange(30)
    for period in (8e-9, 12e-9):
        divider = 0.3e-9 + period * np.arange(40)
        with pytest.raises(waveform.WaveformError):
            waveform.phase_errors(reference, divider)


def test_average_on_uneven_steps():
    time = np.concatenate((np.linspace(0, 1e-9, 11), np.linspace(1.1e-9, 4e-9, 7)))
    value = 2e-3 + 1e-3 * np.sin(2 * np.pi * time / 1e-9)
    # whole periods of the sine from 1 to 3 ns would average 2 mA; the uneven grid is coarse there
    assert waveform.average(time, np.full(time.size, 3e-3), 0.5e-9, 3.5e-9) == pytest.approx(3e-3)
    ramp = 1e-3 * time / 1e-9
    assert waveform.average(time, ramp, 1e-9, 3e-9) == pytest.approx(2e-3, rel=1e-9)
    assert waveform.average(time, value, 0, 1e-9) == pytest.approx(2e-3, rel=1e-2)


def test_average_outside_the_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(waveform.WaveformError):
        waveform.average(time, time, 0.5e-9, 2e-9)


def test_frequency_of_known_sine():
    time = np.linspace(0, 20e-9, 100001)
    value = 0.6 * np.sin(2 * np.pi * 2.4e9 * time + 0.3)
    assert waveform.frequency(time, value, 20) == pytest.approx(2.4e9, rel=1e-5)
    assert waveform.frequency(time, -value, 20) == pytest.approx(2.4e9, rel=1e-5)


def test_read_wrdata_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = tmp_path / "wave.txt"
    write(path, time, time * 2, time * 3)
    columns = waveform.read_wrdata(path, ["a", "b"])
    assert np.allclose(columns["time"], time)
    assert np.allclose(columns["b"], time * 3)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(tmp_path / "none.txt", ["a"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-12 2\n2e-12 nan\n3e-12 4\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, ["a"])
    path.write_text("0 1\n1e-12 2\n2e-12 x\n3e-12 4\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, ["a"])
    path.write_text("0 1\n1e-12 2 5\n2e-12 3\n3e-12 4\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, ["a"])


def test_read_wrdata_truncated(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, ["a"])


def test_trap_correction_at_fifty_steps_a_cycle():
    step = 1 / (2.4e9 * 50)
    corrected = waveform.trap_corrected(2.3926e9, step)
    assert corrected == pytest.approx(2.3957e9, abs=0.05e6)
    assert waveform.trap_corrected(2.4e9, 1e-15) == pytest.approx(2.4e9, rel=1e-9)


def test_trap_correction_of_too_coarse_a_step_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.trap_corrected(2.4e9, 2e-10)
