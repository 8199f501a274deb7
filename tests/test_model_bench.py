# =============================================================================
# test_model_bench.py: fits and searches of the model bench
# =============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from azuq.measure import WaveformError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PS = 1e-12
NS = 1e-9


# =============================================================================
# Adjuster spacings and steps
# =============================================================================

def clocks(period, spacing, count, start=0.05 * NS):
    first = start + period * np.arange(count)
    return first, first + spacing


def test_paired_spacings_known_answer():
    period = 312.5 * PS
    ckp, ckn = clocks(period, 155.0 * PS, 10)
    spacings = bench.paired_spacings(ckp, ckn, 5 * period, 9 * period, period, 2)
    assert spacings == pytest.approx([155.0 * PS] * 2, abs=1e-15)


def test_paired_spacings_takes_the_last_pairs():
    period = 312.5 * PS
    ckp, ckn = clocks(period, 150.0 * PS, 10)
    ckn[-3:] += 5 * PS
    spacings = bench.paired_spacings(ckp, ckn, 6 * period, 10 * period, period, 2)
    assert spacings == pytest.approx([155.0 * PS] * 2, abs=1e-15)


def test_paired_spacings_missing_edges_are_a_swallowed_pulse():
    period = 156.25 * PS
    ckp, ckn = clocks(period, 70.0 * PS, 10)
    with pytest.raises(bench.SwallowedPulse):
        bench.paired_spacings(ckp[:4], ckn, 5 * period, 9 * period, period, 2)
    with pytest.raises(bench.SwallowedPulse):
        bench.paired_spacings(ckp, np.delete(ckn, 7), 5 * period, 9 * period, period, 2)


def test_paired_spacings_garbled_input_fails():
    period = 312.5 * PS
    ckp, ckn = clocks(period, 155.0 * PS, 10)
    ckn[3] = np.nan
    with pytest.raises(WaveformError):
        bench.paired_spacings(ckp, ckn, 5 * period, 9 * period, period, 2)
    with pytest.raises(WaveformError):
        bench.paired_spacings(ckp, ckn, 5 * period, 5.5 * period, period, 1)


def test_settled_mean():
    assert bench.settled_mean([155.0, 155.05], 0.1, "slot") == pytest.approx(155.025)
    with pytest.raises(bench.BenchError):
        bench.settled_mean([155.0, 155.3], 0.1, "slot")
    with pytest.raises(WaveformError):
        bench.settled_mean([], 0.1, "slot")


def test_settled_tolerance_follows_the_step():
    assert [bench.settled_ps(rng) for rng in (3, 2, 1, 0)] == pytest.approx([0.1, 0.2, 0.4, 0.8])
    with pytest.raises(ValueError):
        bench.settled_ps(4)


def test_fit_step_known_slope():
    values = [0, 8, -8, 16, -16]
    spacings = [155.0 + 0.48 * value for value in values]
    assert bench.fit_step(values, spacings) == pytest.approx(0.48)


def test_fit_step_refuses_a_falling_spacing():
    values = [0, 16, -16]
    with pytest.raises(bench.BenchError):
        bench.fit_step(values, [155.0 - 0.5 * value for value in values])


def test_fit_step_refuses_a_reversal():
    with pytest.raises(bench.BenchError):
        bench.fit_step([0, 8, 16], [155.0, 160.0, 158.0])


@pytest.mark.parametrize("values, spacings", [
    ([0, 16], [155.0, 163.0]),
    ([0, 0, 16], [155.0, 155.0, 163.0]),
    ([0, 8, 16], [155.0, float("nan"), 163.0]),
    ([0, 8, 16], [155.0, 159.0]),
])
def test_fit_step_garbled_input_fails(values, spacings):
    with pytest.raises(WaveformError):
        bench.fit_step(values, spacings)


def test_range_steps_marks_a_swallowed_range():
    readings = {3: {0: 155.0, 16: 163.0, -16: 147.0},
                0: {0: 155.0, 16: None, -16: 104.0}}
    steps = bench.range_steps(readings)
    assert steps[3] == pytest.approx(0.5)
    assert steps[0] is None


def test_adjuster_slots():
    for label, first in (("1g6", bench.FIRST_SLOT["1g6"]), ("3g2", 8 / 6.4e9)):
        slots = bench.adjuster_slots(label)
        ends = [end for _, _, end in slots]
        assert slots[0] == (3, 0, pytest.approx(first))
        assert np.all(np.diff(ends) > 0)
        assert len(slots) == sum(len(codes) for codes in bench.CODES.values())
        for rng, code, _ in slots:
            assert code in bench.CODES[rng]


# =============================================================================
# Start-up
# =============================================================================

def test_settle_time_known_answer():
    time = np.linspace(0, 20 * NS, 20001)
    wave = 0.4 * (1 - np.exp(-time / (2 * NS)))
    period = 312.5 * PS
    # the mean comes within 1 mV at 2 ns x ln(400) = 11.98 ns
    settled = bench.settle_time(time, wave, 0.4, period, 1e-3)
    assert 11.9 * NS < settled < 12.4 * NS


def test_settle_time_ignores_ripple_inside_the_band():
    time = np.linspace(0, 10 * NS, 10001)
    period = 312.5 * PS
    wave = 0.4 + 3e-3 * np.sin(2 * np.pi * time / period)
    assert bench.settle_time(time, wave, 0.4, period, 1e-3) == pytest.approx(0.0)


def test_settle_time_fails_when_not_settled():
    time = np.linspace(0, 5 * NS, 5001)
    wave = 0.4 * (1 - np.exp(-time / (2 * NS)))
    with pytest.raises(bench.BenchError):
        bench.settle_time(time, wave, 0.4, 312.5 * PS, 1e-3)


def test_steady_from():
    period = 625 * PS
    rises = np.concatenate([[0.3 * NS, 1.1 * NS], 1.5 * NS + period * np.arange(10)])
    assert bench.steady_from(rises, period, 0.01) == pytest.approx(1.5 * NS)
    with pytest.raises(bench.BenchError):
        bench.steady_from(np.append(rises, rises[-1] + 0.5 * period), period, 0.01)
    with pytest.raises(WaveformError):
        bench.steady_from(rises[:2], period, 0.01)


# =============================================================================
# Detector and converter
# =============================================================================

def test_window_average():
    time = np.linspace(0, 4 * NS, 4001)
    wave = 0.35 + 0.1 * np.sin(2 * np.pi * time / NS)
    assert bench.window_average(time, wave, 1 * NS, 3 * NS) == pytest.approx(0.35, abs=1e-6)
    assert bench.window_average(time, time, 1 * NS, 3 * NS) == pytest.approx(2 * NS)
    with pytest.raises(WaveformError):
        bench.window_average(time, wave, 1 * NS, 5 * NS)


def test_detector_gain_known_answer():
    gain = 8.96e-3 / PS
    offset = 0.2 * PS
    plus = gain * (3 * PS + offset)
    minus = gain * (-3 * PS + offset)
    found, zero = bench.detector_gain(plus, minus, 3 * PS)
    assert found == pytest.approx(gain)
    assert zero == pytest.approx(-offset)


def test_detector_gain_swapped_inputs_fail():
    with pytest.raises(bench.BenchError):
        bench.detector_gain(-0.027, 0.027, 3 * PS)


def edges(period, duty, count, start=0.1 * NS):
    rises = start + period * np.arange(count)
    return rises, rises + duty * period


def test_duty_reading_known_answer():
    period = 625 * PS
    rises, falls = edges(period, 0.52, 8)
    assert bench.duty_reading(rises, falls, 0, 10 * NS, 2, 5e-4, "I") == pytest.approx(0.52)


def test_duty_reading_keeps_cycles_of_one_setting():
    period = 625 * PS
    rises, falls = edges(period, 0.50, 10)
    change = rises[5] + 0.1 * period
    falls[5:] += 0.02 * period
    before = bench.duty_reading(rises, falls, 0, change, 2, 5e-4, "I")
    after = bench.duty_reading(rises, falls, change, 10 * NS, 2, 5e-4, "I")
    assert before == pytest.approx(0.50)
    assert after == pytest.approx(0.52)


def test_duty_reading_garbled_edges_fail():
    period = 625 * PS
    rises, falls = edges(period, 0.5, 8)
    with pytest.raises(WaveformError):
        bench.duty_reading(rises, np.delete(falls, 4), 0, 10 * NS, 2, 5e-4, "I")
    with pytest.raises(WaveformError):
        bench.duty_reading(rises, falls, 4.5 * NS, 10 * NS, 2, 5e-4, "I")


def test_trim_step_known_answer():
    mid = (50.26, 50.31, 50.30, 50.30)
    ends = (mid[0] - 8 * 0.143, mid[1] + 7 * 0.143, mid[2] + 7 * 0.143, mid[3] - 8 * 0.143)
    assert bench.trim_step(mid, ends, (0, 15, 15, 0)) == pytest.approx(0.143)


def test_trim_step_swapped_sign_fails():
    mid = (50.0,) * 4
    ends = (51.0, 49.0, 49.0, 51.0)
    with pytest.raises(bench.BenchError):
        bench.trim_step(mid, ends, (0, 15, 15, 0))
    with pytest.raises(ValueError):
        bench.trim_step(mid, ends[:3], (0, 15, 15, 0))


# =============================================================================
# Comparator search
# =============================================================================

class Comparator:
    """Threshold at offset, moved by memory against the previous decision."""

    def __init__(self, offset, memory):
        self.offset = offset
        self.memory = memory

    def __call__(self, levels):
        decisions, previous = [], False
        for level in levels:
            threshold = self.offset + (self.memory if previous else -self.memory)
            previous = level > threshold
            decisions.append(previous)
        return decisions


def test_first_turn_both_directions():
    assert bench.first_turn([-3, -1, 0, 1, 3], [0, 0, 1, 0, 1]) == (-1.0, 0.0)
    assert bench.first_turn([3, 1, 0, -1, -3], [1, 1, 1, 0, 1]) == (-1.0, 0.0)


@pytest.mark.parametrize("levels, decisions, error", [
    ([-3, -1, 0, 3], [1, 1, 1, 1], bench.BenchError),
    ([-3, -1, 0, 3], [0, 0, 0, 0], bench.BenchError),
    ([3, 1, 0, -3], [1, 1, 1, 1], bench.BenchError),
    ([-3, 0, -1, 3], [0, 0, 1, 1], WaveformError),
    ([-3, -1, 0], [0, 1], WaveformError),
])
def test_first_turn_refuses(levels, decisions, error):
    with pytest.raises(error):
        bench.first_turn(levels, decisions)


@pytest.mark.parametrize("offset, memory", [(0.2e-3, 0.0), (-0.2e-3, 0.0), (0.0, 0.4e-3),
                                            (0.3e-3, 0.4e-3), (-0.3e-3, 0.4e-3)])
def test_comparator_thresholds_recover_offset_and_memory(offset, memory):
    sequence = bench.offset_sequence()
    found, remembered, resolution = bench.comparator_thresholds(
        sequence, Comparator(offset, memory)(sequence))
    assert resolution == pytest.approx(0.25e-3)
    assert abs(found - offset) <= resolution
    assert abs(remembered - memory) <= resolution
    assert np.sign(found) == np.sign(offset) or offset == 0


def test_comparator_thresholds_resolution_is_the_wider_bracket():
    sequence = [-3e-3, -1e-3, 0.0, 3e-3, 2e-3, 1e-3, -3e-3]
    wide_after_low = [0, 0, 0, 1, 1, 0, 0]
    wide_after_high = [0, 0, 1, 1, 1, 1, 0]
    assert bench.comparator_thresholds(sequence, wide_after_low)[2] == pytest.approx(1.5e-3)
    assert bench.comparator_thresholds(sequence, wide_after_high)[2] == pytest.approx(2.0e-3)


@pytest.mark.parametrize("offset, memory, runs", [
    (0.3e-3, 0.2e-3, 1), (-0.6e-3, 0.0, 1),
    (14.7e-3, 0.3e-3, 3), (-9.2e-3, 0.0, 3), (-30.5e-3, 0.4e-3, 3)])
def test_find_offset_ramps_only_beyond_the_fine_search(offset, memory, runs):
    comparator = Comparator(offset, memory)
    calls = []

    def decide(levels):
        calls.append(list(levels))
        return comparator(levels)

    found, remembered, resolution = bench.find_offset(decide)
    assert len(calls) == runs
    assert resolution == pytest.approx(0.25e-3)
    assert abs(found - offset) <= resolution
    assert abs(remembered - memory) <= resolution


@pytest.mark.parametrize("offset", [40e-3, -40e-3])
def test_find_offset_beyond_the_ramp_fails(offset):
    with pytest.raises(bench.BenchError):
        bench.find_offset(Comparator(offset, 0.0))


def test_comparator_thresholds_missing_decision_fails():
    sequence = bench.offset_sequence()
    with pytest.raises(WaveformError):
        bench.comparator_thresholds(sequence, Comparator(0, 0)(sequence)[:-1])


# =============================================================================
# Averages
# =============================================================================

def two_pole(time, start, tau, step=0.1, base=0.35):
    elapsed = np.clip(time - start, 0, None)
    return base + step * (1 - (1 + elapsed / tau) * np.exp(-elapsed / tau))


@pytest.mark.parametrize("tau", [0.6 * NS, 1.2 * NS, 2.4 * NS])
def test_two_pole_tau_known_answer(tau):
    time = np.linspace(0, 12 * NS, 6001)
    wave = two_pole(time, 0.1 * NS, tau)
    assert bench.two_pole_tau(time, wave, 0.1 * NS, 0.1, 10 * NS) == pytest.approx(tau, rel=1e-3)


def test_two_pole_tau_falling_step():
    time = np.linspace(0, 12 * NS, 6001)
    wave = two_pole(time, 0.1 * NS, 1.2 * NS, step=-0.1)
    assert bench.two_pole_tau(time, wave, 0.1 * NS, -0.1, 10 * NS) == pytest.approx(1.2 * NS,
                                                                                 rel=1e-3)


def test_two_pole_tau_refuses_a_flat_or_short_wave():
    time = np.linspace(0, 12 * NS, 6001)
    with pytest.raises(bench.BenchError):
        bench.two_pole_tau(time, np.full_like(time, 0.35), 0.1 * NS, 0.1, 10 * NS)
    with pytest.raises(WaveformError):
        bench.two_pole_tau(time, two_pole(time, 0.1 * NS, NS), 0.1 * NS, 0.1, 20 * NS)
    with pytest.raises(WaveformError):
        bench.two_pole_tau(time, two_pole(time, 0.1 * NS, NS), 0.1 * NS, 0.0, 10 * NS)


# =============================================================================
# Deck text and set-up
# =============================================================================

def test_bit_sources_hold_each_code():
    ends = [1 * NS, 2 * NS]
    text = bench.bit_sources(["d0", "d1", "d2"], [5, 2], ends)
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    assert lines["vd0"] == "d0 0 pwl(0 {vdd} 1e-09 {vdd} 1.02e-09 0 2e-09 0)"
    assert lines["vd1"] == "d1 0 pwl(0 0 1e-09 0 1.02e-09 {vdd} 2e-09 {vdd})"
    assert lines["vd2"] == "d2 0 pwl(0 {vdd} 1e-09 {vdd} 1.02e-09 0 2e-09 0)"


def test_slower_relock_in_both_orders():
    assert bench.slowest([120e-9, 310e-9]) == pytest.approx(310e-9)
    assert bench.slowest([310e-9, 120e-9]) == pytest.approx(310e-9)
    with pytest.raises(bench.BenchError):
        bench.slowest([120e-9, float("nan")])
    with pytest.raises(bench.BenchError):
        bench.slowest([])


def test_setup_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        bench.Setup()


# =============================================================================
# Update divider
# =============================================================================

def divided(division, periods, first=7, delay=0.04 * NS, period=0.3125 * NS):
    inputs = period * np.arange(periods)
    return inputs, inputs[first::division // 2] + delay


def test_clock_division_known_answer():
    assert bench.clock_division(*divided(32, 256)) == 32
    assert bench.clock_division(*divided(128, 256)) == 128
    assert bench.clock_division(*divided(16, 256, delay=0.5 * NS)) == 16


def test_clock_division_needs_two_half_periods_after_the_first():
    assert bench.clock_division(*divided(128, 210)) == 128
    with pytest.raises(WaveformError):
        bench.clock_division(*divided(128, 190))


def test_clock_division_unequal_half_periods_fail():
    inputs, outputs = divided(32, 256)
    with pytest.raises(WaveformError):
        bench.clock_division(inputs, np.sort(np.append(outputs, outputs[2] + 1 * NS)))


@pytest.mark.parametrize("inputs, outputs", [
    ([], [1e-9, 2e-9, 3e-9]),
    ([0.0, 1e-9, float("nan")], [1e-9, 2e-9, 3e-9]),
    ([0.0, 2e-9, 1e-9], [1e-9, 2e-9, 3e-9]),
    (np.arange(10) * 1e-9, [1e-9, 2e-9, 30e-9]),
])
def test_clock_division_garbled_input_fails(inputs, outputs):
    with pytest.raises(WaveformError):
        bench.clock_division(inputs, outputs)
