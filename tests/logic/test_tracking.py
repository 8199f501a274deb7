# =============================================================================
# test_tracking.py: preset start, loss of input and gears
# =============================================================================

import cocotb
from cocotb.triggers import RisingEdge, Timer, ReadOnly

from azuq_model import (wait_for, AnalogPath, ADJUSTER_STEP_PS, signed_code, read_trims, start,
                        wait_update_cycles, bus_read, bus_write, get_sim_time,
                        STATUS, STATUS_MONITOR)

# The build presets s = 6 at range 3 with mid-scale trims, and the model
# puts the null 3.7 LSB above it.
PRESET_S = 6
NULL_S = 9.7

# Offsets are given as the dead zone that they make with the tt fits of the
# model bench at 1.6 GHz output (4.52 mV/ps, 0.477 ps a code at range 3).
DETECTOR_MV_PER_PS = 4.52
FITTED_STEP_PS = 0.477
SEARCH_SPAN = 8


def preset_path():
    return AnalogPath(spacing_error_ps=-NULL_S * ADJUSTER_STEP_PS[3])



async def lock_and_open(dut, path):
    update = await start(dut, path)
    await wait_for(dut, lambda: (int(dut.en.value) == 0xF and int(dut.locked.value) == 1
                                 and int(dut.park.value) == 0), 60, "lock with the gates open")
    return update

# -----------------------------------------------------------------------------
# Preset start
# -----------------------------------------------------------------------------


async def codes_until_lock(dut, update, limit):
    """Code read at each update edge until lock, which must come within limit edges."""
    codes = []
    while int(dut.locked.value) == 0:
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        codes.append(signed_code(int(dut.code.value)))
        assert update.rising_edges <= limit, \
            f"no lock within {limit} update cycles, codes {codes}"
    return codes


@cocotb.test()
async def preset_locks_within_16_cycles(dut):
    path = preset_path()
    update = await start(dut, path)
    assert signed_code(int(dut.code.value)) == PRESET_S, "reset code is not the preset"
    while int(dut.locked.value) == 0:
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        assert update.rising_edges <= 16, "no lock within 16 update cycles"
    s = signed_code(int(dut.code.value))
    assert abs(s - NULL_S) <= 1, f"locked at s = {s}, null {NULL_S}"
    dut._log.info("locked after %d update cycles at s = %d", update.rising_edges, s)


@cocotb.test()
async def lagging_detector_locks_within_16_cycles(dut):
    # Null 0.1 LSB above a code, read with a quarter of the last step still
    # present, so fast-gear tracking circles over three codes around the
    # null. Lock is taken on the first reversal, before the circle starts.
    path = AnalogPath(spacing_error_ps=-(PRESET_S + 3.1) * ADJUSTER_STEP_PS[3],
                      offset_ps=0.01, lag=0.25)
    update = await start(dut, path)
    codes = await codes_until_lock(dut, update, 16)
    turn = codes.index(max(codes))
    assert codes[-1] < max(codes), f"locked without a reversal, codes {codes}"
    assert abs(codes[-1] - (PRESET_S + 3.1)) <= 1, f"locked away from the null, codes {codes}"
    dut._log.info("locked after %d update cycles, codes %s", update.rising_edges, codes)

class StuckPath(AnalogPath):
    """A dead detector whose comparator output never moves."""

    def __init__(self, level):
        super().__init__(spacing_error_ps=-NULL_S * ADJUSTER_STEP_PS[3])
        self.level = level

    def comparator(self, sel, swap, code, range_code, trims):
        return self.level


async def never_locks(dut, level):
    path = StuckPath(level)
    update = await start(dut, path)
    codes = []
    while update.rising_edges < 80:
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        codes.append(signed_code(int(dut.code.value)))
        assert int(dut.locked.value) == 0, f"lock with cmp stuck at {level}, codes {codes}"
        assert int(dut.fast_gear.value) == 1, f"slow gear with cmp stuck at {level}"

    # The search covers its span on both sides and starts again
    span = set(range(PRESET_S - SEARCH_SPAN, PRESET_S + SEARCH_SPAN + 1))
    assert set(codes) == span, f"codes {sorted(set(codes))} with cmp stuck"
    bottom = codes.index(PRESET_S - SEARCH_SPAN)
    after = [code for code in codes[bottom:] if code != PRESET_S - SEARCH_SPAN]
    assert after and after[0] == PRESET_S, f"no restart from the start code, codes {codes}"


@cocotb.test()
async def stuck_low_comparator_never_locks(dut):
    await never_locks(dut, 0)


@cocotb.test()
async def stuck_high_comparator_never_locks(dut):
    await never_locks(dut, 1)


@cocotb.test()
async def dead_zone_start_locks_after_a_probe(dut):
    # The preset sits on the null and the offset hides 0.3 LSB either side,
    # so every pair holds until a probe moves the code out of the dead zone.
    path = AnalogPath(spacing_error_ps=-PRESET_S * ADJUSTER_STEP_PS[3],
                      offset_ps=0.3 * ADJUSTER_STEP_PS[3])
    update = await start(dut, path)
    codes = await codes_until_lock(dut, update, 16)
    assert PRESET_S + 1 in codes, f"locked without a probe, codes {codes}"
    assert abs(signed_code(int(dut.code.value)) - PRESET_S) <= 1
    dut._log.info("locked after %d update cycles, codes %s", update.rising_edges, codes)


def dead_zone_path(offset_mv, null):
    half_width = offset_mv / DETECTOR_MV_PER_PS / FITTED_STEP_PS
    return AnalogPath(spacing_error_ps=-null * ADJUSTER_STEP_PS[3],
                      offset_ps=half_width * ADJUSTER_STEP_PS[3]), half_width


async def dead_zone_locks(dut, offset_mv, null):
    # Started on the lock code, every pair holds until the search has seen a
    # too-high pair above the holds and a too-low pair below them.
    path, half_width = dead_zone_path(offset_mv, null)
    update = await start(dut, path)
    codes = await codes_until_lock(dut, update, 40)
    s = signed_code(int(dut.code.value))
    assert max(codes) > null + half_width, f"no code above the dead zone, codes {codes}"
    assert min(codes) < null - half_width, f"no code below the dead zone, codes {codes}"
    assert abs(s - null) <= 1, f"locked at s = {s}, null {null}, codes {codes}"
    dut._log.info("%g mV: locked after %d update cycles at s = %d, codes %s",
                  offset_mv, update.rising_edges, s, codes)


@cocotb.test()
async def dead_zone_of_2_mv_locks(dut):
    await dead_zone_locks(dut, 2.0, PRESET_S + 0.2)


@cocotb.test()
async def dead_zone_of_3_mv_locks(dut):
    await dead_zone_locks(dut, 3.0, PRESET_S - 0.4)


@cocotb.test()
async def dead_zone_of_5_mv_locks(dut):
    await dead_zone_locks(dut, 5.0, PRESET_S)

# -----------------------------------------------------------------------------
# Phase-aligned clocks
# -----------------------------------------------------------------------------


async def count_loss(dut, cycles):
    losses = 0
    for _ in range(cycles):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if int(dut.loss.value) or int(dut.park.value):
            losses += 1
    return losses


@cocotb.test()
async def aligned_clocks_never_lose(dut):
    path = preset_path()
    # Period, phase and random edge spread in ps. The spread around an
    # aligned edge stands in for a synchroniser resolving either way.
    cases = [(10000, 0, 0), (10000, 1, 0), (10000, 2500, 0), (10000, 5000, 0),
             (10000, 7500, 0), (10000, 9999, 0), (10001, 0, 0), (9999, 0, 0),
             (20000, 0, 0), (10000, 0, 300), (20000, 0, 300), (20000, 10000, 300)]
    for period_ps, phase_ps, jitter_ps in cases:
        await start(dut, path, upd_period_ps=period_ps, upd_phase_ps=phase_ps,
                    upd_jitter_ps=jitter_ps)
        await Timer(200, unit="ns")
        where = f"period {period_ps} ps, phase {phase_ps} ps, spread {jitter_ps} ps"
        assert int(dut.park.value) == 0, f"park held, {where}"
        losses = await count_loss(dut, 3000)
        assert losses == 0, f"{losses} loss samples, {where}"

# -----------------------------------------------------------------------------
# Loss of input and return
# -----------------------------------------------------------------------------


async def loss_and_return(dut, stop_level, path=None):
    path = path or preset_path()
    update = await lock_and_open(dut, path)

    update.stop_level = stop_level
    update.running = False
    frozen = (int(dut.code.value), int(dut.range.value), int(dut.trim_i.value),
              int(dut.trim_q.value), int(dut.trim_ib.value), int(dut.trim_qb.value))
    while int(dut.park.value) == 0:
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
    park_ns = (get_sim_time("ps") - update.last_rise_ps) / 1000
    dut._log.info("park %.1f ns after the last rising edge", park_ns)
    assert park_ns <= 100, f"park {park_ns:.1f} ns after the last update edge"
    assert int(dut.en.value) == 0, "enables not forced low during loss"

    for _ in range(50):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        now = (int(dut.code.value), int(dut.range.value), int(dut.trim_i.value),
               int(dut.trim_q.value), int(dut.trim_ib.value), int(dut.trim_qb.value))
        assert now == frozen, "codes moved during loss"
        assert int(dut.park.value) == 1 and int(dut.loss.value) == 1

    await RisingEdge(dut.ref_clk)
    update.running = True
    park_released = False
    lock_dropped = False
    relocked = False
    for _ in range(800):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if int(dut.park.value) == 0 and not park_released:
            park_released = True
            assert int(dut.en.value) == 0, "park released with the enables open"
        if int(dut.locked.value) == 0:
            lock_dropped = True
        if lock_dropped and int(dut.locked.value) == 1:
            relocked = True
        if int(dut.en.value) != 0:
            assert relocked, "enables rose before lock was taken again"
            assert park_released
            break
    assert relocked and int(dut.en.value) == 0xF, "gates did not reopen after relock"


@cocotb.test()
async def loss_with_clock_stopped_high(dut):
    await loss_and_return(dut, 1)


@cocotb.test()
async def loss_with_clock_stopped_low(dut):
    await loss_and_return(dut, 0)


@cocotb.test()
async def loss_inside_a_dead_zone(dut):
    # The stored code sits inside a 5 mV dead zone, so relock needs the search
    path, _ = dead_zone_path(5.0, PRESET_S)
    await loss_and_return(dut, 1, path)

# -----------------------------------------------------------------------------
# Slow gear exits
# -----------------------------------------------------------------------------


async def slow_steps(dut, update_cycles, stop_on_drop):
    """Record slow-gear steps of s while locked, as +1 or -1."""
    steps = []
    last = signed_code(int(dut.code.value))
    for _ in range(update_cycles):
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        s = signed_code(int(dut.code.value))
        if s != last:
            steps.append(s - last)
            last = s
        if stop_on_drop and int(dut.locked.value) == 0:
            break
        assert stop_on_drop or int(dut.locked.value) == 1, f"lock lost while dithering, steps {steps}"
    return steps


@cocotb.test()
async def slow_gear_drift_drops_lock(dut):
    path = preset_path()
    await lock_and_open(dut, path)
    await wait_for(dut, lambda: int(dut.fast_gear.value) == 0, 20, "slow gear")

    # At a null between two codes the slow gear alternates and keeps lock
    steps = await slow_steps(dut, 300, stop_on_drop=False)
    assert len(steps) >= 4, f"slow gear took {len(steps)} steps in 300 cycles"
    assert all(a == -b for a, b in zip(steps, steps[1:])), f"slow-gear steps {steps} do not alternate"

    # A drift makes two steps one way, which drops lock
    path.spacing_error_ps -= 5 * ADJUSTER_STEP_PS[3]
    drift = await slow_steps(dut, 200, stop_on_drop=True)
    assert int(dut.locked.value) == 0, "lock held through a drift"
    history = steps + drift
    assert all(abs(step) == 1 for step in drift), f"slow-gear steps {drift} larger than one LSB"
    assert history[-1] == history[-2] == 1, f"lock dropped after steps {history}"
    assert all(a != b for a, b in zip(history[:-1], history[1:-1])), f"steps {history} did not drop lock earlier"
    await RisingEdge(dut.upd_clk)
    await ReadOnly()
    assert int(dut.fast_gear.value) == 1, "fast gear not resumed"
    assert (await bus_read(dut, STATUS)) & STATUS_MONITOR == 0, "monitor flagged a small drift"


async def monitor_flag(dut, error_ps):
    path = preset_path()
    await lock_and_open(dut, path)
    await wait_for(dut, lambda: int(dut.fast_gear.value) == 0, 20, "slow gear")
    before = signed_code(int(dut.code.value))

    path.spacing_error_ps += error_ps
    await wait_for(dut, lambda: int(dut.locked.value) == 0, 20, "lock drop on monitor flag")
    assert signed_code(int(dut.code.value)) == before, "slow gear stepped before the flag"
    await wait_update_cycles(dut, 2)
    assert int(dut.fast_gear.value) == 1, "fast gear not resumed"

    status = await bus_read(dut, STATUS)
    assert status & STATUS_MONITOR, "monitor flag not in status"
    await bus_write(dut, STATUS, STATUS_MONITOR)
    assert (await bus_read(dut, STATUS)) & STATUS_MONITOR == 0, "monitor flag not cleared"

    await wait_for(dut, lambda: int(dut.locked.value) == 1, 120, "relock after the flag")
    null = path.null_s(3)
    assert abs(signed_code(int(dut.code.value)) - null) <= 1


@cocotb.test()
async def monitor_high_flag_drops_lock(dut):
    await monitor_flag(dut, 6.0)


@cocotb.test()
async def monitor_low_flag_drops_lock(dut):
    await monitor_flag(dut, -6.0)


@cocotb.test()
async def slow_gear_tracks_duty(dut):
    path = preset_path()
    await lock_and_open(dut, path)
    await wait_for(dut, lambda: int(dut.fast_gear.value) == 0, 20, "slow gear")

    # Ib 0.5% long moves its null 1.7 LSB down. Each phase gets one pair in
    # four frames and steps on eight votes, so a step takes 256 cycles.
    path.duty_pct[2] += 0.5
    for _ in range(600):
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        assert int(dut.locked.value) == 1, "lock lost while trimming duty"
    trims = read_trims(dut)
    assert trims == [8, 8, 6, 8], f"trims {trims} after an Ib duty step"
