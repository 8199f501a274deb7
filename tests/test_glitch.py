# =============================================================================
# test_glitch.py: schedule, windows and spacing of the glitch bench
# =============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from azuq.measure import WaveformError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("glitch_bench", ROOT / "benches" / "glitch.py")
glitch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(glitch)

PS  = 1e-12
T   = glitch.PERIOD
TI  = glitch.INPUT_PERIOD
VDD = 0.7


# =============================================================================
# Schedule
# =============================================================================

@pytest.fixture(scope="module")
def plan():
    return glitch.schedule()


def test_every_adjacent_code_step_both_ways(plan):
    codes = [slot.code for slot in plan.code_slots]
    steps = list(zip(codes, codes[1:]))
    assert all(abs(new - old) == 1 for old, new in steps)
    for code in range(-63, 63):
        assert (code, code + 1) in steps
        assert (code + 1, code) in steps
    assert codes[0] == codes[-1] == -63
    assert all(slot.starve == 3 for slot in plan.code_slots)


def test_code_steps_wait_for_settling(plan):
    slots = plan.code_slots
    for before, old, new in zip(slots, slots[1:], slots[2:]):
        settle, _ = glitch.chain.transition(before, old)
        assert new.change - old.change >= max(glitch.CODE_SPACING, settle) - 1e-15


def test_trims_step_through_every_level_both_ways(plan):
    levels = [0] + [level for _, level in plan.trim_times]
    assert levels == list(range(16)) + list(range(14, -1, -1))
    times = [time for time, _ in plan.trim_times]
    assert min(np.diff(times)) == pytest.approx(glitch.TRIM_SPACING)
    assert times[0] > plan.read_end[1]


def test_enable_toggles_cover_the_phase_cycle(plan):
    times = np.array([time for time, _ in plan.enable_times])
    assert [level for _, level in plan.enable_times] == [0, 1] * 4
    phases = np.sort(((times - times[0]) / T) % 1)
    assert np.max(np.diff(np.append(phases, phases[0] + 1))) < 0.3
    assert plan.stop - times[-1] > glitch.LATENCY[1] + T


def test_reads_hold_one_code(plan):
    for window, code in ((plan.read_low, -63), (plan.read_high, 63), (plan.read_end, -63)):
        start, stop = window
        assert stop - start == pytest.approx(glitch.READ_PERIODS * T)
        held = [slot for slot in plan.code_slots if slot.change <= start]
        assert held[-1].code == code
        assert not [slot for slot in plan.code_slots if start < slot.change < stop]


# =============================================================================
# Gate windows
# =============================================================================

def test_gate_windows_snap_and_alternate(plan):
    slots = glitch.FIRST_RISE + 20 * PS + TI * np.arange(int(plan.stop / TI) + 2)
    settled, moving = glitch.gate_windows(plan, slots)
    edges = slots - TI / 2
    for start, stop, _ in settled + [(a, b, None) for a, b, _ in moving]:
        assert stop > start
        assert np.min(np.abs(edges - start)) < 1e-15
        assert np.min(np.abs(edges - stop)) < 1e-15
    assert [enabled for _, _, enabled in settled] == [True, False] * 4 + [True]
    assert [opening for _, _, opening in moving] == [False, True] * 4
    bounds = [value for pair in zip(settled, moving) for window in pair for value in window[:2]]
    assert bounds == sorted(bounds)


# =============================================================================
# Spacing
# =============================================================================

def phases(offset, cycles=8):
    time = np.arange(0.0, cycles * T, 0.5 * PS)
    wave_i = np.where(((time - 10 * PS) % T) < T / 2, VDD, 0.0)
    wave_q = np.where(((time - 10 * PS - offset) % T) < T / 2, VDD, 0.0)
    return time, wave_i, wave_q


def test_spacing_known_answer():
    time, wave_i, wave_q = phases(80 * PS)
    assert glitch.spacing(time, wave_i, wave_q, (T, 6 * T), VDD) == pytest.approx(80 * PS, abs=1 * PS)


def test_spacing_swapped_phases_read_the_rest_of_the_period():
    time, wave_i, wave_q = phases(80 * PS)
    found = glitch.spacing(time, wave_q, wave_i, (T, 6 * T), VDD)
    assert found == pytest.approx(T - 80 * PS, abs=1 * PS)


def test_spacing_without_edges_fails():
    time, wave_i, _ = phases(80 * PS)
    with pytest.raises(glitch.GlitchError):
        glitch.spacing(time, wave_i, np.zeros_like(time), (T, 6 * T), VDD)
    with pytest.raises(WaveformError):
        glitch.spacing(time, wave_i[:-1], wave_i, (T, 6 * T), VDD)
