# =============================================================================
# test_loops.py: controller closed around the fitted plant model
# =============================================================================

import dataclasses
import json
import logging
import math
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, ReadOnly, Timer, ValueChange

from azuq.model import (Gains, Plant, FRAME_CYCLES, LOCK_DWELL, LOSS_DWELL_S, S_MAX, S_MIN,
                        SEARCH_SPAN, TRACK, TRIM_MID, settling_time, signed_code)
from azuq_model import bus_read, bus_write, CONTROL, PRESET_S, PRESET_RANGE, PRESET_TRIM
from plant_drive import Bench, StuckPlant, sample, typed_gains

ROOT = Path(__file__).resolve().parents[2]
GAINS_FILE = ROOT / "tests" / "cases" / "model_gains_tt.json"

OUTPUT_1G6      = 1.6e9
OUTPUT_3G2      = 3.2e9

CAL_LIMIT       = 1000          # update cycles from reset to cal_done
OPEN_LIMIT      = 40            # update cycles from cal_done to gates open and lock
STEP_CYCLES     = 600           # update cycles run after the duty step
RELOCK_LIMIT    = 200           # update cycles after the clock returns
CLOSED_CYCLES   = 200           # update cycles checked after a failed calibration
STUCK_CYCLES    = 40
STUCK_RESET_RUN = 600           # update cycles, past the longest calibration
PRESET_OFFSET   = 3.7           # LSB above the null
DEAD_ZONE_V     = 5e-3          # comparator offset of the dead-zone relock

PARK_LIMIT_S    = 100e-9
REOPEN_LIMIT_S  = 500e-9

log = logging.getLogger("cocotb.test_loops")

# -----------------------------------------------------------------------------
# Gains
# -----------------------------------------------------------------------------


def gains_of(record, path):
    names = {field.name for field in dataclasses.fields(Gains)}
    unknown = set(record) - names
    if unknown:
        raise ValueError(f"{path}: keys {sorted(unknown)} are not gains")
    values = dict(record)

    steps = values.get("adjuster_step_ps")
    if not isinstance(steps, dict) or set(steps) != {"0", "1", "2", "3"}:
        raise ValueError(f"{path}: adjuster_step_ps needs ranges \"0\" to \"3\", got {steps!r}")
    values["adjuster_step_ps"] = {int(range_code): step for range_code, step in steps.items()}
    if isinstance(values.get("raw_duty_pct"), list):
        values["raw_duty_pct"] = tuple(values["raw_duty_pct"])

    try:
        gains = Gains(**values)
    except TypeError as error:
        raise ValueError(f"{path}: {error}") from error
    if gains.corner != "tt":
        raise ValueError(f"{path}: gains of corner {gains.corner}, not tt")
    return gains


def load_gains(output_hz, path=GAINS_FILE):
    """Gains fitted at tt for this output frequency, or the typed-in figures."""
    input_hz = 2 * output_hz
    path = Path(path)
    if not path.exists():
        log.warning("%s not found, so gains typed in from the results table are used "
                    "at %.1f GHz input", path.name, input_hz / 1e9)
        return typed_gains(input_hz)

    try:
        records = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from error
    # the model bench's record names its run beside the gains
    if isinstance(records, dict) and "gains" in records:
        records = records["gains"]
    elif isinstance(records, dict):
        records = [records]
    if not isinstance(records, list) or not records or not all(isinstance(r, dict) for r in records):
        raise ValueError(f"{path} holds neither one gains record nor a list of them")

    for record in records:
        fitted_hz = record.get("input_hz")
        if not isinstance(fitted_hz, (int, float)) or not math.isfinite(fitted_hz) or fitted_hz <= 0:
            raise ValueError(f"{path}: input_hz {fitted_hz!r} is not a frequency")
        if abs(fitted_hz / input_hz - 1) <= 0.005:
            gains = gains_of(record, path)
            log.info("gains fitted at %.3f GHz input from %s", fitted_hz / 1e9, path.name)
            return gains
    raise ValueError(f"{path} holds no gains at {input_hz / 1e9:.1f} GHz input")


def update_period_ps(gains):
    return round(gains.update_period_s * 1e12)


def trim_nulls(gains, trim_i):
    """Trims of I, Q, Ib, Qb that null each duty, Q against the trimmed I."""
    raw, step = gains.raw_duty_pct, gains.trim_step_pct
    duty_i = raw[0] + step * (trim_i - TRIM_MID)
    return (TRIM_MID + (50 - raw[0]) / step,
            TRIM_MID + (duty_i - raw[1]) / step,
            TRIM_MID + (50 - raw[2]) / step,
            TRIM_MID + (50 - raw[3]) / step)

# -----------------------------------------------------------------------------
# Monitors
# -----------------------------------------------------------------------------


class Watch:
    """Every change of a few outputs, timed from reset release."""

    def __init__(self, bench, names):
        self.bench = bench
        self.changes = {}
        for name in names:
            signal = getattr(bench.dut, name)
            self.changes[name] = [(bench.now_s(), self.read(signal))]
            bench.keep(self.follow(name, signal))

    @staticmethod
    def read(signal):
        value = signal.value
        return int(value) if value.is_resolvable else None

    async def follow(self, name, signal):
        while True:
            await ValueChange(signal)
            self.changes[name].append((self.bench.now_s(), self.read(signal)))

    def value_at(self, name, time_s):
        value = None
        for change_s, level in self.changes[name]:
            if change_s > time_s:
                break
            value = level
        return value

    def between(self, name, start_s, end_s):
        return [(change_s, level) for change_s, level in self.changes[name] if start_s < change_s <= end_s]

    def becomes(self, name, condition, after_s):
        """First change after after_s into a value that meets condition from one that did not."""
        previous = self.value_at(name, after_s)
        for change_s, level in self.between(name, after_s, math.inf):
            if level is not None and condition(level) and (previous is None or not condition(previous)):
                return change_s
            previous = level
        return None

# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------


async def wait_row(bench, condition, limit, what):
    for _ in range(limit):
        await RisingEdge(bench.dut.upd_clk)
        await ReadOnly()
        row = sample(bench.dut)
        if condition(row):
            return row
    raise AssertionError(f"{what} not reached within {limit} update cycles")


async def past_edge():
    """Step 1 ps past the edge, so the bench's row of that edge is recorded."""
    await Timer(1, unit="ps")


async def start(dut, gains, plant=None):
    bench = Bench(dut, plant or Plant(gains, from_zero=True))
    await bench.start(update_period_ps(gains))
    return bench


async def calibrate(bench):
    """Calibration from reset, checked against the plant; returns the final row."""
    gains = bench.plant.gains
    row = await wait_row(bench, lambda row: row.cal_done, CAL_LIMIT, "cal_done")
    assert not row.cal_fail, f"cal_fail with every null in reach, row {row}"

    range_code = gains.reaching_range()
    assert row.range_code == range_code, f"range {row.range_code}, the finest reaching is {range_code}"
    null = gains.null_s(range_code)
    assert abs(row.s - null) <= 1, f"s = {row.s}, null {null:.2f} at range {range_code}"

    for name, trim, trim_null in zip(("I", "Q", "Ib", "Qb"), row.trims, trim_nulls(gains, row.trims[0])):
        assert abs(trim - trim_null) <= 1, f"trim {name} = {trim}, null {trim_null:.2f}"
    return row


async def open_and_lock(bench):
    await wait_row(bench, lambda row: row.en == 0xF and not row.park, OPEN_LIMIT, "gates open")
    return await wait_row(bench, lambda row: row.locked, OPEN_LIMIT, "lock after calibration")


async def calibration_from_reset(dut, output_hz):
    gains = load_gains(output_hz)
    bench = await start(dut, gains)
    watch = Watch(bench, ("en", "park"))
    row = await calibrate(bench)
    await open_and_lock(bench)

    open_s = watch.becomes("en", lambda en: en == 0xF, 0.0)
    assert open_s is not None, "all four enables never high"
    assert watch.value_at("park", open_s) == 0, "park still high with the enables open"
    cycles = sum(1 for time_s in bench.times if time_s <= open_s)
    dut._log.info("calibrated to s = %d at range %d, trims %s; all four enables high %d update "
                  "cycles (%.3f us) after reset release", row.s, row.range_code, row.trims,
                  cycles, open_s * 1e6)

# -----------------------------------------------------------------------------
# Calibration
# -----------------------------------------------------------------------------


@cocotb.test()
async def calibration_at_1g6_output(dut):
    await calibration_from_reset(dut, OUTPUT_1G6)


@cocotb.test()
async def calibration_at_3g2_output(dut):
    await calibration_from_reset(dut, OUTPUT_3G2)


@cocotb.test()
async def calibration_out_of_reach(dut):
    # At 1.6 GHz output every range passes the clock, so each one is tried
    gains = load_gains(OUTPUT_1G6)
    coarsest = max(step for step in gains.adjuster_step_ps.values() if step is not None)
    gains = dataclasses.replace(gains, skew_ps=-(S_MAX + 10) * coarsest)
    for range_code in range(4):
        assert gains.null_s(range_code) > S_MAX, f"range {range_code} still reaches the null"

    bench = await start(dut, gains)
    watch = Watch(bench, ("en",))
    row = await wait_row(bench, lambda row: row.cal_done, CAL_LIMIT, "cal_done")
    assert row.cal_fail, f"cal_fail not set with the null beyond every range, row {row}"
    await bench.cycles(CLOSED_CYCLES)
    await ReadOnly()

    opened = [change for change in watch.between("en", 0.0, math.inf) if change[1] != 0]
    assert not opened, f"gates opened after a failed calibration at {opened[0][0] * 1e9:.1f} ns"
    dut._log.info("cal_fail at s = %d, range %d; gates closed for %d update cycles after",
                  row.s, row.range_code, CLOSED_CYCLES)

# -----------------------------------------------------------------------------
# Tracking a duty step
# -----------------------------------------------------------------------------


@cocotb.test()
async def duty_step_tracking(dut):
    gains = load_gains(OUTPUT_3G2)
    bench = await start(dut, gains)
    row = await calibrate(bench)
    await open_and_lock(bench)

    range_code = row.range_code
    before = gains.null_s(range_code, 0.50)
    after = gains.null_s(range_code, 0.54)
    sequencer = dut.sequencer

    # a whole slow-gear frame held in lock
    def frame_start(row):
        return (row.locked and not row.fast_gear and int(sequencer.frame_pair.value) == 0
                and int(sequencer.slot.value) == 0)

    await wait_row(bench, frame_start, CAL_LIMIT, "lock in the slow gear at a frame start")
    await past_edge()
    first = len(bench.rows)
    await bench.cycles(FRAME_CYCLES)
    await past_edge()
    held = bench.rows[first:]
    assert len(held) == FRAME_CYCLES, f"{len(held)} rows recorded over one frame"
    for row in held:
        assert row.locked, f"lock dropped inside the held frame, row {row}"
        assert abs(row.s - before) <= 1, f"s = {row.s} in the held frame, null {before:.2f}"

    step_s = bench.times[-1]
    bench.plant.set_input_duty(0.54, step_s)
    await bench.cycles(STEP_CYCLES)
    await past_edge()

    times = [time_s - step_s for time_s in bench.times[first:]]
    codes = [row.s for row in bench.rows[first:]]
    last = bench.rows[-1]
    assert abs(last.s - after) <= 1, f"s ends at {last.s}, 54% null {after:.2f}"
    assert last.locked, "lock not asserted again after the step"
    settling = settling_time(times, codes, after, FRAME_CYCLES * gains.update_period_s)

    dropped = [row for row in bench.rows[first + FRAME_CYCLES:] if not row.locked]
    dut._log.info("duty step 50 to 54%%: null %.2f to %.2f at range %d, code %d at the end, "
                  "settled %.1f ns after the step, lock dropped for %d update cycles",
                  before, after, range_code, last.s, settling * 1e9, len(dropped))

# -----------------------------------------------------------------------------
# Loss of input
# -----------------------------------------------------------------------------


async def loss_and_return(dut, output_hz, level, offset_v=None):
    gains = load_gains(output_hz)
    if offset_v is not None:
        gains = dataclasses.replace(gains, comparator_offset_v=offset_v)
    bench = await start(dut, gains)

    # The adjuster search reads a hold as not too high, so with a dead zone
    # calibration can end anywhere inside it, beyond 1 LSB of the null.
    if offset_v is None:
        await calibrate(bench)
    else:
        await wait_row(bench, lambda row: row.cal_done and not row.cal_fail, CAL_LIMIT, "cal_done")
    await open_and_lock(bench)
    await bench.cycles(LOCK_DWELL)
    await ReadOnly()
    held = sample(dut)
    assert held.locked and held.en == 0xF and not held.park, f"not locked and open before the stop, row {held}"

    controls = ("code", "range", "trim_i", "trim_q", "trim_ib", "trim_qb")
    watch = Watch(bench, ("park", "loss", "en", "locked") + controls)
    edge_s, stop_s = await bench.stop(level, stop_plant=True)
    await ReadOnly()
    stored = {name: int(getattr(dut, name).value) for name in controls}
    await Timer(round(LOSS_DWELL_S * 1e12), unit="ps")
    return_s = bench.restart(restart_plant=True)
    await wait_row(bench, lambda row: row.locked and row.en == 0xF and not row.park,
                   RELOCK_LIMIT, "lock with the gates open after the return")

    # while stopped
    park_s = watch.becomes("park", lambda park: park == 1, edge_s)
    assert park_s is not None and park_s < return_s, "park not raised while the clock was stopped"
    assert park_s - edge_s <= PARK_LIMIT_S, f"park {(park_s - edge_s) * 1e9:.1f} ns after the last edge"
    assert watch.value_at("loss", return_s) == 1, "loss not asserted while the clock was stopped"
    assert watch.value_at("en", return_s) == 0, "enables not forced low while the clock was stopped"
    for name in controls:
        moved = watch.between(name, stop_s, return_s)
        assert not moved, f"{name} changed while the clock was stopped: {moved}"

    # after the return
    release_s = watch.becomes("park", lambda park: park == 0, return_s)
    lock_s = watch.becomes("locked", lambda locked: locked == 1, return_s)
    open_s = watch.becomes("en", lambda en: en == 0xF, return_s)
    assert release_s is not None, "park not released after the return"
    assert lock_s is not None, "lock not taken again after the return"
    assert open_s is not None, "enables did not reopen"
    assert open_s > lock_s, (f"enables reopened at {open_s * 1e9:.1f} ns, before the lock at "
                             f"{lock_s * 1e9:.1f} ns")
    early = [change for change in watch.between("en", return_s, lock_s) if change[1] != 0]
    assert not early, f"an enable rose before the lock: {early}"

    # Inside a dead zone the search locks in the middle of the holds, which
    # can lie more than one code from a stored code at their edge.
    s_stored = signed_code(stored["code"])
    s_locked = signed_code(watch.value_at("code", lock_s))
    if offset_v is None:
        assert abs(s_locked - s_stored) <= 1, f"relocked at s = {s_locked}, stored {s_stored}"
    else:
        null = gains.null_s(held.range_code)
        assert abs(s_locked - null) <= 1, f"relocked at s = {s_locked}, null {null:.2f}"
    for name in controls[1:]:
        assert watch.value_at(name, lock_s) == stored[name], f"{name} changed before the relock"

    reopen = open_s - return_s
    dut._log.info("stopped %s: park %.1f ns after the last edge; park released %.1f ns, lock "
                  "%.1f ns and enables %.1f ns after the return, s %d stored and %d at lock",
                  "high" if level else "low", (park_s - edge_s) * 1e9, (release_s - return_s) * 1e9,
                  (lock_s - return_s) * 1e9, reopen * 1e9, s_stored, s_locked)
    assert reopen <= REOPEN_LIMIT_S, f"enables reopened {reopen * 1e9:.1f} ns after the return"


@cocotb.test()
async def loss_stopped_high_at_3g2_output(dut):
    await loss_and_return(dut, OUTPUT_3G2, 1)


@cocotb.test()
async def loss_stopped_low_at_3g2_output(dut):
    await loss_and_return(dut, OUTPUT_3G2, 0)


@cocotb.test()
async def loss_stopped_high_at_1g6_output(dut):
    await loss_and_return(dut, OUTPUT_1G6, 1)


@cocotb.test()
async def loss_stopped_low_at_1g6_output(dut):
    await loss_and_return(dut, OUTPUT_1G6, 0)


@cocotb.test()
async def loss_inside_a_dead_zone_at_1g6_output(dut):
    await loss_and_return(dut, OUTPUT_1G6, 0, DEAD_ZONE_V)



async def double_loss(dut, output_hz):
    # The input stops again right after park is released, before relock, so
    # the gates must stay shut until lock is taken after the second return.
    gains = load_gains(output_hz)
    bench = await start(dut, gains)
    await calibrate(bench)
    await open_and_lock(bench)
    await bench.cycles(LOCK_DWELL)
    watch = Watch(bench, ("park", "en", "locked"))

    await bench.stop(0, stop_plant=True)
    await Timer(round(LOSS_DWELL_S * 1e12), unit="ps")
    first_return_s = bench.restart(restart_plant=True)
    await wait_row(bench, lambda row: not row.park, RELOCK_LIMIT, "park released after the first return")
    _, second_stop_s = await bench.stop(0, stop_plant=True)
    assert watch.becomes("locked", lambda locked: locked == 1, first_return_s) is None, \
        "lock taken again before the second stop"
    await Timer(round(LOSS_DWELL_S * 1e12), unit="ps")
    await ReadOnly()
    assert dut.loss.value == 1 and dut.en.value == 0, "second loss not taken with the gates shut"
    return_s = bench.restart(restart_plant=True)
    await wait_row(bench, lambda row: row.locked and row.en == 0xF and not row.park,
                   RELOCK_LIMIT, "lock with the gates open after the second return")

    # From the first return on, no enable may be open with lock low
    changes = sorted((time_s, name, level) for name in ("en", "locked")
                     for time_s, level in watch.between(name, first_return_s, math.inf))
    levels = {name: watch.value_at(name, first_return_s) for name in ("en", "locked")}
    for time_s, name, level in changes:
        levels[name] = level
        assert not (levels["en"] and not levels["locked"]), (
            f"en 0x{levels['en']:X} with locked low at {time_s * 1e9:.1f} ns, "
            f"{(time_s - return_s) * 1e9:.1f} ns after the second return")

    release_s = watch.becomes("park", lambda park: park == 0, return_s)
    open_s = watch.becomes("en", lambda en: en == 0xF, return_s)
    lock_s = max(time_s for time_s, level in watch.between("locked", return_s, open_s) if level == 1)
    dut._log.info("second stop %.1f ns after the first return; after the second return park "
                  "released at %.1f ns, lock at %.1f ns and enables at %.1f ns",
                  (second_stop_s - first_return_s) * 1e9, (release_s - return_s) * 1e9,
                  (lock_s - return_s) * 1e9, (open_s - return_s) * 1e9)


@cocotb.test()
async def double_loss_at_3g2_output(dut):
    await double_loss(dut, OUTPUT_3G2)


@cocotb.test()
async def double_loss_at_1g6_output(dut):
    await double_loss(dut, OUTPUT_1G6)

# -----------------------------------------------------------------------------
# Stuck comparator
# -----------------------------------------------------------------------------


async def stuck_from_preset(dut, level):
    gains = load_gains(OUTPUT_3G2)
    range_code = gains.reaching_range()
    null = gains.null_s(range_code)
    preset = round(null + PRESET_OFFSET)
    assert S_MIN <= preset <= S_MAX, f"preset {preset} beyond the adjuster"

    bench = await start(dut, gains, StuckPlant(gains, level))
    await bus_write(dut, PRESET_S, preset & 0x7F)
    await bus_write(dut, PRESET_RANGE, range_code)
    await bus_write(dut, PRESET_TRIM, 0x1111 * TRIM_MID)
    control = await bus_read(dut, CONTROL)
    await bus_write(dut, CONTROL, control | 0x2)

    sequencer = dut.sequencer
    await wait_row(bench, lambda row: (int(sequencer.state.value) == TRACK and row.s == preset
                                       and row.range_code == range_code),
                   STUCK_CYCLES, "preset code in tracking")
    await past_edge()
    first = len(bench.rows)
    await bench.cycles(STUCK_CYCLES)
    await past_edge()
    rows = bench.rows[first:]
    assert not any(row.locked for row in rows), f"locked with the comparator stuck at {level}"
    codes = [row.s for row in rows]
    assert min(codes) == preset - SEARCH_SPAN and max(codes) == preset + SEARCH_SPAN, \
        f"codes {codes} do not cover the search span around the preset {preset}"
    dut._log.info("stuck at %d from s = %d (%.2f LSB above the null): codes %d to %d over %d "
                  "update cycles, never locked", level, preset, preset - null, min(codes),
                  max(codes), len(rows))


async def stuck_from_reset(dut, level):
    gains = load_gains(OUTPUT_3G2)
    bench = await start(dut, gains, StuckPlant(gains, level))
    watch = Watch(bench, ("locked", "en", "park"))
    await bench.cycles(STUCK_RESET_RUN)
    await ReadOnly()

    for row in bench.rows:
        assert not (row.locked and row.en == 0xF and not row.park), (
            f"gates open and lock asserted with the comparator stuck at {level}, row {row}")
    assert watch.becomes("locked", lambda locked: locked == 1, 0.0) is None, (
        f"locked with the comparator stuck at {level}")
    last = bench.rows[-1]
    dut._log.info("stuck at %d from reset, after %d update cycles: cal_done %d, cal_fail %d, "
                  "en 0x%X, never locked", level, len(bench.rows), last.cal_done, last.cal_fail,
                  last.en)


@cocotb.test()
async def stuck_at_0_from_preset(dut):
    await stuck_from_preset(dut, 0)


@cocotb.test()
async def stuck_at_1_from_preset(dut):
    await stuck_from_preset(dut, 1)


@cocotb.test()
async def stuck_at_0_from_reset(dut):
    await stuck_from_reset(dut, 0)


@cocotb.test()
async def stuck_at_1_from_reset(dut):
    await stuck_from_reset(dut, 1)
