# =============================================================================
# test_calibration.py: calibration, registers and frequency count
# =============================================================================

import cocotb
from cocotb.triggers import RisingEdge, Timer, ReadOnly

from azuq_model import (AnalogPath, TRIM_STEP_PCT, signed_code, read_trims, start,
                        wait_update_cycles, bus_read, bus_write,
                        CONTROL, PRESET_S, PRESET_RANGE, PRESET_TRIM, STATUS,
                        FREQUENCY, LIVE_CODE, LIVE_TRIM,
                        STATUS_CAL_DONE, STATUS_CAL_FAIL, STATUS_CAL_VALID)

HANG_LIMIT = 1000
DURATIONS = "calibration_cycles.txt"

# Raw duty cycles of I, Q, Ib, Qb in percent
RAW_DUTY = (50.95, 49.2, 51.4, 48.7)


def trim_null(duty, target=50.0):
    return 8 + (target - duty) / TRIM_STEP_PCT


CAL_WAIT = 3      # sequencer state waiting for a valid frequency count


async def wait_cal_done(dut, update):
    first = update.rising_edges
    waiting = 0
    while int(dut.cal_done.value) == 0:
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        waiting += int(dut.sequencer.state.value) == CAL_WAIT
        assert update.rising_edges - first <= HANG_LIMIT, "calibration did not finish"
    dut._log.info("%d update cycles waited for a valid frequency count", waiting)
    return update.rising_edges - first


def record_duration(case, cycles, allowance=0):
    """Calibration length, judged against its budgets by tests/test_logic.py."""
    with open(DURATIONS, "a") as record:
        record.write(f"{case} {cycles} {allowance}\n")

# -----------------------------------------------------------------------------
# Calibration
# -----------------------------------------------------------------------------


@cocotb.test()
async def calibration_converges(dut):
    path = AnalogPath(spacing_error_ps=-20.3, duty_pct=RAW_DUTY)
    update = await start(dut, path)
    cycles = await wait_cal_done(dut, update)
    dut._log.info("calibration took %d update cycles", cycles)

    assert int(dut.cal_fail.value) == 0, "cal_fail on a reachable null"
    range_code = int(dut.range.value)
    assert range_code == 2, f"range {range_code}, expected 2"
    s = signed_code(int(dut.code.value))
    assert abs(s - path.null_s(range_code)) <= 1, f"s = {s}, null {path.null_s(range_code):.2f}"

    trims = read_trims(dut)
    for index, name in ((0, "I"), (2, "Ib"), (3, "Qb")):
        null = trim_null(RAW_DUTY[index])
        assert abs(trims[index] - null) <= 1, f"trim {name} = {trims[index]}, null {null:.2f}"
    null_q = trim_null(RAW_DUTY[1], path.duty(0, trims[0]))
    assert abs(trims[1] - null_q) <= 1, f"trim Q = {trims[1]}, null {null_q:.2f}"

    await wait_update_cycles(dut, 2)
    await ReadOnly()
    assert int(dut.en.value) == 0xF and int(dut.park.value) == 0, "gates closed after calibration"
    for _ in range(40):
        await RisingEdge(dut.upd_clk)
    assert int(dut.locked.value) == 1, "no lock after calibration"
    record_duration("calibration_converges", cycles)


@cocotb.test()
async def calibration_out_of_reach(dut):
    path = AnalogPath(spacing_error_ps=-150.0, duty_pct=RAW_DUTY)
    update = await start(dut, path)
    cycles = await wait_cal_done(dut, update)
    dut._log.info("failed calibration took %d update cycles", cycles)
    assert int(dut.cal_fail.value) == 1, "cal_fail not set"
    assert int(dut.range.value) == 0, "coarsest range not reached"
    assert signed_code(int(dut.code.value)) == 63, "adjuster not at its rail"

    for _ in range(200):
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        assert int(dut.en.value) == 0, "gates opened after cal_fail"
    status = await bus_read(dut, STATUS)
    assert status & STATUS_CAL_FAIL and not status & STATUS_CAL_VALID

    # Software enable opens them
    control = await bus_read(dut, CONTROL)
    await bus_write(dut, CONTROL, control | 0x10)
    for _ in range(4):
        await RisingEdge(dut.upd_clk)
    await ReadOnly()
    assert int(dut.en.value) == 0xF, "software enable did not open the gates"
    record_duration("calibration_out_of_reach", cycles)


@cocotb.test()
async def calibration_longest_path(dut):
    # Every trim null sits 0.4 LSB above zero, so each takes the rail check,
    # and only the coarsest range reaches the quadrature null.
    null_duty = 50.0 - TRIM_STEP_PCT * (0.4 - 8)
    duty_i_trimmed = null_duty - TRIM_STEP_PCT * 8
    duty_q = duty_i_trimmed - TRIM_STEP_PCT * (0.4 - 8)
    duty = (null_duty, duty_q, null_duty, null_duty)
    path = AnalogPath(spacing_error_ps=-100.7, duty_pct=duty)
    update = await start(dut, path)
    cycles = await wait_cal_done(dut, update)
    dut._log.info("longest calibration took %d update cycles", cycles)
    assert int(dut.cal_fail.value) == 0, "cal_fail with every null in reach"
    assert int(dut.range.value) == 0
    assert abs(signed_code(int(dut.code.value)) - path.null_s(0)) <= 1
    assert all(trim <= 1 for trim in read_trims(dut)), f"trims {read_trims(dut)}"
    record_duration("calibration_longest_path", cycles)


@cocotb.test()
async def calibration_trim_out_of_reach(dut):
    path = AnalogPath(spacing_error_ps=-20.3, duty_pct=(54.0, 49.2, 51.4, 48.7))
    update = await start(dut, path)
    cycles = await wait_cal_done(dut, update)
    assert int(dut.cal_fail.value) == 1, "cal_fail not set for a trim beyond reach"
    assert int(dut.trim_i.value) == 0
    for _ in range(100):
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        assert int(dut.en.value) == 0, "gates opened after cal_fail"
    record_duration("calibration_trim_out_of_reach", cycles)


@cocotb.test()
async def loss_during_calibration_restarts(dut):
    path = AnalogPath(spacing_error_ps=-20.3, duty_pct=RAW_DUTY)
    update = await start(dut, path)
    await wait_update_cycles(dut, 60)
    assert int(dut.cal_done.value) == 0

    update.stop_level = 0
    update.running = False
    await Timer(300, unit="ns")
    await ReadOnly()
    assert int(dut.park.value) == 1 and int(dut.loss.value) == 1, "loss not seen"
    await RisingEdge(dut.ref_clk)

    update.running = True
    restart = update.rising_edges
    restarted = False
    while int(dut.cal_done.value) == 0:
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        assert int(dut.en.value) == 0, "gates opened before calibration finished"
        if int(dut.sel.value) == 1 and int(dut.trim_i.value) == 8 and update.rising_edges - restart <= 4:
            restarted = True
        assert update.rising_edges - restart <= HANG_LIMIT, "calibration did not finish"
    cycles = update.rising_edges - restart
    dut._log.info("restarted calibration took %d update cycles", cycles)
    assert restarted, "calibration did not restart from the first trim"
    assert int(dut.cal_fail.value) == 0
    for _ in range(60):
        await RisingEdge(dut.upd_clk)
    await ReadOnly()
    assert int(dut.en.value) == 0xF, "gates closed after the restarted calibration"
    # the restart is seen up to 4 cycles late
    record_duration("restarted", cycles, allowance=4)

# -----------------------------------------------------------------------------
# Registers
# -----------------------------------------------------------------------------


@cocotb.test()
async def register_preset_load(dut):
    path = AnalogPath(spacing_error_ps=5.1, duty_pct=RAW_DUTY)
    update = await start(dut, path)
    await wait_update_cycles(dut, 10)

    await bus_write(dut, PRESET_S, (-20) & 0x7F)
    await bus_write(dut, PRESET_RANGE, 1)
    await bus_write(dut, PRESET_TRIM, 0x3579)
    assert await bus_read(dut, PRESET_S) == 0x6C
    assert await bus_read(dut, PRESET_RANGE) == 1
    assert await bus_read(dut, PRESET_TRIM) == 0x3579

    control = await bus_read(dut, CONTROL)
    assert control == 0xF400, f"control reset value {control:#06x}"
    await bus_write(dut, CONTROL, control | 0x2 | 0x4)
    for _ in range(4):
        await RisingEdge(dut.upd_clk)
    await ReadOnly()
    assert signed_code(int(dut.code.value)) in (-20, -19), "preset s not loaded"
    assert int(dut.range.value) == 1
    assert read_trims(dut) == [9, 7, 5, 3]
    assert int(dut.fast_gear.value) == 1

    status = await bus_read(dut, STATUS)
    assert status & STATUS_CAL_VALID and not status & STATUS_CAL_DONE
    live = await bus_read(dut, LIVE_TRIM)
    assert live == 0x3579, f"live trims {live:#06x}"

    # The forced fast gear walks s to the null, about -5 at range 1
    for _ in range(80):
        await RisingEdge(dut.upd_clk)
    live = await bus_read(dut, LIVE_CODE)
    s = (live & 0x7F) - ((live & 0x40) << 1)
    assert (live >> 8) & 3 == 1 and abs(s - path.null_s(1)) <= 1, f"live code {live:#06x}"

    # Calibration restart
    await bus_write(dut, CONTROL, (control | 0x2 | 0x4) | 0x1)
    assert (await bus_read(dut, CONTROL)) & 0x1 == 0
    for _ in range(4):
        await RisingEdge(dut.upd_clk)
    status = await bus_read(dut, STATUS)
    assert not status & STATUS_CAL_VALID and int(dut.en.value) == 0


@cocotb.test()
async def frequency_count(dut):
    path = AnalogPath()
    for period_ps, expected in ((10000, 128), (20000, 64), (13333, 96)):
        await start(dut, path, upd_period_ps=period_ps)
        await Timer(3, unit="us")
        count = await bus_read(dut, FREQUENCY)
        assert abs(count - expected) <= 1, f"count {count} at {period_ps} ps, expected {expected}"
