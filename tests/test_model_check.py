# =============================================================================
# test_model_check.py: figures and decks of the model check's settling run
# =============================================================================

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from azuq import deck, model, ngspice, settling
from azuq.measure import WaveformError, window_average
from azuq.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

PS = 1e-12
NS = 1e-9
VDD = 0.7


def gains_3g2():
    record = json.loads((CASES / "model_gains_tt.json").read_text())["gains"][1]
    record["adjuster_step_ps"] = {int(key): value for key, value in record["adjuster_step_ps"].items()}
    record["raw_duty_pct"] = tuple(record["raw_duty_pct"])
    return model.Gains(**record)


# =============================================================================
# Stand-in fit
# =============================================================================

def test_fit_spacing_known_answer():
    codes = [-8, 1, 2, 3, 4, 10]
    errors = [-1.17 * PS + 0.48 * PS * code for code in codes]
    step, skew = settling.fit_spacing(codes, errors)
    assert step == pytest.approx(0.48 * PS, rel=1e-9)
    assert skew == pytest.approx(-1.17 * PS, rel=1e-9)


def test_fit_spacing_falling_spacing_fails():
    with pytest.raises(settling.SettlingError):
        settling.fit_spacing([0, 1, 2], [1 * PS, 0.5 * PS, 0.0])


def test_fit_spacing_garbled_input_fails():
    with pytest.raises(WaveformError):
        settling.fit_spacing([0, 1, 2], [0.0, np.nan, 1 * PS])
    with pytest.raises(WaveformError):
        settling.fit_spacing([1, 1, 2], [0.0, 0.0, 1 * PS])
    with pytest.raises(WaveformError):
        settling.fit_spacing([0, 1], [0.0, 1 * PS])


def reading(s, duty, trim, spacing, duties, difference=0.0, input_duty=None, edges=(9 * PS, 9 * PS)):
    slot = settling.Slot(s, duty, trim, 1 * NS)
    return settling.SlotReading(slot, spacing, tuple(duties), difference,
                                duty if input_duty is None else input_duty, edges)


def fit_readings(step=0.5 * PS, skew=-1.2 * PS, shift=6.25 * PS, trim=0.003):
    base = (0.505, 0.506, 0.5055, 0.5058)
    readings = [reading(s, 0.5, 8, skew + step * s, base) for s in (1, 2, 3, 4)]
    readings += [reading(s, 0.54, 8, skew + shift + step * s, base) for s in (-12, -11, -10, -9)]
    readings += [reading(s, 0.5, 8, skew + step * s, base) for s in (-6, 10)]
    readings.append(reading(2, 0.5, 12, skew + 2 * step, [duty + 4 * trim for duty in base]))
    return readings


def test_chain_reading_known_answer():
    found = settling.chain_reading(fit_readings())
    assert found.step_s == pytest.approx(0.5 * PS, rel=1e-9)
    assert found.skew_s == pytest.approx(-1.2 * PS, rel=1e-9)
    assert found.duty_shift_s == pytest.approx(6.25 * PS, rel=1e-9)
    assert found.trim_step == pytest.approx(0.003, rel=1e-9)
    assert found.duties == pytest.approx((0.505, 0.506, 0.5055, 0.5058))
    assert found.edge_s == pytest.approx(9 * PS)


def test_chain_reading_needs_a_trim_probe():
    with pytest.raises(WaveformError):
        settling.chain_reading(fit_readings()[:-1])


def target_chain():
    return settling.Chain(6.4e9, 0.5 * PS, -1.2 * PS, (0.505, 0.506, 0.5055, 0.5058), 0.003, 32)


def test_chain_misfits_pass_and_catch_each_figure():
    target = target_chain()
    good = settling.chain_reading(fit_readings())
    assert settling.chain_misfits(good, target, 9 * PS) == []

    # a factor of 2 in the step, a swapped duty step and a far trim
    assert any("step" in miss for miss in
               settling.chain_misfits(settling.chain_reading(fit_readings(step=1 * PS)), target, 9 * PS))
    assert any("duty step" in miss for miss in
               settling.chain_misfits(settling.chain_reading(fit_readings(shift=-6.25 * PS)),
                                      target, 9 * PS))
    assert any("trim" in miss for miss in
               settling.chain_misfits(settling.chain_reading(fit_readings(trim=0.006)), target, 9 * PS))
    assert any("edge" in miss for miss in settling.chain_misfits(good, target, 18 * PS))


def test_chain_misfits_catch_a_wrong_input_duty():
    readings = fit_readings()
    readings[5] = reading(-11, 0.54, 8, readings[5].spacing_error, readings[5].duties, input_duty=0.52)
    misses = settling.chain_misfits(settling.chain_reading(readings), target_chain(), 9 * PS)
    assert any("input duty" in miss for miss in misses)


def test_corrected_chain_moves_each_value_toward_the_target():
    target = target_chain()
    chain = settling.Chain(6.4e9, 0.5 * PS, -1.2 * PS, (0.505, 0.506, 0.5055, 0.5058), 0.003, 32,
                           phase_resistance=1e3)
    got = settling.ChainReading(step_s=0.4 * PS, skew_s=-1.0 * PS, duty_shift_s=6.25 * PS,
                                duties=(0.506, 0.506, 0.5050, 0.5058), trim_step=0.006,
                                edge_s=6 * PS, input_error=0.0)
    moved = settling.corrected_chain(chain, got, target, 9 * PS)
    assert moved.step_s == pytest.approx(0.625 * PS)
    assert moved.skew_s == pytest.approx(-1.4 * PS)
    assert moved.duties == pytest.approx((0.504, 0.506, 0.506, 0.5058))
    assert moved.trim_step == pytest.approx(0.0015)
    assert moved.phase_resistance == pytest.approx(1.5e3)


def test_param_lines_carry_the_fitted_values():
    lines = target_chain().param_lines()
    assert ".param adjuster_step        = 5e-13" in lines
    assert ".param adjuster_skew        = -1.2e-12" in lines
    assert ".param output_period        = 3.125e-10" in lines
    assert ".param update_division      = 32" in lines


# =============================================================================
# Input clock and readings
# =============================================================================

@pytest.mark.parametrize("duty", [0.45, 0.50, 0.54])
def test_duty_offset_gives_the_duty(duty):
    phase = np.linspace(0, 2 * np.pi, 200001)[:-1]
    high = np.sin(phase) + settling.duty_offset(duty) > 0
    assert high.mean() == pytest.approx(duty, abs=1e-4)


def test_duty_offset_refuses_a_duty_outside_0_to_1():
    with pytest.raises(ValueError):
        settling.duty_offset(1.2)


def test_clock_source_steps_with_its_control():
    text = settling.clock_source(target_chain(), "step", VDD)
    assert "v(step)/0.7" in text
    assert f"{settling.duty_offset(0.54) - settling.duty_offset(0.50):.9g}" in text
    assert "rclock clock_source clkin 50" in text


def test_window_average_known_answer():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 2.0, 2.0 + 1e-9, 4.0])
    wave = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert window_average(time, wave, 0.0, 4.0) == pytest.approx(0.75, abs=1e-6)
    assert window_average(time, wave, 0.5, 1.5) == pytest.approx(0.5, abs=1e-6)


def test_window_average_outside_the_run_fails():
    with pytest.raises(WaveformError):
        window_average([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


def trapezoid_clock(rise, fall, period, count, high_fraction=0.5):
    """Edges of given 0-100% ramp times, sampled every 0.1 ps."""
    time = np.arange(0, count * period, 0.1 * PS)
    phase = np.mod(time, period)
    high = high_fraction * period
    wave = np.clip(np.minimum(phase / rise, (high + fall - phase) / fall), 0, 1) * VDD
    return time, wave


def test_edge_times_known_answer_both_orders():
    # 20-80% of a linear ramp is 60% of it
    time, wave = trapezoid_clock(10 * PS, 20 * PS, 300 * PS, 5)
    rise, fall = settling.edge_times(time, wave, VDD, 100 * PS, 1400 * PS)
    assert rise == pytest.approx(6 * PS, rel=1e-3)
    assert fall == pytest.approx(12 * PS, rel=1e-3)
    time, wave = trapezoid_clock(20 * PS, 10 * PS, 300 * PS, 5)
    rise, fall = settling.edge_times(time, wave, VDD, 100 * PS, 1400 * PS)
    assert rise == pytest.approx(12 * PS, rel=1e-3)
    assert fall == pytest.approx(6 * PS, rel=1e-3)


def test_edge_times_without_an_edge_fails():
    time = np.linspace(0, 1 * NS, 1001)
    with pytest.raises(WaveformError):
        settling.edge_times(time, np.full_like(time, VDD), VDD, 0.1 * NS, 0.9 * NS)


# =============================================================================
# Lock codes
# =============================================================================

def test_zero_crossing_known_answer_both_orders():
    codes = [1, 2, 3, 4]
    differences = [4.4e-3 * (code - 2.3) for code in codes]
    assert settling.zero_crossing(codes, differences) == pytest.approx(2.3)
    assert settling.zero_crossing(codes[::-1], differences[::-1]) == pytest.approx(2.3)


def test_zero_crossing_with_a_falling_reading_fails():
    with pytest.raises(settling.SettlingError):
        settling.zero_crossing([1, 2, 3], [3e-3, 0.0, -3e-3])


def test_zero_crossing_garbled_input_fails():
    with pytest.raises(WaveformError):
        settling.zero_crossing([1, 2, 3], [0.0, np.inf, 1e-3])
    with pytest.raises(WaveformError):
        settling.zero_crossing([2, 2], [0.0, 1e-3])


def test_bracketed_within_half_an_lsb():
    assert settling.bracketed([1, 2, 3, 4], 0.6)
    assert settling.bracketed([1, 2, 3, 4], 4.5)
    assert not settling.bracketed([1, 2, 3, 4], 0.4)
    assert not settling.bracketed([1, 2, 3, 4], 4.6)


def test_near_codes_straddle_the_lock_code():
    assert settling.near_codes(2.45) == [1, 2, 3, 4]
    assert settling.near_codes(-10.66) == [-12, -11, -10, -9]
    assert settling.near_codes(62.5) == [61, 62, 63, 63]


def test_fit_slots_read_the_lock_codes_first():
    slots = settling.fit_slots([1, 2, 3, 4], [-12, -11, -10, -9])
    assert [slot.s for slot in slots[:8]] == [1, 2, 3, 4, -12, -11, -10, -9]
    assert [slot.duty for slot in slots[:8]] == [0.5] * 4 + [0.54] * 4
    assert [slot.trim for slot in slots] == [8] * 10 + [settling.TRIM_PROBE]
    assert np.all(np.diff([slot.end for slot in slots]) == pytest.approx(settling.SLOT))


def test_settle_band_known_answers():
    assert settling.settle_band(-11.03) == (52, 53)
    assert settling.settle_band(-11.0) == (52, 54)
    assert settling.settle_band(2.45) == (66, 67)


# =============================================================================
# Trajectory
# =============================================================================

UPDATE = 10 * NS


def controller_waves(states, step_after=None):
    """Levels of the controller's outputs, one state per update period.

    Each state (s, locked, fast_gear, sel, swap, range) is set 50 ps after
    its update edge, the way the bridge drives them. The update clock rises
    at 1 ns plus whole periods.
    """
    time = np.arange(0, (len(states) + 1) * UPDATE, 50e-12)
    first = 1 * NS
    index = np.clip(((time - first - 50e-12) // UPDATE).astype(int), -1, len(states) - 1)
    waves = {"time": time,
             "upd_clk": VDD * (np.mod(time - first, UPDATE) < UPDATE / 2) * (time >= first)}
    columns = {name: np.zeros(len(time)) for name in settling.RECORDED if name != "upd_clk"}
    for row, (s, locked, fast, sel, swap, rng) in enumerate(states):
        now = index == row
        code = deck.signed_to_code(s)
        for bit, name in enumerate(deck.CODE_BITS):
            columns[name][now] = VDD * ((code >> bit) & 1)
        columns["locked"][now] = VDD * locked
        columns["fast_gear"][now] = VDD * fast
        for bit in range(3):
            columns[f"s{bit}"][now] = VDD * ((sel >> bit) & 1)
        columns["swap"][now] = VDD * swap
        columns["r0"][now] = VDD * (rng & 1)
        columns["r1"][now] = VDD * (rng >> 1)
    waves.update(columns)
    return waves


FRAME = [(0, 0), (0, 1), (0, 0), (0, 1), (1, 0), (1, 1), (5, 0), (5, 1)]


def frame_states(s, locked=True, monitor=5, rng=3):
    return [(s, locked, not locked, monitor if sel == 5 else sel, swap, rng) for sel, swap in FRAME]


def test_update_records_decode_the_trajectory():
    states = [(3, False, True, 0, False, 3), (-5, False, True, 0, True, 3)]
    states += frame_states(2)
    states += [(-63, True, False, 6, True, 2)]
    records = settling.update_records(controller_waves(states), VDD)
    assert len(records.times) == len(states)
    assert records.times == pytest.approx(1 * NS + UPDATE * np.arange(len(states)), abs=50e-12)
    assert list(records.codes) == [state[0] for state in states]
    assert list(records.locked) == [state[1] for state in states]
    assert list(records.fast_gear) == [state[2] for state in states]
    assert list(records.sel) == [state[3] for state in states]
    assert list(records.swap) == [state[4] for state in states]
    assert list(records.ranges) == [state[5] for state in states]


def test_update_records_garbled_input_fails():
    waves = controller_waves(frame_states(2))
    del waves["d3"]
    with pytest.raises(WaveformError):
        settling.update_records(waves, VDD)
    waves = controller_waves(frame_states(2))
    waves["locked"][100] = np.nan
    with pytest.raises(WaveformError):
        settling.update_records(waves, VDD)
    waves = controller_waves([])
    with pytest.raises(WaveformError):
        settling.update_records(waves, VDD)


def records_of(states):
    return settling.update_records(controller_waves(states), VDD)


def test_step_edge_known_answer():
    records = records_of(frame_states(2) * 2)
    assert settling.step_edge(records, records.times[8] + 30e-12, UPDATE) == 8
    with pytest.raises(settling.SettlingError):
        settling.step_edge(records, records.times[8] + 3 * NS, UPDATE)
    with pytest.raises(settling.SettlingError):
        settling.step_edge(records, records.times[0] - 1 * NS, UPDATE)


@pytest.mark.parametrize("monitor, other", [(model.SEL_HIGH, model.SEL_LOW), (model.SEL_LOW, model.SEL_HIGH)])
def test_closes_frame_only_after_the_named_monitor_pair(monitor, other):
    records = records_of(frame_states(2, monitor=monitor) * 2)
    assert settling.closes_frame(records, 8, monitor)
    assert not settling.closes_frame(records, 8, other)
    assert not settling.closes_frame(records, 7, monitor)
    assert not settling.closes_frame(records, 0, monitor)


def test_lock_hold_known_answer():
    states = [(4, False, True, 0, False, 3)] + frame_states(2) + frame_states(3)
    records = records_of(states)
    assert settling.lock_hold(records, 9, 2.4)
    assert not settling.lock_hold(records, 9, 4.5)


def test_lock_hold_misses_any_unlocked_or_far_state():
    # the edge's own state counts, the state before the frame does not
    states = [(9, False, True, 0, False, 3)] + frame_states(2) + [(2, False, True, 0, False, 3)]
    records = records_of(states + frame_states(2))
    assert not settling.lock_hold(records, 9, 2.0)
    assert settling.lock_hold(records, 8, 2.0) is False
    states = [(9, False, True, 0, False, 3)] + frame_states(2) + frame_states(2)
    records = records_of(states)
    assert settling.lock_hold(records, 9, 2.0)
    far = frame_states(2)
    far[3] = (4, True, False, 0, True, 3)
    records = records_of([(2, True, False, 0, False, 3)] + far + frame_states(2))
    assert not settling.lock_hold(records, 9, 2.0)


def test_settling_error_known_answer_both_orders():
    assert settling.settling_error_pct(400e-9, 420e-9) == pytest.approx(100 * 20 / 420)
    assert settling.settling_error_pct(420e-9, 400e-9) == pytest.approx(5.0)
    # a factor of 2 is far outside the 20% row
    assert settling.settling_error_pct(200e-9, 400e-9) == pytest.approx(50.0)


@pytest.mark.parametrize("model_s, run_s", [(400e-9, 0.0), (0.0, 400e-9), (math.nan, 400e-9),
                                            (400e-9, -1e-9), (400e-9, None)])
def test_settling_error_garbled_input_fails(model_s, run_s):
    with pytest.raises(ValueError):
        settling.settling_error_pct(model_s, run_s)


def test_settling_time_on_run_codes_uses_the_model_definition():
    # Codes read from a run settle at 50 ns, the first state from which a
    # whole frame stays within 1 LSB. The bounce to -1 at 70 ns moves it to 80 ns.
    codes = [2] * 9 + [2, 1, 0, -1, -2, -2] + [-3] * 12
    records = records_of([(code, True, False, 0, False, 3) for code in codes])
    times = records.times[8:] - records.times[8]
    found = model.settling_time(times, records.codes[8:], -2.6, settling.FRAME_CYCLES * UPDATE)
    assert found == pytest.approx(50e-9, abs=0.1e-9)
    codes[15] = -1
    records = records_of([(code, True, False, 0, False, 3) for code in codes])
    found = model.settling_time(times, records.codes[8:], -2.6, settling.FRAME_CYCLES * UPDATE)
    assert found == pytest.approx(80e-9, abs=0.1e-9)


# =============================================================================
# Model side
# =============================================================================

def test_step_monitor_select_matches_the_model_run():
    gains = gains_3g2()
    assert settling.step_monitor_select(gains, gains.reaching_range()) == model.SEL_HIGH
    result = model.duty_step(gains, gains.reaching_range(), gear="slow")
    assert result.lock_hold
    assert result.settling_s == pytest.approx(400e-9)


def test_initial_chain_takes_the_gains():
    gains = gains_3g2()
    chain = settling.initial_chain(gains, 3)
    assert chain.step_s == pytest.approx(gains.adjuster_step_ps[3] * PS)
    assert chain.skew_s == pytest.approx(gains.skew_ps * PS)
    assert chain.duties == pytest.approx(tuple(duty / 100 for duty in gains.raw_duty_pct))
    assert chain.trim_step == pytest.approx(gains.trim_step_pct / 100)
    assert chain.output_period == pytest.approx(312.5 * PS)


# =============================================================================
# Model build and ngspice stop
# =============================================================================

OUTPUTS_H = ("/* Generated code: do not edit. */\nVL_DATA(8,trigger,1,0)\n"
             "VL_DATA(8,dout_high,7,0)\nVL_DATA(,dout_low,31,0)\n")
INPUTS_H = "/* Generated code: do not edit. */\nVL_DATA(8,din,3,0)\n"


def test_model_order_follows_the_headers():
    order = settling.model_order(OUTPUTS_H, INPUTS_H)
    assert order[:2] == ["step", "done"]
    assert order[2:] == deck.COSIM_OUTPUTS
    # the order that vlnggen wrote for the settling model
    built = ("VL_DATA(8,dout_high,7,0)\nVL_DATA(8,trigger,1,0)\nVL_DATA(,dout_low,31,0)\n")
    order = settling.model_order(built, INPUTS_H)
    assert order[:8] == deck.COSIM_OUTPUTS[:8]
    assert order[8:10] == ["step", "done"]
    assert order[10:] == deck.COSIM_OUTPUTS[8:]


def test_model_order_refuses_other_ports():
    with pytest.raises(ValueError):
        settling.model_order(OUTPUTS_H.replace("trigger,1,0", "trigger,2,0"), INPUTS_H)
    with pytest.raises(ValueError):
        settling.model_order(OUTPUTS_H.replace("VL_DATA(8,trigger,1,0)\n", ""), INPUTS_H)
    with pytest.raises(ValueError):
        settling.model_order(OUTPUTS_H, INPUTS_H.replace("din,3,0", "din,4,0"))


STOPPED = """ngspice-45
3 : condition met: stop  when v(done) > 0.35
doAnalyses: pause requested
tran simulation interrupted
run_end = 2.845000e-09
"""


def test_stop_errors_pass_a_met_stop_alone():
    assert settling.stop_errors(STOPPED) == []


def test_stop_errors_keep_an_interrupt_without_its_condition():
    log = STOPPED.replace("3 : condition met: stop  when v(done) > 0.35\n", "")
    assert len(settling.stop_errors(log)) == 2


def test_stop_errors_keep_other_errors():
    log = STOPPED + "Error: measure  x failed\ndoAnalyses: TRAN:  Timestep too small\n"
    assert len(settling.stop_errors(log)) == 2


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
def test_run_until_done_cuts_the_data_at_the_stop(tmp_path):
    shutil.copy(CASES / "stop_on_done.sp", tmp_path / "stop_on_done.sp")
    waves = settling.run_until_done(tmp_path / "stop_on_done.sp", tmp_path, "stop.txt", ["done", "ramp"])
    assert waves["time"][-1] == pytest.approx(2.0 * NS, abs=0.1 * NS)
    assert waves["time"][-1] < 9 * NS
    assert waves["ramp"][-1] == pytest.approx(waves["time"][-1] / NS, rel=0.05)


@needs_ngspice
def test_run_until_done_without_done_fails(tmp_path):
    text = (CASES / "stop_on_done.sp").read_text().replace("pwl(0 0 2n 0 2.02n 0.7)", "0")
    (tmp_path / "no_done.sp").write_text(text)
    with pytest.raises(NgspiceError):
        settling.run_until_done(tmp_path / "no_done.sp", tmp_path, "stop.txt", ["done", "ramp"])


# =============================================================================
# Decks
# =============================================================================

def test_settling_deck_has_its_title_first_and_stops_on_done():
    chain = target_chain()
    notes = settling.stand_in_notes(chain, 3, 9 * PS)
    order = settling.model_order(OUTPUTS_H, INPUTS_H)
    text = settling.settling_deck("* header", chain, notes, "/models/settling.so", order, VDD,
                                  2 * PS, "settling.txt")
    lines = text.splitlines()
    assert lines[0].startswith("AZUQ settling run")
    assert "stop when v(done) > 0.35" in lines
    assert f".include {settling.CHAIN}" in lines
    assert chain.param_lines().splitlines()[0] in lines
    assert any(line.startswith("xcomparator upd_clk cmp_p cmp_n cmp") for line in lines)
    assert "rdrive_swap swap swap_mux 1000" in lines
    assert "xupdate ph_i upd_clk vdd 0 update_divider_behavioural" in lines
    assert text.count("tran ") == 1 and "tran 5e-11" in text and " 0 2e-12 uic" in text


def test_fit_deck_holds_each_slot_and_reads_no_comparator():
    chain = target_chain()
    slots = settling.fit_slots([1, 2, 3, 4], [-12, -11, -10, -9])
    text = settling.fit_deck("fit", "* header", chain, "* notes", slots, VDD, 2 * PS, "fit.txt")
    assert text.splitlines()[0] == "fit"
    assert "xcomparator" not in text and "xmux" not in text
    control = next(line for line in text.splitlines() if line.startswith("vcontrol"))
    # duty control high over the four slots at 54% only
    assert control.count(" 0.7") == 8
    assert f"tran 2e-12 {slots[-1].end:.6g} uic" in text


@needs_ngspice
def test_stand_in_chain_gives_its_parameters(tmp_path):
    # The detector's stand-ins from the behavioural blocks take the place of
    # the transistor cells, so the run needs no PDK. The chain is not fitted
    # here, so duty and trim step are held only to what the stand-ins give
    # by construction (about 0.06% and 12% off).
    chain = settling.Chain(6.4e9, 0.5 * PS, -1.2 * PS, (0.505, 0.506, 0.5055, 0.5058), 0.003, 32)
    header = (f".param vdd={VDD} rspread=1 cspread=1\n"
              f".include {ROOT / 'benches' / 'behavioural' / 'blocks.sp'}")
    slots = settling.fit_slots([1, 2, 3, 4], [-12, -11, -10, -9])
    (tmp_path / "fit.sp").write_text(settling.fit_deck("stand-in fit", header, chain, "* notes",
                                                       slots, VDD, 2 * PS, "fit.txt"))
    run = ngspice.run(tmp_path / "fit.sp", tmp_path, wrdata="fit.txt",
                      stop_time=float(f"{slots[-1].end:.6g}"))
    found = settling.chain_reading([settling.read_slot(run.waves, slot, chain, VDD) for slot in slots])
    assert found.step_s == pytest.approx(0.5 * PS, rel=0.02)
    assert found.skew_s == pytest.approx(-1.2 * PS, abs=0.1 * PS)
    assert found.duty_shift_s == pytest.approx(6.25 * PS, abs=0.1 * PS)
    assert found.duties == pytest.approx(chain.duties, abs=0.001)
    assert found.trim_step == pytest.approx(0.003, rel=0.15)
    assert found.input_error < 0.0005


def test_grid_times_known_answer_and_jitter():
    times = 1 * NS + UPDATE * np.arange(12) + np.array([0, 2, -2, 1, 0, -1, 2, 0, -2, 1, 0, 2]) * PS
    assert settling.grid_times(times, 3, UPDATE) == pytest.approx(UPDATE * (np.arange(12) - 3))


def test_grid_times_missing_or_doubled_edge_fails():
    times = 1 * NS + UPDATE * np.arange(12)
    with pytest.raises(WaveformError):
        settling.grid_times(np.delete(times, 6), 3, UPDATE)
    with pytest.raises(WaveformError):
        settling.grid_times(np.sort(np.append(times, times[6] + UPDATE / 2)), 3, UPDATE)
    with pytest.raises(WaveformError):
        settling.grid_times(times, 12, UPDATE)


def test_settling_on_grid_times_survives_an_early_last_edge():
    # Nine in-band states end the record, and the last edge came 2 ps early,
    # so on measured times the frame looks 2 ps short of 80 ns.
    codes = np.array([5, 5, 4, 3] + [2] + [1] * 8)
    times = UPDATE * np.arange(len(codes))
    times[-1] -= 2 * PS
    with pytest.raises(RuntimeError):
        model.settling_time(times - times[1], codes, 1.2, settling.FRAME_CYCLES * UPDATE)
    grid = settling.grid_times(times, 1, UPDATE)
    assert model.settling_time(grid, codes, 1.2, settling.FRAME_CYCLES * UPDATE) == pytest.approx(30e-9)
