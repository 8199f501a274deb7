# =============================================================================
# test_model.py: loop model against known answers
# =============================================================================

import math

import numpy as np
import pytest

from azuq.model import (Controller, Gains, Plant, Settings, SEL_HIGH, SEL_QUAD,
                        duty_step, pin_code, relock_time, settling_time, signed_code, startup_time)

# -----------------------------------------------------------------------------
# Gains
# -----------------------------------------------------------------------------

# Typed in from the tt block figures of the project's results table: range 3
# step 0.51 ps and range 2 step 0.96 ps at 3.2 GHz input, XOR gain 9.07 mV/ps,
# trim LSB 0.286%, raw duty 50.51%, poles of 1.2 ns (XOR, XNOR) and 3 ns
# (phases). Ranges 1 and 0 double the step again, the skew is the balun's
# -1.12 ps, and the 0.4 mV offset is assumed. The same steps are used at
# 6.4 GHz input.
VDD = 0.7
STEP_PS = {0: 4.08, 1: 2.04, 2: 0.96, 3: 0.51}
OFFSET_V = 0.4e-3


def tt_gains(input_hz, skew_ps=-1.12, **changes):
    values = dict(corner="tt", input_hz=input_hz, adjuster_step_ps=dict(STEP_PS), skew_ps=skew_ps,
                  detector_gain_v_per_ps=9.07e-3, comparator_offset_v=OFFSET_V, trim_step_pct=0.286,
                  raw_duty_pct=(50.51,) * 4, average_tau_s=1.2e-9, phase_tau_s=3e-9,
                  window_v=0.0288 * VDD, vdd=VDD)
    values.update(changes)
    return Gains(**values)


def pair(plant, sel, time_s):
    """Chopped pair read as the sequencer reads it: (too_high, too_low)."""
    code, range_code, trims = pin_code(plant.s), plant.range_code, plant.trims
    first = plant.comparator(sel, 0, code, range_code, trims, time_s)
    second = plant.comparator(sel, 1, code, range_code, trims, time_s) ^ 1
    return bool(first and second), bool(not first and not second)


class StuckPlant(Plant):
    def __init__(self, gains, level, **arguments):
        super().__init__(gains, **arguments)
        self.level = level

    def comparator(self, sel, swap, code, range_code, trims, time_s, controls_time_s=None):
        return self.level


def run_edges(controller, count):
    end = controller.update_edges + count
    controller.run_until(lambda: controller.update_edges >= end, 100 * count, "update edges")
    return controller.records

# -----------------------------------------------------------------------------
# Plant
# -----------------------------------------------------------------------------


def test_plant_decision_follows_the_spacing_sign():
    gains = tt_gains(6.4e9)
    assert gains.null_s(3) == pytest.approx(1.12 / 0.51)
    above = Plant(gains, pin_code(3), 3)
    below = Plant(gains, pin_code(2), 3)
    assert pair(above, SEL_QUAD, 1e-6) == (True, False)
    assert pair(below, SEL_QUAD, 1e-6) == (False, True)


def test_plant_offset_gives_a_dead_zone():
    # 0.3 LSB of error reads 1.39 mV, inside a 2 mV offset and outside 0.4 mV
    gains = tt_gains(6.4e9, skew_ps=-0.3 * 0.51)
    assert pair(Plant(gains, pin_code(0), 3), SEL_QUAD, 1e-6) == (False, True)
    wide = tt_gains(6.4e9, skew_ps=-0.3 * 0.51, comparator_offset_v=2e-3)
    assert pair(Plant(wide, pin_code(0), 3), SEL_QUAD, 1e-6) == (False, False)


def test_plant_lags_a_code_step_by_two_poles():
    gains = tt_gains(6.4e9)
    plant = Plant(gains, pin_code(0), 3)
    plant.set_controls(pin_code(1), 3, plant.trims, 0.0)
    plant.advance(5e-9)

    # Half a 10 ns update period after the step, (1 + x) exp(-x) is left
    x = 5e-9 / 1.2e-9
    left = (1 + x) * math.exp(-x)
    assert left == pytest.approx(0.0801, abs=1e-4)
    expected = 9.07e-3 * (-1.12 + 0.51 * (1 - left))
    assert plant.quadrature.second == pytest.approx(expected, rel=1e-9)


def test_plant_monitor_threshold_at_the_window():
    # The XOR average alone crosses vhi at 2 x 20.16 mV / 9.07 mV/ps = 4.45 ps
    for error_ps, flagged in ((4.2, False), (4.7, True)):
        plant = Plant(tt_gains(6.4e9, skew_ps=error_ps), pin_code(0), 3)
        assert pair(plant, SEL_HIGH, 1e-6)[0] == flagged, f"{error_ps} ps"


def test_plant_time_cannot_run_backwards():
    plant = Plant(tt_gains(6.4e9))
    plant.advance(1e-6)
    with pytest.raises(ValueError):
        plant.advance(0.5e-6)

# -----------------------------------------------------------------------------
# Calibration
# -----------------------------------------------------------------------------


@pytest.mark.parametrize("null", [-23.4, 17.6])
def test_binary_search_ends_at_the_null(null):
    gains = tt_gains(3.2e9, skew_ps=-null * 0.51)
    controller = Controller(Plant(gains))
    controller.run_until(lambda: controller.sequencer.state.cal_done, 20000, "calibration")
    state = controller.sequencer.state
    assert controller.records[0].time_s == pytest.approx(8e-9), "first update edge after start-up"
    assert not state.cal_fail
    assert state.range_code == 3
    assert abs(state.s - null) <= 1, f"s = {state.s}, null {null}"

    # I, Ib and Qb against vmid, Q against the trimmed I
    trim_null = 8 + (50 - 50.51) / 0.286
    assert all(abs(trim - trim_null) <= 1 for trim in state.trim), f"trims {state.trim}"


# Calibration lengths recorded by the cocotb calibration bench on the RTL, with
# the gains of its AnalogPath: steps 0.25 ps doubling per range, 0.3% trim LSB,
# 0.02% offset on the duty decisions, 6.4 GHz input. The model gave both
# lengths exactly. The allowance is the two-flop synchroniser latency.
RTL_CALIBRATION_CYCLES = {-20.3: 323, -150.0: 284}
SYNCHRONISER_CYCLES = 2


@pytest.mark.parametrize("skew_ps", sorted(RTL_CALIBRATION_CYCLES))
def test_calibration_length_matches_the_rtl(skew_ps):
    output_period_ps = 312.5
    gains = Gains(corner="logic", input_hz=6.4e9, adjuster_step_ps={0: 2.0, 1: 1.0, 2: 0.5, 3: 0.25},
                  skew_ps=skew_ps, detector_gain_v_per_ps=4 * VDD / output_period_ps,
                  comparator_offset_v=0.0002 * VDD, trim_step_pct=0.3,
                  raw_duty_pct=(50.95, 49.2, 51.4, 48.7), average_tau_s=1.2e-9, phase_tau_s=3e-9,
                  window_v=0.0288 * VDD, vdd=VDD)
    controller = Controller(Plant(gains), ref_phase_s=5e-9)
    controller.run_until(lambda: controller.sequencer.state.cal_done, 20000, "calibration")
    cycles = controller.update_edges
    assert abs(cycles - RTL_CALIBRATION_CYCLES[skew_ps]) <= SYNCHRONISER_CYCLES, f"{cycles} update cycles"


def test_frequency_count():
    # Update clocks over 128 reference cycles of 10 ns
    for input_hz, expected in ((6.4e9, 128), (3.2e9, 64)):
        controller = Controller(Plant(tt_gains(input_hz)))
        controller.run(4e-6)
        assert controller.reference.freq_valid
        assert abs(controller.reference.freq_count - expected) <= 1

# -----------------------------------------------------------------------------
# Tracking and lock
# -----------------------------------------------------------------------------


def test_tracking_from_3_7_lsb_locks_on_the_fifth_pair():
    # Null at s = 9.7 on range 3. Four agreeing pairs walk s from 6 to 10, and
    # the fifth reads 10 as too high, a reversal, so lock is taken there and
    # s steps back to 9. The first two update edges release the reset.
    gains = tt_gains(6.4e9, skew_ps=-9.7 * 0.51)
    plant = Plant(gains, pin_code(6), 3)
    controller = Controller(plant, Settings(reset_s=6, preset_valid=True))
    records = run_edges(controller, 16)
    locked_at = next(index for index, record in enumerate(records) if record.locked) + 1
    assert locked_at == 2 + 2 * 5
    assert [record.s for record in records[3:12:2]] == [7, 8, 9, 10, 9]


@pytest.mark.parametrize("level", [0, 1])
def test_dead_comparator_never_locks_from_a_preset(level):
    gains = tt_gains(6.4e9, skew_ps=-9.7 * 0.51)
    plant = StuckPlant(gains, level, code=pin_code(6), range_code=3)
    controller = Controller(plant, Settings(reset_s=6, preset_valid=True))
    records = run_edges(controller, 400)
    assert not any(record.locked for record in records)
    assert all(record.fast_gear for record in records)

    # The search walks 8 codes up, 8 down from below the start, and restarts
    # from the middle of the holds, with no decision to stop it.
    walk = [6 + step for step in range(9)] + [6 - step for step in range(1, 9)]
    assert [record.s for record in records[1:71:2]] == walk + walk + [6]


@pytest.mark.parametrize("offset_mv, null, codes, middle", [
    (2, 9.7, [10, 11, 9], 10),
    (5, 9.7, [10, 11, 9, 8], 9),
    (5, 10.0, [10, 11, 12, 9, 8], 10),
    (5, 10.4, [10, 11, 12, 9], 10),
    (10, 10.0, [10, 11, 12, 13, 9, 8, 7], 10),
])
def test_dead_zone_start_locks_in_the_middle_of_the_holds(offset_mv, null, codes, middle):
    # A 5 mV offset hides 1.08 LSB either side of the null at 9.07 mV/ps and
    # 0.51 ps a code. From 10 with the null at 10.0, 10 and 11 hold and 12
    # reads too high, then 9 holds and 8 reads too low, so lock is taken on
    # the fifth pair with s in the middle of 9 to 11.
    gains = tt_gains(6.4e9, skew_ps=-null * 0.51, comparator_offset_v=offset_mv * 1e-3)
    controller = Controller(Plant(gains, pin_code(10), 3), Settings(reset_s=10, preset_valid=True))
    records = run_edges(controller, 40)
    locked_at = next(index for index, record in enumerate(records) if record.locked) + 1
    assert locked_at == 2 + 2 * len(codes)
    assert [record.s for record in records[1:locked_at + 1:2]] == codes + [middle]
    assert abs(middle - null) <= 0.7


@pytest.mark.parametrize("level", [0, 1])
def test_dead_comparator_never_locks_from_reset(level):
    controller = Controller(StuckPlant(tt_gains(6.4e9), level))
    records = run_edges(controller, 600)
    assert controller.sequencer.state.cal_fail
    assert not any(record.locked for record in records)
    assert all(record.en == 0 for record in records)


def test_loss_parks_and_relock_reopens():
    gains = tt_gains(6.4e9)
    controller = Controller(Plant(gains, pin_code(2), 3), Settings(reset_s=2, preset_valid=True))
    records = run_edges(controller, 100)
    assert records[-1].locked and records[-1].en == 0xF

    # Park comes on the seventh reference edge after the last Gray count
    # change: two synchroniser stages, one compare, four idle cycles.
    last_update_s = records[-1].time_s
    controller.stop_input(last_update_s + 1e-9)
    s_held = controller.sequencer.state.s
    controller.run_until(lambda: controller.reference.park, 1000, "park")
    park_ns = (controller.time_s - last_update_s) * 1e9
    assert 60 < park_ns <= 70, f"park {park_ns:.1f} ns after the last update edge"
    assert controller.en == 0 and controller.reference.sticky

    return_s = controller.time_s + 300e-9
    controller.start_input(return_s)
    assert controller.sequencer.state.s == s_held
    records = run_edges(controller, 40)
    assert records[-1].locked and records[-1].en == 0xF
    assert abs(records[-1].s - gains.null_s(3)) <= 1

    # The retimer adds three output periods of 312.5 ps to the enable
    opened_s = [time_s for time_s, enabled in controller.enable_changes if enabled][-1]
    assert controller.pins_enabled_s(return_s) - opened_s == pytest.approx(3 * 312.5e-12)

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------


def test_startup_time():
    # Two reset edges and 30 decision pairs of six update cycles (16 trim, 6
    # vhi search, 1 vlo test, 7 adjuster) at 20 ns, with up to 20 cycles of
    # wait for a trusted count and the enable synchroniser and retimer on top.
    first_edge = 8e-9
    least = first_edge + (2 + 30 * 6 - 1) * 20e-9
    start = startup_time(tt_gains(3.2e9))
    assert least < start <= least + 20 * 20e-9 + 2 * 10e-9 + 3 * 625e-12, f"{start * 1e6:.3f} us"


@pytest.mark.parametrize("input_hz", [3.2e9, 6.4e9])
def test_relock_time(input_hz):
    # The first update edge comes within one period of the return. Two more
    # take the loss toggle through its synchroniser, one starts tracking, two
    # pairs find the null, and one sends the token. Three or four reference
    # cycles then clear the sticky bit and register en, and the retimer adds
    # three output periods.
    gains = tt_gains(input_hz)
    period = gains.update_period_s
    fixed = 3 * gains.output_period_s
    relock = relock_time(gains)
    assert 7 * period + 3 * 10e-9 + fixed < relock <= 8 * period + 4 * 10e-9 + fixed, f"{relock * 1e9:.1f} ns"



def test_relock_time_with_a_dead_zone():
    # The null sits at 2.20. With 5 mV of offset, 2 and 3 hold, 4 reads too
    # high and 1 too low, so relock from the stored 2 takes four pairs where
    # a 0.4 mV offset takes two (too low at 2, too high at 3).
    narrow = relock_time(tt_gains(3.2e9))
    wide = relock_time(tt_gains(3.2e9, comparator_offset_v=5e-3))
    assert wide - narrow == pytest.approx(4 * 20e-9, abs=1e-12)
    assert wide < 500e-9

def test_duty_step_in_the_fast_gear():
    # 4% of 156.25 ps moves the null 12.25 LSB down, from 2.20 to -10.06, and
    # the forced fast gear takes one LSB a pair of two 10 ns update cycles.
    result = duty_step(tt_gains(6.4e9), gear="fast")
    assert result.lock_hold
    assert result.lock_code_after - result.lock_code_before == pytest.approx(-0.04 * 156.25 / 0.51)
    after = result.codes[result.times_s > 0]
    assert after[0] <= result.codes[0] and np.all(np.diff(after[:24]) <= 0), "code did not move down"
    assert abs(after[-1] - result.lock_code_after) <= 1
    assert result.settling_s == pytest.approx(12 * 2 * 10e-9, abs=20e-9)


def test_duty_step_in_the_slow_gear():
    # The monitor flags the 6.25 ps step within two frames, lock drops, and
    # the fast gear walks the 12 LSB before lock and the slow gear return.
    result = duty_step(tt_gains(6.4e9), gear="slow")
    assert result.lock_hold
    after = result.codes[result.times_s > 0]
    assert np.all(np.diff(after[:64]) <= 0), "code did not move down"
    assert abs(after[-1] - result.lock_code_after) <= 1
    assert result.locked[-1]
    frame = 8 * 10e-9
    assert 12 * 2 * 10e-9 <= result.settling_s <= 12 * 2 * 10e-9 + 3 * frame


@pytest.mark.parametrize("figure, input_hz", [(startup_time, 6.4e9), (duty_step, 3.2e9)])
def test_figure_at_the_wrong_frequency_raises(figure, input_hz):
    with pytest.raises(ValueError):
        figure(tt_gains(input_hz))

# -----------------------------------------------------------------------------
# Settling measurement
# -----------------------------------------------------------------------------


def test_settling_known_answer():
    # In band before the step and briefly at 30 ns, then held from 60 ns
    times = np.arange(-20, 200, 10) * 1e-9
    codes = np.array([1, 5, 4, 3, 2, 1, 3, 2] + [1, 0] * 7)
    assert settling_time(times, codes, 0.4, 80e-9) == pytest.approx(60e-9)
    assert settling_time(times, codes, 0.4, 5e-9) == pytest.approx(30e-9)


def test_settling_never_reached_raises():
    times = np.arange(0, 100, 10) * 1e-9
    with pytest.raises(RuntimeError):
        settling_time(times, np.full(times.size, 5), 0.0, 40e-9)


@pytest.mark.parametrize("times, codes", [
    ([], []),
    ([0.0, 1e-8], [1]),
    ([0.0, 1e-8, 2e-8], [1, math.nan, 1]),
    ([0.0, 2e-8, 1e-8], [1, 1, 1]),
])
def test_settling_garbled_input_raises(times, codes):
    with pytest.raises(ValueError):
        settling_time(times, codes, 1.0, 1e-8)

# -----------------------------------------------------------------------------
# Gains
# -----------------------------------------------------------------------------


@pytest.mark.parametrize("changes", [
    {"adjuster_step_ps": {0: 4.08, 1: 2.04, 2: 0.96, 3: -0.51}},
    {"adjuster_step_ps": {0: 4.08, 1: 2.04, 3: 0.51}},
    {"adjuster_step_ps": {0: 4.08, 1: 2.04, 2: math.nan, 3: 0.51}},
    {"detector_gain_v_per_ps": math.nan},
    {"average_tau_s": -1.2e-9},
    {"skew_ps": math.inf},
    {"raw_duty_pct": (50.51, 50.51, 50.51)},
    {"corner": ""},
    {"adjuster_step_ps": {0: None, 1: None, 2: None, 3: None}},
])
def test_garbled_gains_raise(changes):
    with pytest.raises(ValueError):
        tt_gains(6.4e9, **changes)


def test_unusable_range_is_skipped():
    # range 0 swallows the clock, and range 3 reaches only 63 x 0.3 = 18.9 ps
    gains = tt_gains(6.4e9, adjuster_step_ps={0: None, 1: 2.04, 2: 0.96, 3: 0.3})
    assert gains.reaching_range() == 2
    assert gains.null_s(2) == pytest.approx(1.12 / 0.96)
    with pytest.raises(ValueError):
        gains.null_s(0)


def test_coarsest_usable_range_when_none_reaches():
    gains = tt_gains(6.4e9, adjuster_step_ps={0: None, 1: 0.3, 2: 0.2, 3: 0.1})
    assert gains.reaching_range() == 1


def test_code_conversions():
    assert [signed_code(pin_code(s)) for s in (-63, -1, 0, 1, 63)] == [-63, -1, 0, 1, 63]
    assert pin_code(5) == 0x45 and pin_code(-5) == 0x05
