# =============================================================================
# test_gear_hold.py: forced fast gear through lock
# =============================================================================

import cocotb
from cocotb.triggers import RisingEdge, ReadOnly

from azuq_model import (AnalogPath, ADJUSTER_STEP_PS, start, bus_read, bus_write, signed_code,
                        CONTROL, STATUS, STATUS_FAST_GEAR)


@cocotb.test()
async def forced_fast_gear_holds(dut):
    path = AnalogPath(spacing_error_ps=-9.7 * ADJUSTER_STEP_PS[3])
    await start(dut, path)
    for _ in range(40):
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        if int(dut.locked.value):
            break
    assert int(dut.locked.value) == 1, "no lock in the forced fast gear"

    for _ in range(300):
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        assert int(dut.fast_gear.value) == 1, "left the forced fast gear"
        assert int(dut.sel.value) == 0, "slow-gear frame in the forced fast gear"
        assert int(dut.locked.value) == 1, "lock lost while dithering"

    # Back to automatic: the locked loop takes the slow gear
    control = await bus_read(dut, CONTROL)
    await bus_write(dut, CONTROL, control & ~0xC)
    for _ in range(20):
        await RisingEdge(dut.upd_clk)
    assert (await bus_read(dut, STATUS)) & STATUS_FAST_GEAR == 0, "slow gear not taken"


@cocotb.test()
async def lagging_detector_circle_holds_lock(dut):
    # Null 0.1 LSB above s = 9, read with a quarter of the last step still
    # present, so the forced fast gear circles over three codes. Only a third
    # step one way may drop lock there.
    path = AnalogPath(spacing_error_ps=-9.1 * ADJUSTER_STEP_PS[3], offset_ps=0.01, lag=0.25)
    await start(dut, path)
    for _ in range(40):
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        if int(dut.locked.value):
            break
    assert int(dut.locked.value) == 1, "no lock in the forced fast gear"

    codes = []
    for _ in range(100):
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        codes.append(signed_code(int(dut.code.value)))
        assert int(dut.locked.value) == 1, f"lock lost in the circle, codes {codes}"
    assert max(codes) - min(codes) == 2, f"no three-code circle, codes {sorted(set(codes))}"
