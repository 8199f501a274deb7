# =============================================================================
# test_glitch.py: schedule, windows and readings of the glitch bench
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
VDD = 0.7
BANDS = {band.name: band for band in glitch.BANDS}


# =============================================================================
# Schedule
# =============================================================================

@pytest.fixture(scope="module", params=sorted(BANDS))
def plan(request):
    return glitch.schedule(BANDS[request.param])


def changes(plan):
    return list(zip(plan.code_slots, plan.code_slots[1:]))


def enabled_at(plan, moment):
    level = 1
    for time, new in plan.enable_times:
        if time <= moment:
            level = new
    return level


def test_both_band_ends_at_range_3():
    assert sorted(BANDS) == ["3g2", "6g4"]
    assert BANDS["6g4"].input_hz == 6.4e9 and BANDS["3g2"].input_hz == 3.2e9
    for band in BANDS.values():
        assert all(slot.starve == 3 for slot in glitch.schedule(band).code_slots)


def test_open_gate_steps_are_adjacent(plan):
    period = plan.band.period
    for old, new in changes(plan):
        if abs(new.code - old.code) == 1:
            continue
        # a jump: gates shut and the shut enables past the retimer, settled before reopening
        shut = [time for time, level in plan.enable_times if level == 0 and time < new.change]
        opened = [time for time, level in plan.enable_times if level == 1 and time > new.change]
        assert shut and opened
        assert enabled_at(plan, new.change) == 0
        assert new.change >= shut[-1] + glitch.LATENCY[1] * period - 1e-15
        settle, _ = glitch.settling(old, new)
        assert opened[0] >= new.change + settle - 1e-15


def test_two_jumps_between_the_sweeps(plan):
    jumps = [(old.code, new.code) for old, new in changes(plan) if abs(new.code - old.code) != 1]
    assert jumps == [(-31, 0), (0, 31)]


@pytest.mark.parametrize("section, kinds", [
    ("carry_p", [(-31, -32), (-32, -31)]),
    ("side", [(0, 1), (1, 0)]),
    ("carry_n", [(31, 32), (32, 31)]),
])
def test_major_carries_at_every_eighth_both_ways(plan, section, kinds):
    period = plan.band.period
    events = [event for event in plan.events if event.section == section]
    assert sorted({(event.old, event.new) for event in events}) == sorted(kinds)
    for kind in kinds:
        phases = [event.phase for event in events if (event.old, event.new) == kind]
        assert sorted(phases) == list(range(8))
    for event in events:
        eighths = (event.time - glitch.FIRST_RISE) / period * 8
        assert eighths == pytest.approx(round(eighths), abs=1e-6)
        assert round(eighths) % 8 == event.phase
    times = {slot.change for slot in plan.code_slots}
    assert all(event.time in times for event in events)


def test_code_steps_wait_for_settling(plan):
    slots = plan.code_slots
    for before, old, new in zip(slots, slots[1:], slots[2:]):
        settle, _ = glitch.settling(before, old)
        assert new.change - old.change >= max(settle, plan.band.input_period) - 1e-15


@pytest.mark.parametrize("old, new, settle, kind", [
    (-32, -31, 1.8e-9, "borrow5"),
    (32, 31, 1.8e-9, "borrow5"),
    (-31, -32, 1.0e-9, "off4"),
    (-31, 0, 1.0e-9, "off4"),
    (0, 1, 0.04e-9, "on0"),
    (-33, -32, 0.2e-9, "off0"),
    (-1, 31, 0.2e-9, "off0"),
])
def test_settling_of_the_steps_used(old, new, settle, kind):
    found = glitch.settling(glitch.chain.Slot(old, 3), glitch.chain.Slot(new, 3))
    assert found == (pytest.approx(settle), kind)


def test_sweeps_start_after_the_read(plan):
    assert plan.code_slots[0].code == glitch.START_CODE
    assert plan.code_slots[1].change >= plan.read_low[1] - 1e-15


@pytest.mark.parametrize("name", ["ti", "tq", "tib", "tqb"])
def test_trims_step_through_every_level_both_ways(plan, name):
    levels = [0] + [level for _, level in plan.trim_times[name]]
    assert levels == list(range(16)) + list(range(14, -1, -1))
    times = np.array([time for time, _ in plan.trim_times[name]])
    assert np.min(np.diff(times)) >= glitch.TRIM_WAIT - 1e-15
    phases = np.round(((times - glitch.FIRST_RISE) / plan.band.period * 8) % 8).astype(int) % 8
    assert sorted(set(phases)) == list(range(8))


@pytest.mark.parametrize("section, names", [("carry_p", ("tq", "tqb")), ("carry_n", ("ti", "tib"))])
def test_trims_walk_beside_the_other_bank(plan, section, names):
    # the ckp bank moves I and Ib, the ckn bank Q and Qb
    start, stop = [(a, b) for name, a, b in plan.sections if name == section][0]
    for name in names:
        times = [time for time, _ in plan.trim_times[name]]
        assert start <= times[0] and times[-1] < stop
    others = [name for name in glitch.deck.TRIM_NAMES if name not in names]
    for name in others:
        assert not [time for time, _ in plan.trim_times[name] if start <= time < stop]


def test_trim_spacing_by_band():
    assert BANDS["6g4"].trim_spacing == pytest.approx(1.375 * BANDS["6g4"].period)
    assert BANDS["3g2"].trim_spacing == pytest.approx(1.125 * BANDS["3g2"].period)


def test_enable_toggles_on_every_eighth(plan):
    period = plan.band.period
    times = np.array([time for time, _ in plan.enable_times])
    assert [level for _, level in plan.enable_times] == [0, 1] * 4
    phases = np.round(((times - glitch.FIRST_RISE) / period * 8)).astype(int) % 8
    assert sorted(phases) == list(range(8))
    assert np.min(np.diff(times)) >= glitch.LATENCY[1] * period - 1e-15
    assert plan.stop - times[-1] >= (glitch.LATENCY[1] + 1) * period - 1e-15


def test_reads_hold_one_code(plan):
    for window, code in ((plan.read_low, -31), (plan.read_high, 31)):
        start, stop = window
        assert stop - start == pytest.approx(glitch.READ_PERIODS * plan.band.period)
        held = [slot for slot in plan.code_slots if slot.change <= start]
        assert held[-1].code == code
        assert not [slot for slot in plan.code_slots if start < slot.change < stop]
        assert stop <= plan.stop
    last = plan.code_slots[-1]
    settle, _ = glitch.settling(plan.code_slots[-2], last)
    assert plan.read_high[0] >= last.change + settle - 1e-15


def test_sections_tile_the_run(plan):
    names = [name for name, _, _ in plan.sections]
    assert names == ["carry_p", "to_side", "side", "to_n", "carry_n", "enable"]
    assert plan.sections[0][1] == glitch.CHECK_START
    assert plan.sections[-1][2] == plan.stop
    for (_, _, stop), (_, start, _) in zip(plan.sections, plan.sections[1:]):
        assert stop == start
    for event in plan.events:
        bounds = [(start, stop) for name, start, stop in plan.sections if name == event.section]
        assert bounds[0][0] - 1e-15 <= event.time < bounds[0][1]


def test_both_band_ends_within_the_budget():
    # about 10 CPU s a ns at 6.4 GHz and 7 at 3.2 GHz, against 25 minutes
    found = {name: glitch.schedule(band).stop for name, band in BANDS.items()}
    assert 10 * found["6g4"] / 1e-9 + 7 * found["3g2"] / 1e-9 < 1250


# =============================================================================
# Phase alignment
# =============================================================================

def test_aligned_known_answer():
    period = 312.5 * PS
    origin = glitch.FIRST_RISE
    earliest = origin + 10 * period + 0.3 * period
    assert glitch.aligned(earliest, {0}, period) == (pytest.approx(origin + 11 * period), 0)
    assert glitch.aligned(earliest, {3}, period) == (pytest.approx(origin + 10.375 * period), 3)
    moment, phase = glitch.aligned(earliest, {1, 3, 6}, period)
    assert phase == 3 and moment == pytest.approx(origin + 10.375 * period)


def test_aligned_on_a_phase_keeps_it():
    period = 156.25 * PS
    earliest = glitch.FIRST_RISE + 4 * period + 5 * period / 8
    assert glitch.aligned(earliest, {5}, period)[0] == pytest.approx(earliest)


def test_aligned_without_phases_fails():
    with pytest.raises(glitch.GlitchError):
        glitch.aligned(1e-9, set(), 312.5 * PS)


def test_sweep_refuses_a_cycle_that_is_not_adjacent(monkeypatch):
    monkeypatch.setitem(glitch.SWEEPS, "side", (2, 0))
    planner = glitch.Planner(BANDS["6g4"])
    planner.change(0, 3e-9)
    with pytest.raises(glitch.GlitchError):
        planner.sweep("side")


# =============================================================================
# Gate windows
# =============================================================================

def test_gate_windows_snap_and_alternate(plan):
    band = plan.band
    slots = glitch.FIRST_RISE + 20 * PS + band.input_period * np.arange(int(plan.stop /
                                                                        band.input_period) + 2)
    settled, moving = glitch.gate_windows(plan, slots)
    edges = slots - band.input_period / 2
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

def phases(offset, period, cycles=8, flip_at=None):
    time = np.arange(0.0, cycles * period, 0.5 * PS)
    wave_i = np.where(((time - 10 * PS) % period) < period / 2, VDD, 0.0)
    if flip_at is not None:
        shifted = np.where(((time - 10 * PS - period / 2) % period) < period / 2, VDD, 0.0)
        wave_i = np.where(time >= flip_at, shifted, wave_i)
    wave_q = np.where(((time - 10 * PS - offset) % period) < period / 2, VDD, 0.0)
    return time, wave_i, wave_q


@pytest.mark.parametrize("period", [312.5 * PS, 625 * PS])
def test_spacing_known_answer(period):
    time, wave_i, wave_q = phases(80 * PS, period)
    found = glitch.spacing(time, wave_i, wave_q, (period, 6 * period), VDD, period)
    assert found == pytest.approx(80 * PS, abs=1 * PS)


def test_spacing_after_a_lost_toggle_reads_the_same():
    period = 312.5 * PS
    time, wave_i, wave_q = phases(70 * PS, period, flip_at=2.3 * period)
    found = glitch.spacing(time, wave_i, wave_q, (3 * period, 7 * period), VDD, period)
    assert found == pytest.approx(70 * PS, abs=1 * PS)


def test_spacing_without_edges_fails():
    period = 312.5 * PS
    time, wave_i, _ = phases(80 * PS, period)
    with pytest.raises(glitch.GlitchError):
        glitch.spacing(time, wave_i, np.zeros_like(time), (period, 6 * period), VDD, period)
    with pytest.raises(WaveformError):
        glitch.spacing(time, wave_i[:-1], wave_i, (period, 6 * period), VDD, period)


# =============================================================================
# Events
# =============================================================================

def test_event_windows_end_at_the_next_change(plan):
    changes_at = sorted(slot.change for slot in plan.code_slots[1:])
    ends = {name: stop for name, _, stop in plan.sections}
    for event, start, stop in glitch.event_windows(plan):
        assert start == event.time
        later = [moment for moment in changes_at if moment > event.time]
        assert stop == min(later[0], ends[event.section]) if later else ends[event.section]
        assert stop > start


def test_launch_phase_known_answer():
    period = 312.5 * PS
    rises = 50 * PS + period * np.arange(10)
    event = glitch.Event(50 * PS + 3 * period + 0.25 * period, "side", 0, 1, 2)
    assert glitch.launch_phase(event, rises, period) == pytest.approx(0.25)
    early = glitch.Event(10 * PS, "side", 0, 1, 0)
    with pytest.raises(glitch.GlitchError):
        glitch.launch_phase(early, rises, period)


# =============================================================================
# Judgement of a synthetic run
# =============================================================================

def synthetic_plan(band, stop):
    """A plan with no code, trim or enable steps, checked from CHECK_START."""
    period = band.period
    sections = [("carry_p", glitch.CHECK_START, stop)]
    read = (glitch.CHECK_START, glitch.CHECK_START + 3 * period)
    trims = {name: [] for name in glitch.deck.TRIM_NAMES}
    return glitch.Schedule(band, [glitch.chain.Slot(-31, 3)], trims, [], [], read, read,
                           sections, stop)


def synthetic_waves(band, stop, narrow_at=None, extra_at=None):
    """Four phases a quarter period apart, 30 ps behind the input.

    Q's high pulse from narrow_at ends at 0.3 of the period, and Q gains a
    pulse from 0.6 to 0.7 of the period after extra_at.
    """
    period = band.period
    time = np.arange(0.0, stop, 1 * PS)
    waves = {"time": time}
    for index, name in enumerate(glitch.PHASES):
        start = glitch.FIRST_RISE + 30 * PS + index * period / 4
        wave = np.where(((time - start) % period) < period / 2, VDD, 0.0)
        if narrow_at is not None and name == "q":
            wave[(time >= narrow_at + 0.3 * period) & (time < narrow_at + period / 2)] = 0.0
        if extra_at is not None and name == "q":
            wave[(time >= extra_at + 0.6 * period) & (time < extra_at + 0.7 * period)] = VDD
        waves[f"v(out_{name})"] = wave
        waves[f"v(ph_{name})"] = wave
    return waves


def test_judge_clean_run_finds_nothing():
    band = BANDS["6g4"]
    stop = 6e-9
    judged = glitch.judge("6g4", synthetic_plan(band, stop), synthetic_waves(band, stop), VDD)
    assert judged.short_pulses == 0 and judged.edge_errors == 0 and judged.runts == 0
    assert judged.least[0] == pytest.approx(0.5, abs=0.01)


def test_judge_counts_a_narrowed_pulse():
    band = BANDS["6g4"]
    stop = 6e-9
    period = band.period
    narrow = glitch.FIRST_RISE + 30 * PS + period / 4 + 12 * period
    judged = glitch.judge("6g4", synthetic_plan(band, stop),
                          synthetic_waves(band, stop, narrow_at=narrow), VDD)
    assert judged.short_pulses == 1
    assert judged.least[0] == pytest.approx(0.3, abs=0.01)
    assert judged.least[2] == "q"
    # the falling edge moves 0.2 of a period, inside its slot
    assert judged.edge_errors == 0


def test_judge_counts_an_extra_pulse_slot_by_slot():
    band = BANDS["3g2"]
    stop = 10e-9
    period = band.period
    extra = glitch.FIRST_RISE + 30 * PS + period / 4 + 9 * period
    judged = glitch.judge("3g2", synthetic_plan(band, stop),
                          synthetic_waves(band, stop, extra_at=extra), VDD)
    # a 0.1 period pulse between low pieces of 0.1 and 0.3 periods
    assert judged.short_pulses == 3
    assert judged.least[0] == pytest.approx(0.1, abs=0.01)
    # three edges in one slot
    assert judged.edge_errors == 2


# =============================================================================
# Totals over runs
# =============================================================================

def judged_with(short, errors, least):
    result = glitch.PhaseResult(
        glitch.glitchcheck.PhaseGlitches("i", short, 0, least, 0.0), 0, errors, 0)
    return glitch.Judged("run", [result], {"carry_p": (least, 0.0, "i")})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_total_adds_counts_and_takes_least(order):
    runs = [judged_with(1, 2, 0.45), judged_with(3, 4, 0.38)]
    runs = [runs[index] for index in order]
    found = glitch.total(runs)
    assert found["short_pulses"] == 4
    assert found["edge_errors"] == 6
    assert found["least_pulse_percent"] == pytest.approx(38.0)


def test_total_of_nothing_fails():
    with pytest.raises(glitch.GlitchError):
        glitch.total([])


def pulses(period, cycles, narrow=None):
    rises = 50 * PS + period * np.arange(cycles)
    falls = rises + period / 2
    if narrow is not None:
        falls[narrow] = rises[narrow] + 0.35 * period
    return rises, falls


@pytest.mark.parametrize("order", [("i", "q"), ("q", "i")])
def test_least_after_skips_a_phase_without_a_pulse(order):
    period = 312.5 * PS
    found = {"i": pulses(period, 4), "q": pulses(period, 12, narrow=8)}
    edges = {phase: found[phase] for phase in order}
    fraction, phase = glitch.least_after(edges, 7.5 * period, 9.5 * period, period)
    assert (phase, fraction) == ("q", pytest.approx(0.35, abs=1e-9))


def test_least_after_with_no_pulse_at_all():
    period = 312.5 * PS
    fraction, phase = glitch.least_after({"i": pulses(period, 4)}, 20 * period, 21 * period,
                                         period)
    assert np.isnan(fraction) and phase == ""
