# =============================================================================
# test_gear_hold.py: forced fast gear through lock
# =============================================================================

import cocotb
from cocotb.triggers import RisingEdge, ReadOnly

from azuq_model import (AnalogPath, ADJUSTER_STEP_PS, start, bus_read, bus_write,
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
