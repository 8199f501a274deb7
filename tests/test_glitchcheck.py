# =============================================================================
# test_glitchcheck.py: short pulse and edge count tests
# =============================================================================

import numpy as np
import pytest

from azuq.glitchcheck import (edge_errors, ideal_edge_count, phase_glitches, summary,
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
