import numpy as np
import pytest

from benches import waveform
from benches.spice import BenchError
from benches.stress import largest_stress

TIME = np.linspace(0, 2e-9, 2001)


def kicked(level, kick, at):
    """A constant level with a 50 ps triangular kick of `kick` volts centred at `at`."""
    return level + kick * np.clip(1 - np.abs(TIME - at) / 25e-12, 0, None)


def test_known_drain_to_source_kick():
    columns = {"time": TIME, "vdd": 1.89, "vss": 0.0, "x": kicked(0.0, -0.23, 1e-9), "y": kicked(1.89, 0.0, 0)}
    devices = [("xm1", ["y", "vdd", "x", "vss"])]
    volts, device, pair = largest_stress(columns, devices)
    assert volts == pytest.approx(2.12, abs=1e-3)
    assert (device, pair) == ("xm1", "ds")


def test_known_gate_to_bulk_pair():
    columns = {"time": TIME, "vdd": 1.8, "vss": 0.0, "mid": 1.0, "g": kicked(1.8, 0.15, 0.5e-9)}
    volts, device, pair = largest_stress(columns, [("xm1", ["mid", "g", "mid", "vss"]),
                                                   ("xm2", ["vdd", "g", "vdd", "vdd"])])
    assert volts == pytest.approx(1.95, abs=1e-3)
    assert (device, pair) == ("xm1", "gb")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_device_in_either_order(reverse):
    columns = {"time": TIME, "vdd": 1.89, "vss": 0.0, "a": kicked(1.89, 0.05, 0.3e-9),
               "b": kicked(0.0, -0.12, 1.2e-9)}
    devices = [("xmp", ["a", "vss", "vdd", "vdd"]), ("xmn", ["vdd", "vss", "b", "vss"])]
    if reverse:
        devices.reverse()
    volts, device, pair = largest_stress(columns, devices)
    assert volts == pytest.approx(2.01, abs=1e-3)
    assert (device, pair) == ("xmn", "ds")


def test_kick_after_the_stop_is_left_out():
    columns = {"time": TIME, "vdd": 1.8, "vss": 0.0, "x": kicked(0.0, -0.3, 1.5e-9) + kicked(0.0, -0.1, 0.5e-9)}
    devices = [("xm1", ["vdd", "vdd", "x", "vss"])]
    assert largest_stress(columns, devices, stop=1e-9)[0] == pytest.approx(1.9, abs=1e-3)
    assert largest_stress(columns, devices)[0] == pytest.approx(2.1, abs=1e-3)


def test_missing_net_fails():
    with pytest.raises(BenchError):
        largest_stress({"time": TIME, "vdd": 1.8, "vss": 0.0}, [("xm1", ["x", "vdd", "vss", "vss"])])


def test_not_finite_voltage_fails():
    x = np.zeros(TIME.size)
    x[5] = np.nan
    with pytest.raises(BenchError):
        largest_stress({"time": TIME, "vdd": 1.8, "vss": 0.0, "x": x}, [("xm1", ["x", "vdd", "vss", "vss"])])


def test_no_device_or_one_net_fails():
    with pytest.raises(BenchError):
        largest_stress({"time": TIME, "vdd": 1.8}, [])
    with pytest.raises(BenchError):
        largest_stress({"time": TIME, "vdd": 1.8}, [("xm1", ["vdd", "vdd", "vdd", "vdd"])])


def test_three_terminals_fail():
    with pytest.raises(BenchError):
        largest_stress({"time": TIME, "vdd": 1.8, "vss": 0.0}, [("xm1", ["vdd", "vss", "vss"])])


def test_stop_before_the_first_sample_fails():
    columns = {"time": TIME + 1e-9, "vdd": 1.8, "vss": 0.0, "x": np.zeros(TIME.size)}
    with pytest.raises(BenchError):
        largest_stress(columns, [("xm1", ["x", "vdd", "vss", "vss"])], stop=0.5e-9)


def write_nodes(path, rows):
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def test_node_file_read_and_judged(tmp_path):
    path = tmp_path / "nodes.txt"
    write_nodes(path, [(t, v, t, 1.8) for t, v in zip(TIME[::100], kicked(0.0, -0.2, 1e-9)[::100])])
    columns = waveform.read_wrdata(path, ["x", "y"])
    volts, _, pair = largest_stress(dict(columns, vss=0.0), [("xm1", ["y", "y", "x", "vss"])])
    assert volts == pytest.approx(2.0, abs=1e-3)
    assert pair == "ds"


def test_missing_node_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(tmp_path / "nodes.txt", ["x"])


@pytest.mark.parametrize("rows", [[(0, 0.1, 0), (1e-12, "nan", 1e-12), (2e-12, 0.2, 2e-12)],
                                  [(0, 0.1, 0, 1.8), (1e-12, "0.1.2", 1e-12, 1.8), (2e-12, 0.2, 2e-12, 1.8)],
                                  [(0, 0.1, 0, 1.8), (1e-12, 0.1, 1e-12, 1.8)]])
def test_garbled_node_file_fails(tmp_path, rows):
    path = tmp_path / "nodes.txt"
    write_nodes(path, rows)
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, ["x", "y"])
