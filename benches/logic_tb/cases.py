import math
import pathlib

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from benches.logic_tb.search import TOLERANCE, WINDOW, replay_search
from benches.logic_tb.source import (BIAS, CAL_FAIL, CLOSE, COUNT, CTRL, ID, LOCKED, REF_PERIOD_PS, RESET,
                                     SEARCH, SEARCHING, STATUS, TARGET, TIMING, VCO, Bench, load_tank,
                                     now_ps)

CYCLE_US = REF_PERIOD_PS / 1e6
RESET_VALUES = {CTRL: 0x0000_0000, STATUS: 0x0000_1000, TIMING: 0x0A0A_323C, SEARCH: 0x0010_2100,
                COUNT: 0x0000_0000, ID: 0x4252_534B}
WRITABLE = {CTRL: 0x0000_0007, TIMING: 0xFFFF_FFFF, SEARCH: 0x001F_F3FF}


def check_counts(bench, counts):
    """Every count lies within one of what the source's frequency gives."""
    for band, count in counts:
        expected = bench.oscillator.tank.count(band)
        assert abs(count - expected) < 1, f"band {band} counted {count}, source gives {expected:.2f}"


async def setup(dut, corner="tt", first_edge=3_000):
    bench = Bench(dut, load_tank(corner))
    await bench.start(first_edge)
    return bench


async def lock(bench, control=0b001, timeout_us=60):
    start = now_ps()
    await bench.apb.write(CTRL, control)
    await bench.until_state(LOCKED, timeout_us)
    return start


async def past_closing_window(bench, closed):
    """Waits until the closing time-out of 1000 cycles after closing has run out."""
    wait = closed + 1_050 * REF_PERIOD_PS - now_ps()
    if wait > 0:
        await Timer(wait, "ps")


@cocotb.test()
async def reset_values(dut):
    """Outputs and every register after reset."""
    bench = await setup(dut)
    await ReadOnly()
    outputs = {name: int(getattr(dut, name).value) for name in ("en_bias", "en_vco", "kick", "hold", "cp_en",
                                                                 "band", "locked")}
    assert outputs == {"en_bias": 0, "en_vco": 0, "kick": 0, "hold": 1, "cp_en": 0, "band": 16,
                       "locked": 0}, outputs
    await RisingEdge(dut.ref_clk)
    for address, value in RESET_VALUES.items():
        read = await bench.apb.read(address)
        assert read == value, f"0x{address:02x} reads 0x{read:08x} after reset, expected 0x{value:08x}"
    await Timer(2, "us")
    assert bench.state() == RESET, "the sequence left RESET with CTRL enable low"


@cocotb.test()
async def register_access(dut):
    """Every writable field in both values, read-only registers, and unmapped addresses."""
    bench = await setup(dut)
    apb = bench.apb
    for address, mask in WRITABLE.items():
        for pattern in (0xFFFF_FFFF, 0x0000_0000, 0xA5A5_A5A5, 0x5A5A_5A5A):
            if address == CTRL:
                pattern &= ~1
            await apb.write(address, pattern)
            read = await apb.read(address)
            assert read == pattern & mask, f"0x{address:02x}: wrote 0x{pattern:08x}, read 0x{read:08x}"
    await apb.write(TIMING, RESET_VALUES[TIMING])
    await apb.write(SEARCH, RESET_VALUES[SEARCH])
    for address in (STATUS, COUNT, ID):
        before = await apb.read(address)
        await apb.write(address, 0xFFFF_FFFF)
        after = await apb.read(address)
        assert before == after, f"read-only 0x{address:02x} changed from 0x{before:08x} to 0x{after:08x}"
    for address in (0x01, 0x02, 0x03, 0x18, 0x1C, 0x40, 0x80, 0xFC):
        _, error = await apb.transfer(address)
        assert error == 1, f"read of unmapped 0x{address:02x} gave no pslverr"
        _, error = await apb.transfer(address, 0xFFFF_FFFF)
        assert error == 1, f"write of unmapped 0x{address:02x} gave no pslverr"
    for address, value in RESET_VALUES.items():
        if address != CTRL:
            read = await apb.read(address)
            assert read == value, f"0x{address:02x} reads 0x{read:08x} after unmapped writes"
    await apb.write(CTRL, 0b001)
    await bench.until_state(SEARCHING, 5)
    await apb.write(CTRL, 0b000)
    await Timer(100, "ns")
    assert bench.state() == RESET and int(dut.en_bias.value) == 0 and int(dut.en_vco.value) == 0, \
        "clearing CTRL enable did not return to RESET with every block off"


@cocotb.test()
async def search_and_lock(dut):
    """Sequence, waits, band search against the tt tank law, closing and lock."""
    bench = await setup(dut)
    recorder = bench.recorder
    start = await lock(bench)

    bias = recorder.entered(BIAS, start)
    vco = recorder.entered(VCO, start)
    search = recorder.entered(SEARCHING, start)
    close = recorder.entered(CLOSE, start)
    locked = recorder.entered(LOCKED, start)
    assert vco - bias == 60 * REF_PERIOD_PS, f"BIAS lasted {(vco - bias) / 1e6} us"
    assert search - vco == 50 * REF_PERIOD_PS, f"VCO lasted {(search - vco) / 1e6} us"

    counts = recorder.counts
    check_counts(bench, counts)
    expected, used = replay_search(counts)
    assert used == 7 == len(counts), f"the search made {len(counts)} counts, 7 expected"
    assert expected is not None, f"replay gives CAL_FAIL for counts {counts}"
    band = int(dut.band.value)
    assert band == expected, f"kept band {band}, the rule gives {expected} from {counts}"
    error = abs(bench.oscillator.tank.count(band) - WINDOW)
    assert error < TOLERANCE + 1, f"kept band {band} is {error:.2f} counts off"
    search_us = (close - search) / 1e6
    assert search_us < 7 * (266 + 4) * CYCLE_US, f"search took {search_us} us"
    lock_cycles = (locked - close) / REF_PERIOD_PS
    assert 256 <= lock_cycles <= 270, f"lock declared {lock_cycles} cycles after closing"
    dut._log.info("band %d, search %.2f us, lock %d cycles after closing and %.2f us after enable, counts %s",
                  band, search_us, lock_cycles, (locked - start) / 1e6, counts)

    await ReadOnly()
    assert int(dut.locked.value) == 1 and int(dut.hold.value) == 0 and int(dut.cp_en.value) == 1
    assert int(dut.kick.value) == 0 and int(dut.en_bias.value) == 1 and int(dut.en_vco.value) == 1
    await RisingEdge(dut.ref_clk)
    status = await bench.apb.read(STATUS)
    assert status == (band << 8) | 0b01000 | LOCKED, f"STATUS 0x{status:08x} in lock"
    count = await bench.apb.read(COUNT)
    assert count == counts[-1][1], f"COUNT reads {count}, last count was {counts[-1][1]}"
    await Timer(20, "us")
    assert int(dut.locked.value) == 1 and bench.state() == LOCKED, "lock did not hold for 20 us"


@cocotb.test()
async def review_counts(dut):
    """Counts of 257.9 and 255.9 for bands 10 and 11 at ss_hot: the nearer band 11 is kept and locks."""
    bench = await setup(dut, "ss_hot")
    await lock(bench)
    counts = bench.recorder.counts
    check_counts(bench, counts)
    known = dict(counts)
    assert known[10] in (257, 258) and known[11] in (255, 256), f"counts {counts}"
    expected, _ = replay_search(counts)
    band = int(dut.band.value)
    assert band == expected == 11, f"kept band {band}, rule gives {expected}, counts {counts}"
    assert int(dut.locked.value) == 1


@cocotb.test()
async def neighbour_retry(dut):
    """The kept band rails 0.3 % slow: after the closing time-out its faster neighbour is tried and locks."""
    bench = await setup(dut)
    bench.oscillator.offsets = {17: -0.003}
    recorder = bench.recorder
    start = now_ps()
    await bench.apb.write(CTRL, 0b001)
    await bench.until_state(LOCKED, 80)
    closed = recorder.entered(CLOSE, start)
    reopened = recorder.entered(SEARCHING, closed)
    expected, _ = replay_search(recorder.counts)
    assert expected == 17, f"the search kept {expected}, the case needs 17"
    assert not recorder.locked_rises or recorder.locked_rises[0] > reopened, "lock declared on the railed band"
    waited = (reopened - closed) / REF_PERIOD_PS
    assert 1000 <= waited <= 1005, f"retry {waited} cycles after closing, 1000 expected"
    assert int(dut.band.value) == 16, f"retry went to band {int(dut.band.value)}, 16 expected"
    status = await bench.apb.read(STATUS)
    assert status & 0x3F == 0b01000 | LOCKED, f"STATUS 0x{status:08x} after the retry"


@cocotb.test()
async def calibration_fails(dut):
    """No band reaches the target (oscillator 15 % slow, then 15 % fast): CAL_FAIL with the loop open."""
    bench = await setup(dut)
    tank = bench.oscillator.tank
    for factor, expected_band in ((0.85, 0), (1.15, 31)):
        bench.oscillator.tank = tank.scaled(factor)
        bench.recorder.counts.clear()
        await bench.apb.write(CTRL, 0b001)
        await bench.until_state(CAL_FAIL, 40)
        counts = bench.recorder.counts
        check_counts(bench, counts)
        band, used = replay_search(counts)
        assert band is None and used == len(counts), f"counts {counts}"
        await Timer(5, "us")
        await ReadOnly()
        assert int(dut.hold.value) == 1 and int(dut.cp_en.value) == 0, "loop not left open in CAL_FAIL"
        assert int(dut.en_bias.value) == 1 and int(dut.en_vco.value) == 1
        assert int(dut.band.value) == expected_band and int(dut.locked.value) == 0
        assert not bench.recorder.locked_rises
        await RisingEdge(dut.ref_clk)
        status = await bench.apb.read(STATUS)
        assert status == (expected_band << 8) | 0b100000 | CAL_FAIL, f"STATUS 0x{status:08x}"
        await bench.apb.write(CTRL, 0b000)
        await Timer(100, "ns")


async def disturb_lock(dut, bench, disturbance):
    start = await lock(bench)
    await past_closing_window(bench, bench.recorder.entered(CLOSE, start))
    status = await bench.apb.read(STATUS)
    assert status & 0x18 == 0x08, f"STATUS 0x{status:08x} before the disturbance"
    setattr(bench.oscillator, disturbance, True)
    await Timer(1, "us")
    assert int(dut.locked.value) == 0, f"lock held through a {disturbance} div_out edge"
    status = await bench.apb.read(STATUS)
    assert status & 0x18 == 0x10, f"STATUS 0x{status:08x} after a {disturbance} edge"
    return status


@cocotb.test()
async def extra_edge(dut):
    """One extra div_out edge in LOCKED sets the sticky loss of lock, cleared by writing one."""
    bench = await setup(dut)
    status = await disturb_lock(dut, bench, "extra")
    assert status & 0x7 == LOCKED, "left LOCKED with restart disabled"
    await bench.apb.write(STATUS, 0xFFFF_FFEF)
    status = await bench.apb.read(STATUS)
    assert status & 0x10, "loss of lock cleared by writing zero"
    await bench.apb.write(STATUS, 0x10)
    status = await bench.apb.read(STATUS)
    assert not status & 0x10, "loss of lock not cleared by writing one"


@cocotb.test()
async def missing_edge(dut):
    """One missing div_out edge in LOCKED sets the sticky loss of lock."""
    bench = await setup(dut)
    status = await disturb_lock(dut, bench, "missing")
    assert status & 0x7 == LOCKED, "left LOCKED with restart disabled"


@cocotb.test()
async def loss_restarts_search(dut):
    """With CTRL bit 1 set a loss of lock restarts the search, which locks again."""
    bench = await setup(dut)
    start = await lock(bench, 0b011)
    closed = bench.recorder.entered(CLOSE, start)
    await past_closing_window(bench, closed)
    disturbed = now_ps()
    bench.oscillator.extra = True
    await bench.until_state(SEARCHING, 2)
    await bench.until_state(LOCKED, 60)
    assert len(bench.recorder.counts) == 14, f"{len(bench.recorder.counts)} counts in two searches"
    expected, _ = replay_search(bench.recorder.counts[7:])
    assert int(dut.band.value) == expected and int(dut.locked.value) == 1
    status = await bench.apb.read(STATUS)
    assert status & 0x1F == 0x18 | LOCKED, f"STATUS 0x{status:08x}: loss of lock must stay until cleared"
    assert bench.recorder.entered(SEARCHING, disturbed) is not None


@cocotb.test()
async def railed_loop(dut):
    """Every band rails 0.3 % fast: lock is never declared, the retry fails too, and CAL_FAIL opens the loop."""
    bench = await setup(dut)
    bench.oscillator.offsets = {band: 0.003 for band in range(32)}
    recorder = bench.recorder
    start = now_ps()
    await bench.apb.write(CTRL, 0b011)
    await bench.until_state(CAL_FAIL, 80)
    expected, _ = replay_search(recorder.counts)
    closed = recorder.entered(CLOSE, start)
    reopened = recorder.entered(SEARCHING, closed)
    failed = recorder.entered(CAL_FAIL, start)
    assert not recorder.locked_rises, f"lock declared at {recorder.locked_rises[0] / 1e6} us"
    assert 1000 <= (reopened - closed) / REF_PERIOD_PS <= 1005
    assert failed - reopened >= 1000 * REF_PERIOD_PS
    await ReadOnly()
    assert int(dut.band.value) == expected + 1, f"retry band {int(dut.band.value)}, {expected + 1} expected"
    assert int(dut.hold.value) == 1 and int(dut.cp_en.value) == 0
    await RisingEdge(dut.ref_clk)
    status = await bench.apb.read(STATUS)
    assert status & 0x3F == 0b100000 | CAL_FAIL, f"STATUS 0x{status:08x}"


@cocotb.test()
async def manual_band(dut):
    """CTRL bit 2 closes the loop on the SEARCH register's band with no count."""
    bench = await setup(dut)
    await bench.apb.write(SEARCH, (17 << 16) | (2 << 12) | 256)
    await lock(bench, 0b101)
    assert not bench.recorder.counts, f"counts made in manual mode: {bench.recorder.counts}"
    assert int(dut.band.value) == 17
    status = await bench.apb.read(STATUS)
    assert status == (17 << 8) | 0b01000 | LOCKED, f"STATUS 0x{status:08x}"


@cocotb.test()
async def slow_rail_retry(dut):
    """The kept band rails 0.15 % slow, so a lock may come between slips: any such lock is withdrawn
    within the closing time-out, and the neighbour is tried and locks."""
    bench = await setup(dut)
    bench.oscillator.offsets = {17: -0.0015}
    recorder = bench.recorder
    start = now_ps()
    await bench.apb.write(CTRL, 0b011)

    def retried():
        closed = recorder.entered(CLOSE, start)
        return closed is not None and recorder.entered(SEARCHING, closed) is not None

    await bench.until(retried, 50, "the retry")
    closed = recorder.entered(CLOSE, start)
    reopened = recorder.entered(SEARCHING, closed)
    expected, _ = replay_search(recorder.counts)
    assert expected == 17, f"the search kept {expected}, the case needs 17"
    assert 1000 <= (reopened - closed) / REF_PERIOD_PS <= 1005, "retry not at the closing time-out"
    transient = [time for time in recorder.locked_rises if time < reopened]
    dut._log.info("locks declared on the railed band before the retry: %d", len(transient))
    await bench.until_state(LOCKED, 20)
    assert int(dut.band.value) == 16 and int(dut.locked.value) == 1


@cocotb.test()
async def search_sweep(dut):
    """Band error of the search over target positions within a step and start phases of div_out."""
    bench = await setup(dut)
    tank = bench.oscillator.tank
    step = tank.frequency(16) / tank.frequency(17)
    worst = 0.0
    for position in (0.0, 0.2, 0.4, 0.5, 0.6, 0.8):
        for first_edge in (3_000, 7_700):
            factor = TARGET / tank.frequency(17) * step ** position
            bench.oscillator.tank = tank.scaled(factor)
            bench.oscillator.first_edge = first_edge
            bench.recorder.counts.clear()
            start = now_ps()
            await bench.apb.write(CTRL, 0b001)
            await bench.until(lambda: bench.recorder.entered(CLOSE, start) is not None, 30, "closing")
            expected, _ = replay_search(bench.recorder.counts)
            band = int(dut.band.value)
            assert band == expected, f"kept {band}, rule gives {expected}, counts {bench.recorder.counts}"
            error = abs(math.log(bench.oscillator.tank.frequency(band) / TARGET) / math.log(step))
            worst = max(worst, error)
            await bench.apb.write(CTRL, 0b000)
            await Timer(200, "ns")
    pathlib.Path("search_sweep.txt").write_text(f"worst_band_error_steps = {worst:.3f}\n")
    dut._log.info("worst band error %.3f steps", worst)
    assert worst <= 1.0, f"the search kept a band {worst:.2f} steps off"
