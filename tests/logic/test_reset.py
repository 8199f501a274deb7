# =============================================================================
# test_reset.py: no unknown output during or after reset
# =============================================================================

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from azuq_model import AnalogPath, start, bus_idle

OUTPUTS = ("code", "range", "trim_i", "trim_q", "trim_ib", "trim_qb", "en", "park",
           "sel", "swap", "locked", "loss", "cal_done", "cal_fail", "fast_gear",
           "prdata", "pready")


# Read by the logic bench, which counts one line per unknown output
UNKNOWNS = "reset_unknowns.txt"


def unknown_bits(dut):
    bad = []
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        if "x" in text or "z" in text:
            bad.append(f"{name}={text}")
    with open(UNKNOWNS, "a") as record:
        record.writelines(f"{get_sim_time('ns'):.0f} ns {entry}\n" for entry in bad)
    return bad


@cocotb.test()
async def reset_without_clocks(dut):
    bus_idle(dut)
    dut.cmp.value = 0
    dut.ref_clk.value = 0
    dut.upd_clk.value = 0
    dut.rst_n.value = 1
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(5, unit="ns")
    bad = unknown_bits(dut)
    assert not bad, "unknown outputs in reset: " + ", ".join(bad)
    assert int(dut.park.value) == 1 and int(dut.en.value) == 0


@cocotb.test()
async def reset_with_clocks(dut):
    await start(dut, AnalogPath())
    for _ in range(100):
        await Timer(5, unit="ns")
        bad = unknown_bits(dut)
        assert not bad, "unknown outputs after reset: " + ", ".join(bad)
