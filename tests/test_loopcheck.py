# =============================================================================
# test_loopcheck.py: code decode, lock judgement and power of loop runs
# =============================================================================

import numpy as np
import pytest

from azuq.loopcheck import code_converged, decode_code, lock_taken, supply_power
from azuq.measure import WaveformError

VDD = 0.7
NS  = 1e-9


def bits(value):
    magnitude = abs(value)
    levels = [VDD * ((magnitude >> position) & 1) for position in range(6)]
    return levels + [VDD if value > 0 else 0.0]


# =============================================================================
# Code decode
# =============================================================================

@pytest.mark.parametrize("value", [0, 1, -1, 5, -5, 37, -63, 63])
def test_decode_round_trip(value):
    assert decode_code(bits(value), VDD) == value


def test_decode_thresholds_at_half_supply():
    levels = bits(6)
    levels[1] = 0.36        # just above vdd/2 stays a one
    levels[2] = 0.34        # just below reads zero
    assert decode_code(levels, VDD) == 2


@pytest.mark.parametrize("levels", [[0.0] * 6, [0.0] * 8, [0.0] * 6 + [float("nan")]])
def test_decode_refuses_garbled_levels(levels):
    with pytest.raises(WaveformError):
        decode_code(levels, VDD)

# =============================================================================
# Lock judgement
# =============================================================================

TIME = np.linspace(0, 200 * NS, 2001)


def flag(*edges):
    """Lock flag toggling at each edge time, starting low."""
    level = np.zeros_like(TIME)
    for edge in edges:
        level = np.where(TIME >= edge, VDD - level, level)
    return level


def test_lock_taken_at_its_rise():
    assert lock_taken(TIME, flag(50 * NS), VDD, 100 * NS) == pytest.approx(50 * NS, abs=0.2 * NS)


@pytest.mark.parametrize("wave, why", [
    (flag(120 * NS), "rises after the end"),
    (flag(50 * NS, 80 * NS), "drops again"),
    (flag(50 * NS, 80 * NS, 90 * NS), "drops and returns"),
    (flag(), "never rises"),
])
def test_lock_not_taken(wave, why):
    assert lock_taken(TIME, wave, VDD, 100 * NS) is None, why

# =============================================================================
# Code against the chain-run lock code
# =============================================================================

def test_code_converged_from_below():
    assert code_converged(6, [6, 7, 8, 9, 10, 9], 9.3)


def test_code_converged_from_above():
    assert code_converged(13, [12, 11, 10, 9, 10], 9.3)


@pytest.mark.parametrize("preset, codes, why", [
    (6, [6, 6, 6, 6], "never moved"),
    (6, [5, 6, 7, 8, 9], "first step away from the lock code"),
    (13, [14, 13, 12, 11, 10, 9], "first step away, from above"),
    (6, [7, 8, 7], "ends 2.3 LSB short"),
    (6, [7, 8, 9, 10, 11], "runs past by 1.7 LSB"),
])
def test_code_not_converged(preset, codes, why):
    assert not code_converged(preset, codes, 9.3), why


def test_code_converged_needs_codes():
    with pytest.raises(WaveformError):
        code_converged(6, [], 9.3)

# =============================================================================
# Supply power
# =============================================================================

def test_power_of_a_steady_current():
    current = np.full_like(TIME, -1e-3)
    assert supply_power(TIME, current, VDD, 40 * NS, 80 * NS) == pytest.approx(0.7e-3, rel=1e-9)


def test_power_averages_over_its_window_only():
    # 2 mA inside the window, 10 mA outside it
    current = np.where((TIME >= 40 * NS) & (TIME <= 80 * NS), -2e-3, -10e-3)
    assert supply_power(TIME, current, VDD, 40 * NS, 80 * NS) == pytest.approx(1.4e-3, rel=1e-3)


def test_reversed_supply_current_fails():
    with pytest.raises(WaveformError):
        supply_power(TIME, np.full_like(TIME, 1e-3), VDD, 40 * NS, 80 * NS)


@pytest.mark.parametrize("start, stop", [(80 * NS, 40 * NS), (300 * NS, 400 * NS)])
def test_empty_power_window_fails(start, stop):
    with pytest.raises(WaveformError):
        supply_power(TIME, np.full_like(TIME, -1e-3), VDD, start, stop)
