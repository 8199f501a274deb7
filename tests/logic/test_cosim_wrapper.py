# =============================================================================
# test_cosim_wrapper.py: bit order of the d_cosim wrapper vectors
# =============================================================================

import cocotb
from cocotb.triggers import Timer

# Built with s = -4, range 2 and trims I, Q, Ib, Qb = 1, 2, 3, 4
FIELDS = (
    ("code", 7, 0x04), ("range", 2, 2), ("trim_i", 4, 1), ("trim_q", 4, 2),
    ("trim_ib", 4, 3), ("trim_qb", 4, 4), ("en", 4, 0), ("park", 1, 1),
    ("sel", 3, 0), ("swap", 1, 0), ("locked", 1, 0), ("loss", 1, 0),
    ("cal_done", 1, 0), ("cal_fail", 1, 0), ("fast_gear", 1, 1), ("spare", 1, 0),
)


def unpack(word):
    fields = {}
    position = 40
    for name, width, _ in FIELDS:
        position -= width
        fields[name] = (word >> position) & ((1 << width) - 1)
    return fields


@cocotb.test()
async def output_fields_after_reset(dut):
    assert sum(width for _, width, _ in FIELDS) == 40
    # din = {ref_clk, rst_n, upd_clk, cmp}, reset held, no clocks
    dut.din.value = 0b0000
    await Timer(5, unit="ns")
    word = (int(dut.dout_high.value) << 32) | int(dut.dout_low.value)
    fields = unpack(word)
    for name, _, expected in FIELDS:
        assert fields[name] == expected, f"{name} = {fields[name]}, expected {expected}"

    # Controller ports follow the input bits
    for bit, port in ((3, "ref_clk"), (2, "rst_n"), (1, "upd_clk"), (0, "cmp")):
        dut.din.value = 1 << bit
        await Timer(1, unit="ns")
        assert int(getattr(dut.controller, port).value) == 1, f"din[{bit}] does not reach {port}"
