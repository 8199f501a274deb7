# =============================================================================
# test_quadtrim.py: detector readings, search emulation and quadrature bench
# =============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from azuq import quadtrim
from azuq.measure import WaveformError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("quadrature_bench", ROOT / "benches" / "quadrature.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PS  = 1e-12
T   = 312.5 * PS
VDD = 0.7


def square(duty, periods=4, points=4000, edge=4 * PS):
    """Clock of one duty cycle with linear edges, sampled finely."""
    time = np.linspace(0, periods * T, points * periods + 1)
    corners, levels = [], []
    for cycle in range(periods):
        start = cycle * T
        corners += [start, start + edge, start + duty * T, start + duty * T + edge]
        levels += [0, VDD, VDD, 0]
    corners.append(periods * T)
    levels.append(0)
    return time, np.interp(time, corners, levels)


# -----------------------------------------------------------------------------
# Window average
# -----------------------------------------------------------------------------

def test_average_of_a_clock_is_its_duty():
    time, wave = square(0.3)
    assert quadtrim.window_average(time, wave, 0, 4 * T) == pytest.approx(0.3 * VDD, abs=1e-4)


def test_average_tells_duties_apart():
    time, low = square(0.48)
    _, high = square(0.52)
    difference = (quadtrim.window_average(time, high, 0, 4 * T)
                  - quadtrim.window_average(time, low, 0, 4 * T))
    assert difference == pytest.approx(0.04 * VDD, abs=1e-5)


def test_average_interpolates_window_ends():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 1.0, 2.0])
    assert quadtrim.window_average(time, wave, 0.5, 1.5) == pytest.approx(1.0)
    assert quadtrim.window_average(time, wave, 0.25, 0.75) == pytest.approx(0.5)


@pytest.mark.parametrize("start, stop", [(-1.0, 1.0), (1.0, 3.0), (1.0, 1.0), (1.5, 0.5)])
def test_average_refuses_windows_off_the_run(start, stop):
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(WaveformError):
        quadtrim.window_average(time, time, start, stop)


def test_average_refuses_nan_and_mismatched_lengths():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(WaveformError):
        quadtrim.window_average(time, np.array([0.0, np.nan, 1.0]), 0.0, 2.0)
    with pytest.raises(WaveformError):
        quadtrim.window_average(time, np.array([0.0, 1.0]), 0.0, 2.0)


# -----------------------------------------------------------------------------
# Interpolation
# -----------------------------------------------------------------------------

def test_interpolation_inside_and_beyond():
    points = {0: 1.0, 4: 2.0, 8: 4.0}
    assert quadtrim.interpolate(points, 2) == pytest.approx(1.5)
    assert quadtrim.interpolate(points, 6) == pytest.approx(3.0)
    assert quadtrim.interpolate(points, -4) == pytest.approx(0.0)
    assert quadtrim.interpolate(points, 10) == pytest.approx(5.0)
    assert quadtrim.interpolate({8: 4.0, 0: 1.0}, 4) == pytest.approx(2.5)


@pytest.mark.parametrize("points", [{0: 1.0}, {}, {0: 1.0, 4: float("nan")}])
def test_interpolation_refuses_too_few_or_bad_points(points):
    with pytest.raises(WaveformError):
        quadtrim.interpolate(points, 1)


# -----------------------------------------------------------------------------
# Search emulation
# -----------------------------------------------------------------------------

def test_search_lands_below_the_null_without_offset():
    assert quadtrim.search(lambda code: 2e-3 * (code - 5.3), 4, 0.0) == 5


def test_offset_moves_the_result_up_by_the_dead_zone():
    reading = lambda code: 2e-3 * (code - 5.3)          # noqa: E731
    assert quadtrim.search(reading, 4, 5e-3) == 7
    assert quadtrim.search(reading, 4, -5e-3) == 7


def test_search_reaches_both_rails():
    assert quadtrim.search(lambda code: 1.0, 4, 0.0) == 0
    assert quadtrim.search(lambda code: -1.0, 4, 0.0) == 15


def test_search_follows_a_falling_reading_to_the_other_side():
    # a reading of the wrong sign sends the search the other way
    assert quadtrim.search(lambda code: -2e-3 * (code - 5.3), 4, 0.0) == 15


def test_adjuster_search_in_offset_binary():
    reading = lambda value: 4.5e-3 * (value + 20.4)      # noqa: E731
    assert quadtrim.search(reading, 7, 0.0, quadtrim.adjuster_value) == -21
    assert quadtrim.search(reading, 7, 9e-3, quadtrim.adjuster_value) == -19
    assert quadtrim.search(lambda value: 1.0, 7, 0.0, quadtrim.adjuster_value) == -63
    assert quadtrim.search(lambda value: -1.0, 7, 0.0, quadtrim.adjuster_value) == 63


def test_adjuster_value_mapping():
    assert quadtrim.adjuster_value(0) == -63
    assert quadtrim.adjuster_value(1) == -63
    assert quadtrim.adjuster_value(64) == 0
    assert quadtrim.adjuster_value(127) == 63
    with pytest.raises(ValueError):
        quadtrim.adjuster_value(128)


def test_decision_refuses_nan():
    with pytest.raises(WaveformError):
        quadtrim.too_high(float("nan"), 0.0)


# -----------------------------------------------------------------------------
# Offset loop
# -----------------------------------------------------------------------------

def test_settled_offset_is_the_mean_level():
    time = np.linspace(0, 40e-9, 4001)
    level = -5e-3 + 0.1e-3 * np.sign(np.sin(2 * np.pi * time / 2e-9))
    offset, swing = quadtrim.settled_offset(time, level, 20e-9, 40e-9, 1e-3)
    assert offset == pytest.approx(-5e-3, abs=0.02e-3)
    assert swing == pytest.approx(0.2e-3, abs=1e-6)


def test_offset_loop_still_moving_fails():
    time = np.linspace(0, 40e-9, 4001)
    level = -1e-3 * time / 1e-9
    with pytest.raises(WaveformError, match="swings"):
        quadtrim.settled_offset(time, level, 20e-9, 40e-9, 1e-3)


# -----------------------------------------------------------------------------
# Bench trims
# -----------------------------------------------------------------------------

def averages_of(duties):
    """Phase averages at the trim codes read, from duty = base + 0.3% a code."""
    return {phase: {code: VDD * (base + 0.003 * code) for code in (0, 4, 8, 12, 15)}
            for phase, base in duties.items()}


def test_trims_null_each_phase_and_q_against_i():
    # I nulls between codes 6 and 7, Ib at 3 to 4, Qb at 10 to 11
    averages = averages_of({"i": 0.4805, "q": 0.4700, "ib": 0.4895, "qb": 0.4685})
    setup = type("Setup", (), {"vdd": VDD})()
    trims = bench.trim_codes(setup, averages, 0.0)
    assert trims[0] == 6 and trims[2] == 3 and trims[3] == 10
    # Q against I at code 6: 0.4700 + 0.003 c <= 0.4985
    assert trims[1] == 9


def test_trims_move_up_with_the_comparator_offset():
    averages = averages_of({"i": 0.4805, "q": 0.4700, "ib": 0.4895, "qb": 0.4685})
    setup = type("Setup", (), {"vdd": VDD})()
    trims = bench.trim_codes(setup, averages, 0.02 * VDD)
    assert trims[0] == 13 and trims[2] == 10


def test_predicted_xor_follows_the_q_trim_against_the_i_trim():
    averages = averages_of({"i": 0.476, "q": 0.476, "ib": 0.476, "qb": 0.476})
    probes = {-12: -0.05, 0: 0.0, 12: 0.05}
    same = bench.predicted_xor(probes, averages, (10, 10, 8, 8))
    later_q = bench.predicted_xor(probes, averages, (8, 10, 8, 8))
    assert same(6) == pytest.approx(0.025)
    assert later_q(6) - same(6) == pytest.approx(2 * 0.006 * VDD)


def test_confirmed_needs_both_sides_read():
    readings = {-3: -2e-3, -2: 1e-3, -1: 4e-3}
    assert bench.confirmed(-3, readings, 0.0)
    assert not bench.confirmed(-2, readings, 0.0)
    assert not bench.confirmed(-1, readings, 0.0)
    assert bench.confirmed(-2, readings, 2e-3)
    assert not bench.confirmed(-4, readings, 0.0)


def test_split_keeps_definitions_and_separates_the_comparator():
    text = "\n".join([".subckt a x vss", "Nx x x vss vss nmos_lvt nfin=1", ".ends a",
                      "xa n 0 a", "xcomparator c p n o vdd 0 comparator__mm2"])
    definitions, instances, comparator = bench.split_circuit(text)
    assert definitions.splitlines() == [".subckt a x vss", "Nx x x vss vss nmos_lvt nfin=1",
                                        ".ends a"]
    assert instances == "xa n 0 a"
    assert comparator.startswith("xcomparator")
    with pytest.raises(bench.QuadratureError):
        bench.split_circuit("\n".join(text.splitlines()[:4]))
