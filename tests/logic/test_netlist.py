# =============================================================================
# test_netlist.py: frequency count on the gate netlist with skewed flops
# =============================================================================

import cocotb
from cocotb.triggers import Timer

from azuq_model import AnalogPath, start, bus_read, FREQUENCY

# Update edges land 100 ps before reference edges, inside the 0 to 200 ps
# over which the cells' flops change, spread by up to 100 ps either way.
# A count window spans 128 reference cycles of 10 ns.
PHASE_PS = 9900
SPREAD_PS = 100
RATES = ((10000, 128), (20000, 64))
SETTLE_US = 3


@cocotb.test()
async def frequency_count_with_aligned_clocks(dut):
    # The synchroniser samples the Gray count as its flops change. Decode
    # logic between them can glitch through a third value, which counts +5
    # for one step and reads the window 4 high.
    for period_ps, expected in RATES:
        await start(dut, AnalogPath(), upd_period_ps=period_ps, upd_phase_ps=PHASE_PS,
                    upd_jitter_ps=SPREAD_PS)
        await Timer(SETTLE_US, unit="us")
        counts = []
        for _ in range(3):
            counts.append(await bus_read(dut, FREQUENCY))
            await Timer(128 * 10, unit="ns")
        dut._log.info("update period %d ps: counts %s, %d expected", period_ps, counts, expected)
        wrong = [count for count in counts if abs(count - expected) > 1]
        assert not wrong, f"counts {counts} at {period_ps} ps, {expected} expected"
