# =============================================================================
# test_glitchcheck.py: short pulse and edge count tests
# =============================================================================

import numpy as np
import pytest

from azuq.glitchcheck import (edge_errors, ideal_edge_count, lag, least_pulse, phase_glitches,
                              runt_count, slot_counts, slot_errors, summary, transition_errors,
                              worst_phase)
from azuq.measure import WaveformError

PS = 1e-12
T  = 312.5 * PS          # 3.2 GHz output period
TI = T / 2               # 6.4 GHz input period


def clean(cycles, start=0.0):
    """Edges of a 50% output clock toggling on every input rising edge."""
    rises = start + T * np.arange(cycles)
    return rises, rises + T / 2


def reference(cycles, start=0.0):
    return start + TI * np.arange(2 * cycles)


# =============================================================================
# Ideal count
# =============================================================================

def test_ideal_count_follows_enable():
    windows = [(0.0, 4 * T, True), (4 * T, 8 * T, False)]
    assert ideal_edge_count(reference(8), windows) == [8, 0]


def test_reversed_window_fails():
    with pytest.raises(WaveformError):
        ideal_edge_count(reference(4), [(T, 0.0, True)])


def test_garbled_reference_fails():
    with pytest.raises(WaveformError):
        ideal_edge_count([2 * TI, TI, np.nan], [(0.0, T, True)])


# =============================================================================
# Edge errors
# =============================================================================

def test_clean_clock_has_no_edge_error():
    rises, falls = clean(6)
    assert edge_errors(rises, falls, reference(6), [(0.0, 6 * T, True)]) == 0


def test_missing_cycle_counts_two_edges():
    rises, falls = clean(6)
    rises, falls = np.delete(rises, 3), np.delete(falls, 3)
    assert edge_errors(rises, falls, reference(6), [(0.0, 6 * T, True)]) == 2


def test_edges_while_disabled_are_extra():
    rises, falls = clean(6)
    windows = [(0.0, 4 * T, True), (4 * T, 6 * T, False)]
    assert edge_errors(rises, falls, reference(6), windows) == 4


# =============================================================================
# Pulses
# =============================================================================

def test_clean_clock_least_pulse_is_half_period():
    rises, falls = clean(6)
    result = phase_glitches("i", rises, falls, T, reference(6), [(0.0, 6 * T, True)])
    assert result.short_pulses == 0
    assert result.least_fraction == pytest.approx(0.5, abs=1e-9)


def test_short_high_pulse_found_and_placed():
    rises, falls = clean(6)
    falls[2] = rises[2] + 0.35 * T
    result = phase_glitches("i", rises, falls, T, reference(6), [(0.0, 6 * T, True)])
    assert result.short_pulses == 1
    assert result.least_fraction == pytest.approx(0.35, abs=1e-9)
    assert result.least_time == pytest.approx(rises[2])


def test_pulse_above_limit_is_not_short():
    rises, falls = clean(6)
    falls[2] = rises[2] + 0.41 * T
    result = phase_glitches("i", rises, falls, T, reference(6), [(0.0, 6 * T, True)])
    assert result.short_pulses == 0
    assert result.least_fraction == pytest.approx(0.41, abs=1e-9)


def test_short_low_pulse_found():
    rises, falls = clean(6)
    rises[3] = falls[2] + 0.3 * T
    result = phase_glitches("q", rises, falls, T, reference(6), [(0.0, 6 * T, True)])
    assert result.short_pulses == 1
    assert result.least_time == pytest.approx(falls[2])


def test_swapped_edges_fail():
    rises, falls = clean(6)
    with pytest.raises(WaveformError):
        phase_glitches("i", falls[::-1], rises, T, reference(6), [(0.0, 6 * T, True)])


def test_no_edges_fail():
    with pytest.raises(WaveformError):
        phase_glitches("i", [], [], T, reference(6), [(0.0, 6 * T, True)])


# =============================================================================
# Worst phase
# =============================================================================

def narrowed(fraction):
    rises, falls = clean(6)
    falls[1] = rises[1] + fraction * T
    return rises, falls


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_phase_either_order(order):
    windows = [(0.0, 6 * T, True)]
    results = [phase_glitches(name, *narrowed(fraction), T, reference(6), windows)
               for name, fraction in [("i", 0.45), ("qb", 0.38)]]
    results = [results[k] for k in order]
    assert worst_phase(results).phase == "qb"
    lines = summary(results)
    assert "short_pulses = 1" in lines
    assert "least_pulse_percent = 38.00" in lines
    assert f"least_pulse_phase = {order.index(1)}" in lines


def test_worst_of_nothing_fails():
    with pytest.raises(WaveformError):
        worst_phase([])


# =============================================================================
# Runts
# =============================================================================

VDD = 0.7


def square(cycles, bumps=(), dips=()):
    """A 0.7 V clock sampled every 1 ps, with half-height bumps and dips added."""
    time = np.arange(0.0, cycles * T, PS)
    wave = np.where((time % T) < T / 2, VDD, 0.0)
    for at in bumps:
        wave[(time >= at) & (time < at + 20 * PS)] = 0.4 * VDD
    for at in dips:
        wave[(time >= at) & (time < at + 20 * PS)] = 0.6 * VDD
    return time, wave


def test_clean_clock_has_no_runt():
    assert runt_count(*square(6), 0.2 * VDD, 0.8 * VDD) == 0


def test_low_and_high_runts_counted():
    # bumps in the low half, dips in the high half
    time, wave = square(6, bumps=[T * 0.7, T * 2.7], dips=[T * 4.2])
    assert runt_count(time, wave, 0.2 * VDD, 0.8 * VDD) == 3


def test_record_cut_inside_an_edge_is_no_runt():
    time, wave = square(6)
    wave = np.interp(time, time, np.convolve(wave, np.ones(15) / 15, mode="same"))
    cut = (time > T / 2 - 3 * PS) & (time < 5 * T + 3 * PS)
    assert runt_count(time[cut], wave[cut], 0.2 * VDD, 0.8 * VDD) == 0


def test_garbled_wave_fails():
    time, wave = square(4)
    wave[10] = np.nan
    with pytest.raises(WaveformError):
        runt_count(time, wave, 0.2 * VDD, 0.8 * VDD)
    with pytest.raises(WaveformError):
        runt_count(time, wave[:-1], 0.2 * VDD, 0.8 * VDD)
    with pytest.raises(WaveformError):
        runt_count(*square(4), 0.8 * VDD, 0.2 * VDD)


# =============================================================================
# Slots and gate transitions
# =============================================================================

def test_lag_found_and_wraps():
    rises, falls = clean(6)
    times = np.sort(np.concatenate([rises, falls]))
    assert lag(times + 30 * PS, reference(7), TI) == pytest.approx(30 * PS, abs=1e-15)
    assert lag(times + TI - 2 * PS, reference(7), TI) == pytest.approx(TI - 2 * PS, abs=1e-15)


def test_lag_of_nothing_fails():
    with pytest.raises(WaveformError):
        lag([], reference(4), TI)


def slots(cycles):
    return reference(cycles) + 30 * PS


def delayed(cycles):
    rises, falls = clean(cycles)
    return rises + 30 * PS, falls + 30 * PS


def test_slot_counts_one_each():
    rises, falls = delayed(6)
    times = np.sort(np.concatenate([rises, falls]))
    assert list(slot_counts(times, slots(6), 0.0, 6 * T)) == [1] * 12


def test_opening_with_whole_pulses_is_clean():
    rises, falls = delayed(8)
    keep = rises > 3 * T
    rises, falls = rises[keep], falls[keep]
    assert transition_errors(rises, falls, slots(8), 0.0, 8 * T, opening=True) == 0


def test_opening_with_a_gap_counts_it():
    rises, falls = delayed(8)
    keep = rises > 3 * T
    rises, falls = rises[keep], falls[keep]
    rises, falls = np.delete(rises, 1), np.delete(falls, 1)
    assert transition_errors(rises, falls, slots(8), 0.0, 8 * T, opening=True) == 2


def test_closing_left_high_counts_one():
    rises, falls = delayed(8)
    rises, falls = rises[rises < 4 * T], falls[falls < 3 * T]
    assert transition_errors(rises, falls, slots(8), 0.0, 8 * T, opening=False) == 1


def test_closing_clean_and_doubled_edge():
    rises, falls = delayed(8)
    rises, falls = rises[rises < 4 * T], falls[falls < 4 * T]
    assert transition_errors(rises, falls, slots(8), 0.0, 8 * T, opening=False) == 0
    # a bounce after one rising edge puts three edges in its slot
    falls2 = np.sort(np.append(falls, rises[1] + 10 * PS))
    rises2 = np.sort(np.append(rises, rises[1] + 20 * PS))
    assert transition_errors(rises2, falls2, slots(8), 0.0, 8 * T, opening=False) == 2


def test_no_slot_in_window_fails():
    rises, falls = delayed(4)
    with pytest.raises(WaveformError):
        transition_errors(rises, falls, slots(4), 10 * T, 11 * T, opening=True)


@pytest.mark.parametrize("order", [("i", "qb"), ("qb", "i")])
def test_least_pulse_either_order(order):
    found = {"i": narrowed(0.45), "qb": narrowed(0.38)}
    edges = {phase: found[phase] for phase in order}
    fraction, moment, phase = least_pulse(edges, 0.0, 6 * T, T)
    assert phase == "qb"
    assert fraction == pytest.approx(0.38, abs=1e-9)
    assert moment == pytest.approx(T)


def test_least_pulse_outside_window_ignored():
    edges = {"i": narrowed(0.30)}
    fraction, _, _ = least_pulse(edges, 2 * T, 6 * T, T)
    assert fraction == pytest.approx(0.5, abs=1e-9)


def test_least_pulse_of_empty_window_fails():
    with pytest.raises(WaveformError):
        least_pulse({"i": clean(4)}, 10 * T, 11 * T, T)
    with pytest.raises(WaveformError):
        least_pulse({}, 0.0, T, T)


def test_slot_errors_clean_and_disabled():
    rises, falls = delayed(8)
    windows = [(0.0, 4 * T, True), (4 * T, 8 * T, False)]
    windows = [(start - TI / 2 + 30 * PS, stop - TI / 2 + 30 * PS, enabled)
               for start, stop, enabled in windows]
    assert slot_errors(rises[rises < 4 * T], falls[falls < 4 * T], slots(9), windows) == 0
    assert slot_errors(rises, falls, slots(9), windows) == 8


def test_slot_errors_see_a_swallowed_pulse_made_up_elsewhere():
    rises, falls = delayed(8)
    # cycle 2 swallowed, an extra pulse inside the high half of cycle 5
    rises, falls = np.delete(rises, 2), np.delete(falls, 2)
    rises = np.sort(np.append(rises, 5 * T + 30 * PS + 0.3 * T))
    falls = np.sort(np.append(falls, 5 * T + 30 * PS + 0.2 * T))
    window = [(-TI / 2 + 30 * PS, 8 * T - TI / 2 + 30 * PS, True)]
    assert edge_errors(rises, falls, reference(8) + 30 * PS, window) == 0
    assert slot_errors(rises, falls, slots(9), window) == 4


def test_least_pulse_by_end_claims_the_pulse_a_step_ends():
    # the shortened pulse starts before the window and ends inside it
    edges = {"i": narrowed(0.30)}
    fraction, moment, _ = least_pulse(edges, 1.2 * T, 6 * T, T)
    assert fraction == pytest.approx(0.5, abs=1e-9)
    fraction, moment, _ = least_pulse(edges, 1.2 * T, 6 * T, T, by_end=True)
    assert fraction == pytest.approx(0.30, abs=1e-9)
    assert moment == pytest.approx(T)


@pytest.mark.parametrize("order", [("i", "qb"), ("qb", "i")])
def test_least_pulse_by_end_either_order(order):
    found = {"i": narrowed(0.45), "qb": narrowed(0.38)}
    edges = {phase: found[phase] for phase in order}
    fraction, _, phase = least_pulse(edges, 1.2 * T, 6 * T, T, by_end=True)
    assert (phase, fraction) == ("qb", pytest.approx(0.38, abs=1e-9))
