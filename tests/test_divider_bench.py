import numpy as np
import pytest

from benches.divider import (buffer_stop, chain_delay, clean_edges, largest_stress, parse_devices, stage_nodes,
                             top_frequency)
from benches.spice import BenchError
from benches.waveform import WaveformError

PERIOD = 1 / 2.4e9


def square(edges_up, edges_down, stop, steps=20000):
    time = np.linspace(0, stop, steps)
    value = np.zeros(steps)
    for up in edges_up:
        down = edges_down[edges_down > up]
        value[(time >= up) & (time < (down[0] if down.size else stop + 1))] = 1.8
    return time, value


def test_clean_edges_skip_a_runt():
    time = np.linspace(0, 10e-9, 10001)
    value = np.zeros(time.size)
    value[(time > 1e-9) & (time < 2e-9)] = 1.8
    value[(time > 4e-9) & (time < 4.5e-9)] = 1.0
    value[(time > 6e-9) & (time < 7e-9)] = 1.8
    rising = clean_edges(time, value, 0.54, 1.26)
    falling = clean_edges(time, value, 0.54, 1.26, rising=False)
    assert rising == pytest.approx([1e-9, 6e-9], abs=2e-12)
    assert falling == pytest.approx([2e-9, 7e-9], abs=2e-12)


def chain(delays, periods=60):
    """Rising edges of a clock and of /2, /6 and /24 stages with the given stage delays."""
    clock = np.arange(periods * 24) * PERIOD + 1e-9
    div2 = clock[::2] + delays[0]
    div6 = div2[::3] + delays[1]
    output = div6[::4] + delays[2]
    return clock, div2, div6, output


def test_chain_delay_adds_the_stages():
    clock, div2, div6, output = chain([70e-12, 120e-12, 250e-12])
    delays = chain_delay([clock, div2, div6], output)
    assert delays == pytest.approx(440e-12, abs=1e-15)


def test_chain_delay_is_not_taken_from_the_next_clock_edge():
    clock, div2, div6, output = chain([300e-12, 120e-12, 250e-12])
    delays = chain_delay([clock, div2, div6], output)
    assert delays == pytest.approx(670e-12, abs=1e-15)


def test_chain_delay_without_a_clock_edge_fails():
    with pytest.raises(WaveformError):
        chain_delay([np.array([5e-9]), np.array([5.1e-9]), np.array([5.2e-9])], np.array([1e-9]))


def swept_clock(cycles=2400, start=2.4e9, stop=4.8e9):
    frequencies = start * (stop / start) ** (np.arange(cycles) / cycles)
    return np.cumsum(1 / frequencies), frequencies


def test_top_frequency_at_the_first_miscount():
    clock, frequencies = swept_clock()
    output = np.concatenate((clock[0:1489:24], clock[1511::23]))
    top, found = top_frequency(clock, [(clock, output, 24)], 2)
    assert found
    assert top == pytest.approx(frequencies[1487], rel=1e-3)


def test_top_frequency_at_the_earliest_stage():
    clock, frequencies = swept_clock()
    div2 = np.concatenate((clock[0:1001:2], clock[1004::2]))
    div6 = div2[::3]
    stages = [(clock, div2, 2), (div2, div6, 3)]
    top, found = top_frequency(clock, stages, 2)
    assert found
    assert top == pytest.approx(frequencies[999], rel=1e-3)


def test_top_frequency_when_the_output_stops():
    clock, frequencies = swept_clock()
    output = clock[0:1200:24]
    top, found = top_frequency(clock, [(clock, output, 24)], 2)
    assert found
    assert top == pytest.approx(frequencies[1176], rel=0.01)


def test_top_frequency_not_reached():
    clock, frequencies = swept_clock()
    output = clock[0::24]
    top, found = top_frequency(clock, [(clock, output, 24)], 2)
    assert not found
    assert top == pytest.approx(frequencies[-1], rel=0.01)


def test_delay_longer_than_a_clock_period_is_no_miscount():
    clock, frequencies = swept_clock()
    div2 = clock[::2] + 100e-12
    div6 = div2[::3] + 150e-12
    div24 = div6[::4] + 250e-12
    stages = [(clock, div2, 2), (div2, div6, 3), (div6, div24, 4)]
    top, found = top_frequency(clock, stages, 2)
    assert not found


def test_flat_output_fails():
    clock, _ = swept_clock()
    with pytest.raises(WaveformError):
        top_frequency(clock, [(clock, np.array([]), 24)], 2)


def test_parse_devices_reads_continuations_and_skips_comments():
    text = """* comment
.subckt cell_a a b vdd vss
XMn1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ note
XMp1 b a
+ vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XC1 b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends cell_a
"""
    ports, devices = parse_devices(text, ["cell_a"])["cell_a"]
    assert ports == ["a", "b", "vdd", "vss"]
    assert devices == [("xmn1", ["b", "a", "vss", "vss"]), ("xmp1", ["b", "a", "vdd", "vdd"])]


def test_parse_devices_missing_cell_fails():
    with pytest.raises(BenchError):
        parse_devices(".subckt cell_a a vss\n.ends\n", ["cell_b"])


@pytest.mark.parametrize("order", [0, 1])
def test_largest_stress_picks_the_worst_device(order):
    time = np.linspace(0, 1e-9, 101)
    high = 1.8 + 0.3 * np.sin(2 * np.pi * 3e9 * time)
    low = np.full(time.size, 0.1)
    columns = {"time": time, "a": high, "b": low, "vdd": np.full(time.size, 1.8), "0": np.zeros(time.size)}
    devices = [("x.m1", ["a", "b", "0", "0"]), ("x.m2", ["vdd", "b", "0", "0"])]
    if order:
        devices.reverse()
    stress, device, pair = largest_stress(columns, devices, 1e-9)
    assert stress == pytest.approx(2.1, abs=0.01)
    assert (device, pair) == ("x.m1", "ds")


def test_stage_nodes_keep_each_stage_apart():
    text = """.subckt brusk_div2 clk out vdd vss
XMn1 out clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt brusk_div3 clk out vdd vss
XMp1 q clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMn1 out q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt brusk_div4 clk out vdd vss
XMn1 out clk s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""
    stages = stage_nodes(parse_devices(text, ["brusk_div2", "brusk_div3", "brusk_div4"]))
    assert stages == [[("xdiv2.xmn1", ["div2_out", "clk_div", "0", "0"])],
                      [("xdiv3.xmp1", ["xdiv3.q", "div2_out", "vdd", "vdd"]),
                       ("xdiv3.xmn1", ["div6_out", "xdiv3.q", "0", "0"])],
                      [("xdiv4.xmn1", ["div_out", "div6_out", "xdiv4.s", "0"])]]


def test_buffer_stop_at_a_lost_clock_edge():
    cycles, _ = swept_clock()
    clock = np.delete(cycles, 1800)
    assert buffer_stop(cycles, clock) == pytest.approx(cycles[1799], abs=1e-15)
    assert buffer_stop(cycles, cycles) is None


def test_miscount_after_the_buffer_stops_is_a_lower_bound():
    cycles, frequencies = swept_clock()
    clock = np.concatenate((cycles[:1800], cycles[1850:]))
    output = np.concatenate((clock[0:1801:24], clock[1801::23]))
    top, found = top_frequency(clock, [(clock, output, 24)], 2, cycles)
    assert not found
    assert top == pytest.approx(frequencies[1799], rel=1e-3)


def test_miscount_before_the_buffer_stops_is_found():
    cycles, frequencies = swept_clock()
    clock = np.concatenate((cycles[:2000], cycles[2050:]))
    output = np.concatenate((cycles[0:1489:24], cycles[1511::23]))
    top, found = top_frequency(clock, [(clock, output, 24)], 2, cycles)
    assert found
    assert top == pytest.approx(frequencies[1487], rel=1e-3)


def test_buffer_start_is_not_judged():
    cycles, _ = swept_clock()
    clock = np.concatenate(([cycles[0] - 0.3 / 2.4e9], cycles))
    assert buffer_stop(cycles, clock) == pytest.approx(clock[0])
    assert buffer_stop(cycles, clock, start=cycles[5]) is None
