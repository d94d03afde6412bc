"""Behavioural frequency source, phase detector and APB master for the brusk_ctrl testbench."""

import math
import pathlib
import tomllib

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer

F_REF = 100e6
DIVIDE = 24
TARGET = F_REF * DIVIDE
REF_PERIOD_PS = 10_000
CASES = pathlib.Path(__file__).resolve().parents[2] / "tests" / "cases" / "tank.toml"

CTRL, STATUS, TIMING, SEARCH, COUNT, ID = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14
RESET, BIAS, VCO, SEARCHING, CLOSE, LOCKED, CAL_FAIL = range(7)


class Tank:
    """f = top / sqrt(1 + unit * band) at the search voltage, with a fine range about it."""

    def __init__(self, top, unit, reach_down, reach_up):
        if top <= 0 or unit <= 0 or reach_down < 0 or reach_up < 0:
            raise ValueError("tank law needs a positive top frequency and unit, and reaches of 0 or more")
        self.top = top
        self.unit = unit
        self.reach_down = reach_down
        self.reach_up = reach_up

    @classmethod
    def through(cls, band, frequency, frequency_next, reach_down, reach_up):
        """The law through two adjacent bands at the search voltage."""
        ratio = (frequency / frequency_next) ** 2
        unit = (ratio - 1) / (band + 1 - ratio * band)
        return cls(frequency * math.sqrt(1 + unit * band), unit, reach_down, reach_up)

    def frequency(self, band):
        return self.top / math.sqrt(1 + self.unit * band)

    def count(self, band, window=256):
        return self.frequency(band) / DIVIDE / F_REF * window

    def closed(self, band):
        """Frequency of the closed loop: the target where the fine range reaches it, else the rail."""
        centre = self.frequency(band)
        return min(max(TARGET, centre - self.reach_down), centre + self.reach_up)

    def scaled(self, factor):
        return Tank(self.top * factor, self.unit, self.reach_down, self.reach_up)


def load_tank(corner, path=CASES):
    table = tomllib.loads(pathlib.Path(path).read_text())[corner]
    if corner == "tt":
        lock = TARGET - table["kvco"] * (table["lock_vtune"] - table["search_vtune"])
        band = table["lock_band"] - 1
        return Tank.through(band, lock * (1 + table["band_step"]), lock,
                            table["kvco"] * (table["search_vtune"] - table["vtune_low"]),
                            table["kvco"] * (table["vtune_high"] - table["search_vtune"]))
    scale = TARGET / table["window"]
    return Tank.through(table["band"], table["count"] * scale, table["count_next"] * scale,
                        table["reach_down"], table["reach_up"])


def now_ps():
    return int(get_sim_time("ps"))


class Oscillator:
    """Drives div_out at f(band)/24, runs open at the search voltage, and locks or rails when closed."""

    def __init__(self, dut, tank, reference_start, first_edge=3_000, settle=1_000_000, lag=20):
        self.dut = dut
        self.tank = tank
        self.reference_start = reference_start
        self.first_edge = first_edge
        self.settle = settle
        self.lag = lag
        self.offsets = {}
        self.extra = False
        self.missing = False

    def closed_frequency(self, band):
        if band in self.offsets:
            return TARGET * (1 + self.offsets[band])
        return self.tank.closed(band)

    async def run(self):
        dut = self.dut
        dut.div_out.value = 0
        last = None
        anchor = None
        while True:
            if not int(dut.en_vco.value):
                dut.div_out.value = 0
                last = anchor = None
                await RisingEdge(dut.en_vco)
                continue
            now = now_ps()
            band = int(dut.band.value)
            closed = int(dut.cp_en.value) == 1 and int(dut.hold.value) == 0
            if last is None:
                edge = now + self.first_edge
            elif closed and self.closed_frequency(band) == TARGET:
                index = round((last - self.reference_start) / REF_PERIOD_PS) + 1
                reference = self.reference_start + index * REF_PERIOD_PS
                if anchor is None:
                    error = last - (reference - REF_PERIOD_PS) - self.lag
                    anchor = (reference, error)
                error = anchor[1] * math.exp(-(reference - anchor[0]) / self.settle)
                edge = reference + self.lag + round(error)
            else:
                anchor = None
                frequency = self.closed_frequency(band) if closed else self.tank.frequency(band)
                edge = last + round(DIVIDE / frequency * 1e12)
            period = edge - last if last is not None else REF_PERIOD_PS
            await Timer(max(edge - now, 1), "ps")
            last = edge
            if not int(dut.en_vco.value):
                continue
            if self.missing:
                self.missing = False
                continue
            dut.div_out.value = 1
            if self.extra:
                # an extra edge early in the cycle, as a slip would leave it
                self.extra = False
                await Timer(1_000, "ps")
                dut.div_out.value = 0
                await Timer(1_000, "ps")
                dut.div_out.value = 1
                await Timer(period // 2 - 2_000, "ps")
            else:
                await Timer(period // 2, "ps")
            dut.div_out.value = 0


class PhaseDetector:
    """Tri-state detector on ref_clk and div_out, enabled with the pump, with its reset delay."""

    def __init__(self, dut, reset_delay=200):
        self.dut = dut
        self.reset_delay = reset_delay
        self.up = 0
        self.dn = 0
        self.resetting = False

    def drive(self):
        self.dut.up_mon.value = self.up
        self.dut.dn_mon.value = self.dn

    async def watch(self, signal, side):
        while True:
            if not int(self.dut.cp_en.value):
                self.up = self.dn = 0
                self.drive()
                await RisingEdge(self.dut.cp_en)
                continue
            await RisingEdge(signal)
            if self.resetting or not int(self.dut.cp_en.value):
                continue
            setattr(self, side, 1)
            self.drive()
            if self.up and self.dn:
                self.resetting = True
                cocotb.start_soon(self.clear())

    async def clear(self):
        await Timer(self.reset_delay, "ps")
        self.up = self.dn = 0
        self.resetting = False
        self.drive()


class Apb:
    def __init__(self, dut):
        self.dut = dut

    async def transfer(self, address, data=None):
        """One APB3 transfer; returns (prdata, pslverr)."""
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = 0 if data is None else data
        await RisingEdge(dut.ref_clk)
        dut.penable.value = 1
        await ReadOnly()
        if int(dut.pready.value) != 1:
            raise AssertionError("pready is low in the access phase")
        result = int(dut.prdata.value), int(dut.pslverr.value)
        await RisingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return result

    async def read(self, address):
        value, error = await self.transfer(address)
        if error:
            raise AssertionError(f"read of 0x{address:02x} gave pslverr")
        return value

    async def write(self, address, data):
        _, error = await self.transfer(address, data)
        if error:
            raise AssertionError(f"write of 0x{address:02x} gave pslverr")


class Recorder:
    """Keeps the times of state changes and every count window with its band."""

    def __init__(self, dut):
        self.dut = dut
        self.states = []
        self.counts = []
        self.locked_rises = []

    async def watch_state(self):
        signal = self.dut.sequencer.state
        while True:
            await ReadOnly()
            value = int(signal.value)
            if not self.states or value != self.states[-1][1]:
                self.states.append((now_ps(), value))
            await signal.value_change

    async def watch_counts(self):
        while True:
            await RisingEdge(self.dut.counter.done)
            await ReadOnly()
            self.counts.append((int(self.dut.band.value), int(self.dut.counter.count.value)))

    async def watch_locked(self):
        while True:
            await RisingEdge(self.dut.locked)
            self.locked_rises.append(now_ps())

    def entered(self, state, after=0):
        """Time of the first entry into a state at or after a time, or None."""
        return next((time for time, value in self.states if value == state and time >= after), None)


class Bench:
    def __init__(self, dut, tank):
        self.dut = dut
        self.apb = Apb(dut)
        self.recorder = Recorder(dut)
        self.reference_start = 0
        self.oscillator = None
        self.tank = tank

    async def start(self, first_edge=3_000):
        dut = self.dut
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "div_out", "up_mon", "dn_mon"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 1
        await Timer(1, "ns")
        dut.rst_n.value = 0
        self.reference_start = now_ps()
        Clock(dut.ref_clk, REF_PERIOD_PS, "ps").start(start_high=True)
        await Timer(50, "ns")
        dut.rst_n.value = 1
        self.oscillator = Oscillator(dut, self.tank, self.reference_start, first_edge=first_edge)
        detector = PhaseDetector(dut)
        cocotb.start_soon(self.oscillator.run())
        cocotb.start_soon(detector.watch(dut.ref_clk, "up"))
        cocotb.start_soon(detector.watch(dut.div_out, "dn"))
        cocotb.start_soon(self.recorder.watch_state())
        cocotb.start_soon(self.recorder.watch_counts())
        cocotb.start_soon(self.recorder.watch_locked())
        await RisingEdge(dut.ref_clk)

    def state(self):
        return int(self.dut.sequencer.state.value)

    async def until(self, condition, timeout_us, what):
        """Polls every 100 ns; fails after the time-out."""
        deadline = now_ps() + int(timeout_us * 1e6)
        while not condition():
            if now_ps() >= deadline:
                raise AssertionError(f"{what} did not happen within {timeout_us} us")
            await Timer(100, "ns")

    async def until_state(self, state, timeout_us):
        await self.until(lambda: self.state() == state, timeout_us, f"state {state}")
