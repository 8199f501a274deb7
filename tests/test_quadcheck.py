# =============================================================================
# test_quadcheck.py: pin spacing, duty and seed statistic tests
# =============================================================================

import numpy as np
import pytest

from azuq.measure import WaveformError
from azuq.quadcheck import duty_errors, seed_statistic, spacing_errors

PS     = 1e-12
T      = 312.5 * PS
CYCLES = 4


def edges(offset, high=T / 2):
    rises = offset + T * np.arange(CYCLES)
    return rises, rises + high


def pins(offsets, highs=None):
    highs = highs or {}
    rises, falls = {}, {}
    for phase, offset in offsets.items():
        rises[phase], falls[phase] = edges(offset, highs.get(phase, T / 2))
    return rises, falls


IDEAL = {"i": 0.0, "q": T / 4, "ib": T / 2, "qb": 3 * T / 4}


# spacing

def test_ideal_phases_have_no_error():
    rises, _ = pins(IDEAL)
    assert np.allclose(spacing_errors(rises), 0, atol=1e-3 * PS)


def test_late_ib_charges_both_neighbouring_spacings():
    rises, _ = pins({**IDEAL, "ib": T / 2 + 3 * PS})
    assert spacing_errors(rises) == pytest.approx([0, 3 * PS, 3 * PS, 0], abs=1e-3 * PS)


def test_swapped_q_and_qb_fail():
    rises, _ = pins({**IDEAL, "q": 3 * T / 4, "qb": T / 4})
    with pytest.raises(WaveformError):
        spacing_errors(rises)


def test_missing_phase_fails():
    rises, _ = pins(IDEAL)
    del rises["qb"]
    with pytest.raises(WaveformError, match="qb"):
        spacing_errors(rises)


# duty

def test_duty_error_in_percent():
    rises, falls = pins(IDEAL, {"q": 0.52 * T, "ib": 0.49 * T})
    errors = duty_errors(rises, falls)
    assert errors["q"] == pytest.approx(2.0)
    assert errors["ib"] == pytest.approx(1.0)
    assert errors["i"] == pytest.approx(0.0, abs=1e-9)


def test_missing_falls_fail():
    rises, falls = pins(IDEAL)
    del falls["i"]
    with pytest.raises(WaveformError, match="i"):
        duty_errors(rises, falls)


# seed statistic

def test_spread_wins_over_few_seeds():
    values = [0.1, 0.1, 0.1, 0.1, 5.0]
    spread = np.mean(values) + 3 * np.std(values, ddof=1)
    assert spread > 5.0
    assert seed_statistic(values) == pytest.approx(spread)
    assert seed_statistic(values[::-1]) == pytest.approx(spread)


def test_worst_seed_wins_over_many_seeds_in_either_order():
    values = [0.0] * 19 + [10.0]
    assert np.mean(values) + 3 * np.std(values, ddof=1) < 10.0
    assert seed_statistic(values) == pytest.approx(10.0)
    assert seed_statistic(values[::-1]) == pytest.approx(10.0)


def test_negative_errors_count_by_size():
    assert seed_statistic([-4.0, -4.0]) == pytest.approx(4.0)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [[1.0, 2.0]]])
def test_bad_seed_values_fail(values):
    with pytest.raises(WaveformError):
        seed_statistic(values)
