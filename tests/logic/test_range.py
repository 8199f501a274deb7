# =============================================================================
# test_range.py: adjuster range chosen by measured step
# =============================================================================

import cocotb
from cocotb.triggers import RisingEdge, ReadOnly

from azuq_model import (wait_for, AnalogPath, TRIM_STEP_PCT, signed_code, read_trims, start,
                        bus_read, bus_write, CONTROL)

REACH_PS = 22.1
QUADRATURE_LIMIT_PS = 2.5
HANG_LIMIT = 1000

# Reset release to enabled outputs
START_LIMIT_PS = 8000000

# Range 3 reaches 6.3 ps, enough for 5 ps of skew but not for a 4% duty step
SLOW_STEP_PS = {3: 0.1, 2: 0.2, 1: 0.4, 0: 0.8}

# Even range 0 reaches only 20.2 ps
SHORT_STEP_PS = {3: 0.04, 2: 0.08, 1: 0.16, 0: 0.32}

FAST_UPDATE_PS = 10000
SLOW_UPDATE_PS = 20000

# Four cycles while the gates shut, the trim searches, three trim-free ranges
# tried, then the seven-step search, six cycles a pair
RECALIBRATION_CYCLES = 4 + 16 * 6 + 3 * 7 * 6 + 7 * 6


def finest_reaching_range(path):
    for range_code in (3, 2, 1, 0):
        if 63 * path.step_ps[range_code] >= REACH_PS:
            return range_code
    return None


def quadrature_error_ps(dut, path):
    return path.spacing_ps(int(dut.code.value), int(dut.range.value))


async def wait_cal_done(dut, update, upd_period_ps):
    first = update.rising_edges
    while int(dut.cal_done.value) == 0:
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        assert update.rising_edges - first <= HANG_LIMIT, "calibration did not finish"
    cycles = update.rising_edges - first
    dut._log.info("calibration took %d update cycles at %d ps, range %d, s = %d",
                  cycles, upd_period_ps, int(dut.range.value), signed_code(int(dut.code.value)))
    return cycles


async def calibrate(dut, path, upd_period_ps):
    """Calibrate from reset and return the time taken in ps."""
    update = await start(dut, path, upd_period_ps=upd_period_ps)
    return await wait_cal_done(dut, update, upd_period_ps) * upd_period_ps


# -----------------------------------------------------------------------------
# Input duty step after calibration
# -----------------------------------------------------------------------------


async def duty_step_renulled(dut, upd_period_ps):
    path = AnalogPath(spacing_error_ps=5.0, step_ps=SLOW_STEP_PS)
    assert abs(path.null_s(3)) <= 63, "range 3 must null the skew present at calibration"
    duration_ps = await calibrate(dut, path, upd_period_ps)

    assert int(dut.cal_fail.value) == 0, "cal_fail with a reaching range"
    range_code = int(dut.range.value)
    assert range_code == finest_reaching_range(path) == 1, f"range {range_code}"
    s = signed_code(int(dut.code.value))
    assert abs(s - path.null_s(range_code)) <= 1, f"s = {s}, null {path.null_s(range_code):.2f}"
    await wait_for(dut, lambda: int(dut.locked.value) == 1 and int(dut.en.value) == 0xF, 100,
                   "lock with the gates open")

    # Input duty from 50 to 54%, beyond what range 3 could have followed
    path.input_duty_pct = 54.0
    assert abs(path.null_s(3)) > 63
    assert abs(path.null_s(range_code)) < 63
    dut._log.info("duty step moves the null to s = %.2f", path.null_s(range_code))
    await wait_for(dut, lambda: int(dut.locked.value) == 0, 100, "lock drop after the duty step")
    await wait_for(dut, lambda: (int(dut.locked.value) == 1
                                 and abs(quadrature_error_ps(dut, path)) <= QUADRATURE_LIMIT_PS),
                   300, "relock within the quadrature limit")

    worst = 0.0
    for _ in range(200):
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        worst = max(worst, abs(quadrature_error_ps(dut, path)))
        assert int(dut.range.value) == range_code
    dut._log.info("worst quadrature error after the step %.2f ps", worst)
    assert worst <= QUADRATURE_LIMIT_PS, f"quadrature error {worst:.2f} ps after the duty step"
    assert duration_ps <= START_LIMIT_PS, f"calibration took {duration_ps / 1e6:.2f} us"


@cocotb.test()
async def duty_step_at_3g2(dut):
    await duty_step_renulled(dut, FAST_UPDATE_PS)


@cocotb.test()
async def duty_step_at_1g6(dut):
    await duty_step_renulled(dut, SLOW_UPDATE_PS)

@cocotb.test()
async def recalibration_search_length(dut):
    # A requested calibration finds the frequency count already valid, so
    # its length is the search alone.
    path = AnalogPath(spacing_error_ps=5.0, step_ps=SLOW_STEP_PS)
    update = await start(dut, path, upd_period_ps=FAST_UPDATE_PS)
    await wait_cal_done(dut, update, FAST_UPDATE_PS)
    control = await bus_read(dut, CONTROL)
    await bus_write(dut, CONTROL, control | 0x1)
    await wait_for(dut, lambda: int(dut.cal_done.value) == 0, 10, "calibration restart")
    cycles = await wait_cal_done(dut, update, FAST_UPDATE_PS)
    assert int(dut.cal_fail.value) == 0 and int(dut.range.value) == 1
    assert abs(cycles - RECALIBRATION_CYCLES) <= 3, f"{cycles} update cycles, {RECALIBRATION_CYCLES} expected"

# -----------------------------------------------------------------------------
# Reach threshold
# -----------------------------------------------------------------------------


@cocotb.test()
async def reach_threshold(dut):
    # Range 3 steps of 0.38 ps reach 23.9 ps, and 0.32 ps only 20.2 ps
    for upd_period_ps in (FAST_UPDATE_PS, SLOW_UPDATE_PS):
        for finest_step, expected in ((0.38, 3), (0.32, 2)):
            step = {code: finest_step * 2 ** (3 - code) for code in range(4)}
            path = AnalogPath(spacing_error_ps=-2.0, step_ps=step)
            duration_ps = await calibrate(dut, path, upd_period_ps)
            where = f"range 3 step {finest_step} ps at {upd_period_ps} ps"
            assert int(dut.cal_fail.value) == 0, where
            assert int(dut.range.value) == expected, f"range {int(dut.range.value)}, {where}"
            assert duration_ps <= START_LIMIT_PS, f"calibration took {duration_ps / 1e6:.2f} us, {where}"

# -----------------------------------------------------------------------------
# No range reaches
# -----------------------------------------------------------------------------


@cocotb.test()
async def no_reach_keeps_coarsest(dut):
    path = AnalogPath(spacing_error_ps=5.0, step_ps=SHORT_STEP_PS)
    assert finest_reaching_range(path) is None
    duration_ps = await calibrate(dut, path, FAST_UPDATE_PS)
    assert int(dut.cal_fail.value) == 0, "cal_fail with both crossings inside range 0"
    assert int(dut.range.value) == 0
    s = signed_code(int(dut.code.value))
    assert abs(s - path.null_s(0)) <= 1, f"s = {s}, null {path.null_s(0):.2f}"
    await wait_for(dut, lambda: int(dut.locked.value) == 1 and int(dut.en.value) == 0xF, 100,
                   "lock with the gates open")
    assert duration_ps <= START_LIMIT_PS, f"calibration took {duration_ps / 1e6:.2f} us"


@cocotb.test()
async def longest_search(dut):
    # Every trim null sits 0.4 LSB above zero, so each takes the rail check,
    # and every range is tried before range 0 is kept.
    null_duty = 50.0 - TRIM_STEP_PCT * (0.4 - 8)
    duty_q = null_duty - TRIM_STEP_PCT * 8 - TRIM_STEP_PCT * (0.4 - 8)
    duty = (null_duty, duty_q, null_duty, null_duty)
    for upd_period_ps in (SLOW_UPDATE_PS, FAST_UPDATE_PS):
        path = AnalogPath(spacing_error_ps=5.0, duty_pct=duty, step_ps=SHORT_STEP_PS)
        duration_ps = await calibrate(dut, path, upd_period_ps)
        assert int(dut.cal_fail.value) == 0 and int(dut.range.value) == 0
        assert all(trim <= 1 for trim in read_trims(dut)), f"trims {read_trims(dut)}"
        assert duration_ps <= START_LIMIT_PS, f"calibration took {duration_ps / 1e6:.2f} us"


async def crossing_missing(dut, skew_ps):
    path = AnalogPath(spacing_error_ps=skew_ps, step_ps=SHORT_STEP_PS)
    duration_ps = await calibrate(dut, path, FAST_UPDATE_PS)
    assert int(dut.cal_fail.value) == 1, "cal_fail not set"
    assert int(dut.range.value) == 0, "coarsest range not kept"
    for _ in range(100):
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        assert int(dut.en.value) == 0, "gates opened after cal_fail"
    assert duration_ps <= START_LIMIT_PS, f"calibration took {duration_ps / 1e6:.2f} us"


@cocotb.test()
async def high_crossing_beyond_code(dut):
    # Null at s = +93.75 on range 0
    await crossing_missing(dut, -30.0)
    assert signed_code(int(dut.code.value)) == 63, "adjuster not at its rail"


@cocotb.test()
async def low_crossing_beyond_code(dut):
    # Null at s = -62.5 on range 0, but the vlo crossing lies at -76.6
    await crossing_missing(dut, 20.0)
