"""cocotb driver that closes the event model around brusk_ctrl, one cold start a closing phase."""

import json
import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.event import EventLoop, Inputs, ModelError, load_parameters, phase_errors, settle_time

PERIOD_PS = 10000
TOLERANCE_S = 50e-12
CONFIRM_S = 5e-6
LIMIT_S = 80e-6
CTRL = 0x00
CTRL_ENABLE = 0x1


def outputs(dut):
    return Inputs(en_bias=int(dut.en_bias.value), en_vco=int(dut.en_vco.value), kick=int(dut.kick.value),
                  band=int(dut.band.value), hold=int(dut.hold.value), cp_en=int(dut.cp_en.value))


async def apb_write(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.psel.value = 1
    dut.pwrite.value = 1
    dut.paddr.value = address
    dut.pwdata.value = data
    dut.penable.value = 0
    await FallingEdge(dut.ref_clk)
    dut.penable.value = 1
    while True:
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if int(dut.pready.value):
            break
    if int(dut.pslverr.value):
        raise RuntimeError(f"APB write to 0x{address:02x} gave PSLVERR")
    await FallingEdge(dut.ref_clk)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0


def settled_since(loop, now):
    """Start of the present run of reference edges within the tolerance, leaving out the last,
    whose divider edge may still be on its way."""
    edges = [edge for edge in loop.reference_edges if edge < now - loop.period]
    errors = phase_errors(edges, loop.divider_edges, loop.period)
    return settle_time(edges, errors, TOLERANCE_S), edges, errors


async def cold_start(dut, parameters, phase):
    """Reset, enable, then run the loop until lock has held for CONFIRM_S or LIMIT_S has passed."""
    dut.rst_n.value = 0
    for name in ("div_out", "up_mon", "dn_mon", "psel", "penable", "pwrite"):
        getattr(dut, name).value = 0
    for _ in range(4):
        await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    start = get_sim_time("ps") * 1e-12
    await apb_write(dut, CTRL, CTRL_ENABLE)

    await ReadOnly()
    now = get_sim_time("ps")
    loop = EventLoop(parameters, time=now * 1e-12, reference_start=0.0, closing_phase=phase)
    locked_at = None
    settled_at = None
    band = None
    bands = []
    cycles = 0
    confirmed = False
    while True:
        state = outputs(dut)
        if state.cp_en and band is None:
            band = state.band
        if not bands or bands[-1][1] != state.band:
            bands.append((now * 1e-12 - start, state.band))
        if int(dut.locked.value):
            if locked_at is None:
                locked_at = (now - PERIOD_PS / 2) * 1e-12
        else:
            locked_at = None

        later = now * 1e-12 - start
        cycles += 1
        if locked_at is not None and cycles % 50 == 0:
            settled_at, _, _ = settled_since(loop, now * 1e-12)
            if settled_at is not None and now * 1e-12 - max(locked_at, settled_at) >= CONFIRM_S:
                confirmed = True
                break
        if later >= LIMIT_S:
            break

        # drive the model's transitions within this cycle
        events = loop.advance((now + PERIOD_PS) * 1e-12, state)
        present = now
        for time, name, level in events:
            at = min(max(round(time * 1e12), now + 1), now + PERIOD_PS - 1)
            if at > present:
                await Timer(at - present, unit="ps")
                present = at
            getattr(dut, name).value = level
        await FallingEdge(dut.ref_clk)
        await ReadOnly()
        now = get_sim_time("ps")

    settled_at, edges, errors = settled_since(loop, now * 1e-12)
    lock_time = max(locked_at, settled_at) - start if confirmed else None
    closing = None
    if loop.closed_at is not None:
        after = [k for k, edge in enumerate(edges) if edge > loop.closed_at]
        if after and not math.isnan(errors[after[0]]):
            closing = float(errors[after[0]])
    return {"closing_phase": phase, "start_s": start, "closed_s": loop.closed_at, "locked_s": locked_at,
            "settled_s": settled_at, "lock_time_s": lock_time, "band": band, "closing_error_s": closing,
            "vtune_end_v": loop.vtune, "run_s": now * 1e-12 - start, "bands": bands}


@cocotb.test()
async def lock_sweep(dut):
    parameters = load_parameters(os.environ["BRUSK_PARAMETERS"])
    phases = [float(value) for value in os.environ["BRUSK_PHASES"].split(",")]
    dut.paddr.value = 0
    dut.pwdata.value = 0
    Clock(dut.ref_clk, PERIOD_PS, unit="ps").start()

    results = []
    try:
        for phase in phases:
            results.append(await cold_start(dut, parameters, phase))
            dut._log.info("closing phase %+.4f: %s", phase, results[-1])
            await RisingEdge(dut.ref_clk)
    except ModelError as error:
        results = {"error": str(error)}
        raise
    finally:
        with open(os.environ["BRUSK_RESULT"], "w") as handle:
            json.dump(results, handle, indent=1)
