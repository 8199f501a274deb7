# =============================================================================
# test_chain.py: code schedule, readings and figures of the chain bench
# =============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from azuq import ngspice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("chain_bench", ROOT / "benches" / "chain.py")
chain = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(chain)

PS    = 1e-12
NS    = 1e-9
T32   = 312.5 * PS      # input period at 3.2 GHz
T64   = 156.25 * PS     # input period at 6.4 GHz
VDD   = 0.7
STEP  = 0.5 * PS


# -----------------------------------------------------------------------------
# Synthetic chain
# -----------------------------------------------------------------------------

def square(time, toggles, first_level, swing):
    """Wave toggling between +swing and -swing, 4 ps edges centred on toggles."""
    level = first_level
    points = [(time[0], level)]
    for moment in toggles:
        points += [(moment - 2 * PS, level), (moment + 2 * PS, -level)]
        level = -level
    points.append((time[-1], level))
    corners, levels = zip(*points)
    return np.interp(time, corners, levels)


def code_at(slots, moment):
    """Code in force at a moment, with no settling."""
    code = slots[0].code
    for slot in slots[1:]:
        if moment >= slot.change:
            code = slot.code
    return code


def synthetic_waves(slots, period, duty, spacing, skew=0.0, lost=()):
    """Divider and clock waves whose I-to-Q spacing is spacing(s).

    I toggles 45 ps after each input rise and Q 45 ps after each fall, and
    the code delays I where it shortens the spacing and Q where it lengthens
    it, to spacing(s). Q moves by skew/2 more where both rise and by skew/2
    less where both fall. The ckp bank takes its code at the input rise and
    the ckn bank at the fall. Samples listed in lost get no toggles.
    """
    stop = chain.plan(slots, period, duty)
    time = np.arange(0.0, stop + period, STEP)
    i_toggles, q_toggles, ckp, ckn = [], [], [], []
    for index in range(slots[-1].last + 2):
        rise = chain.FIRST_RISE + index * period
        units = (chain.banks(code_at(slots, rise + duty * period))["n"]
                 - chain.banks(code_at(slots, rise))["p"])
        sign = 1 if index % 2 == 0 else -1
        ckp.append(rise + 20 * PS)
        ckn.append(rise + duty * period + 20 * PS)
        if index in lost:
            continue
        extra = spacing(units) - duty * period
        i_toggles.append(rise + 45 * PS + max(0.0, -extra))
        q_toggles.append(rise + duty * period + 45 * PS + max(0.0, extra) + sign * skew / 2)
    vi = square(time, i_toggles, -0.3, 0.3)
    vq = square(time, sorted(q_toggles), -0.3, 0.3)
    clocks = {name: (square(time, sorted(edges + [edge + period / 3 for edge in edges]),
                            -VDD / 2, VDD / 2) + VDD / 2)
              for name, edges in (("ckp", ckp), ("ckn", ckn))}
    return {"time": time, "v(ip)": vi / 2, "v(in)": -vi / 2, "v(qp)": vq / 2, "v(qn)": -vq / 2,
            "v(ckp)": clocks["ckp"], "v(ckn)": clocks["ckn"]}, stop


class FakeSetup:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.vdd = VDD
        self.header = "* header\n"
        self.runs = []


def fake_ngspice(monkeypatch, waves, stop):
    def run(path, folder, wrdata=None, stop_time=None, **_):
        assert wrdata is not None and stop_time == pytest.approx(stop)
        return ngspice.Run(log="", waves=waves)
    monkeypatch.setattr(chain.ngspice, "run", run)


def linear(code):
    return T64 / 2 + 0.5 * PS * code


# =============================================================================
# Code schedule
# =============================================================================

def test_banks_by_side():
    assert chain.banks(-5) == {"p": 5, "n": 0}
    assert chain.banks(5) == {"p": 0, "n": 5}
    assert chain.banks(0) == {"p": 0, "n": 0}


@pytest.mark.parametrize("old, new, kind, settle", [
    (30, 31, "on0", chain.SETTLE_ON[0]),
    (31, 32, "off4", chain.SETTLE_OFF[4]),
    (-31, -32, "off4", chain.SETTLE_OFF[4]),
    (-63, 1, "off5", chain.SETTLE_OFF[5]),
    (0, 63, "on5", chain.SETTLE_ON[5]),
    (5, 5, "none", 0.0),
])
def test_transition_kind(old, new, kind, settle):
    assert chain.transition(chain.Slot(old, 3), chain.Slot(new, 3)) == (settle, kind)


def test_range_change_settles():
    assert chain.transition(chain.Slot(0, 3), chain.Slot(0, 2)) == (chain.SETTLE_RANGE, "range")


def test_plan_waits_and_phase():
    slots = [chain.Slot(0, 3, count=3), chain.Slot(-31, 3), chain.Slot(-32, 3), chain.Slot(5, 3, count=2)]
    stop = chain.plan(slots, T32, 0.45)

    # start: first rise at or after 1.5 ns is sample 5 (1.6625 ns)
    assert slots[0].first == 5 and slots[0].last == 7

    # change after the toggles of the last sample, first rise at least the settling later
    for old, new in zip(slots, slots[1:]):
        settle, _ = chain.transition(old, new)
        rise_before = chain.FIRST_RISE + old.last * T32
        assert new.change == pytest.approx(rise_before + 0.45 * T32 + chain.TOGGLES_DONE)
        rise = chain.FIRST_RISE + new.first * T32
        assert rise - new.change >= settle
        assert new.first == old.last + 1 or rise - T32 - new.change < settle

    # -31 to -32 waits for d4 off, 5 for d5 off on the other side
    assert slots[2].first - slots[1].last == 5
    assert slots[3].first - slots[2].last == 8
    assert stop == pytest.approx(chain.FIRST_RISE + slots[3].last * T32 + 1.45 * T32)


def test_sweep_slots_cover_every_code_and_check_each_kind():
    slots = chain.sweep_slots(3)
    assert [slot.code for slot in slots] == [0] + list(range(-1, -64, -1)) + list(range(1, 64))
    checked = [slot.code for slot in slots if slot.count == 3]
    assert checked == [0, -1, -2, -4, -8, -16, -32, 1, 2, 3, 4, 8, 16, 32]


def test_bit_sources_follow_codes():
    slots = [chain.Slot(0, 3), chain.Slot(-5, 3), chain.Slot(6, 2)]
    chain.plan(slots, T32, 0.5)
    text = chain.bit_sources(slots, VDD)
    lines = {line.split()[0]: line for line in text.splitlines()}
    # d0: 0, then 1 at -5, then 0 at +6; d6 set only for s > 0; r0 drops with range 2
    assert len(lines["vd0"].split("pwl(")[1].rstrip(")").split()) == 10
    assert f"{slots[1].change + chain.BIT_EDGE:.9g} 0.7" in lines["vd0"]
    assert f"{slots[2].change + chain.BIT_EDGE:.9g} 0.7" in lines["vd6"]
    assert f"{slots[2].change + chain.BIT_EDGE:.9g} 0" in lines["vr0"]
    assert lines["vd5"] == "vd5 d5 0 pwl(0 0)"


# =============================================================================
# Readings
# =============================================================================

def test_period_samples_known_spacing():
    count, duty = 6, 0.45
    rises = chain.FIRST_RISE + np.arange(count + 1) * T64
    i_times = rises + 50 * PS
    q_times = rises + duty * T64 + 40 * PS
    signs = np.array([1 if index % 2 == 0 else -1 for index in range(count + 1)])
    samples = chain.period_samples((i_times, signs), (q_times, signs), count, T64, duty)
    assert samples.spacing == pytest.approx(np.full(count, duty * T64 - 10 * PS), abs=1e-18)
    assert list(samples.polarity) == [1, -1, 1, -1, 1, -1]


def test_period_samples_misses():
    count, duty = 6, 0.5
    rises = chain.FIRST_RISE + np.arange(count + 1) * T64
    i_times = list(rises + 50 * PS)
    q_times = list(rises + duty * T64 + 50 * PS)
    i_signs = [1 if index % 2 == 0 else -1 for index in range(count + 1)]
    q_signs = list(i_signs)

    # sample 1 loses its I toggle, sample 3 toggles I twice, sample 5's Q goes the other way
    del i_times[1], i_signs[1]
    i_times.insert(3, rises[3] + 60 * PS)
    i_signs.insert(3, 1)
    q_signs[5] = -q_signs[5]
    order = np.argsort(i_times)
    samples = chain.period_samples((np.array(i_times)[order], np.array(i_signs)[order]),
                                   (np.array(q_times), np.array(q_signs)), count, T64, duty)
    assert list(np.isnan(samples.spacing)) == [False, True, False, True, False, True]


def test_period_samples_no_toggles():
    empty = (np.array([]), np.array([], int))
    samples = chain.period_samples(empty, empty, 4, T32, 0.5)
    assert np.isnan(samples.spacing).all()


def test_asymmetry_and_polarity_correction():
    # rising-type samples read 0.02 ps long, falling-type 0.02 ps short
    skew = 0.04 * PS
    slots = [chain.Slot(0, 3, count=3), chain.Slot(-1, 3), chain.Slot(-2, 3), chain.Slot(3, 3, count=3),
             chain.Slot(4, 3)]
    for index, slot in enumerate(slots):
        slot.first = sum(previous.count for previous in slots[:index])
    values, signs = [], []
    for slot in slots:
        for _ in range(slot.count):
            sign = 1 if len(values) % 2 == 0 else -1
            values.append(linear(slot.code) + sign * skew / 2)
            signs.append(sign)
    samples = chain.Samples(np.array(values), np.array(signs), np.zeros(len(values)))
    assert chain.asymmetry(slots, samples)[0] == pytest.approx(skew)
    readings = chain.slot_readings(slots, samples, "test")
    for reading in readings:
        assert reading.spacing == pytest.approx(linear(reading.code), abs=1e-18)


def test_asymmetry_needs_a_slot_read_three_times():
    slots = [chain.Slot(0, 3, count=2)]
    samples = chain.Samples(np.array([1.0, 1.0]) * PS, np.array([1, -1]), np.zeros(2))
    with pytest.raises(chain.ChainError, match="three times"):
        chain.asymmetry(slots, samples)


def test_settling_check_fails_a_moving_code():
    slots = [chain.Slot(0, 3, count=3)]
    moved = chain.SETTLE_LIMIT * 1.5
    samples = chain.Samples(np.array([linear(0), linear(0), linear(0) + moved]),
                            np.array([1, -1, 1]), np.zeros(3))
    with pytest.raises(chain.ChainError, match="moved"):
        chain.slot_readings(slots, samples, "test")


def test_slot_past_stop_fails():
    slots = [chain.Slot(0, 3, count=3), chain.Slot(1, 3, count=2)]
    slots[1].first = 3
    samples = chain.Samples(np.full(4, linear(0)), np.array([1, -1, 1, -1]), np.zeros(4))
    with pytest.raises(chain.ChainError, match="past the stop"):
        chain.slot_readings(slots, samples, "test")


@pytest.mark.parametrize("late", ["i", "q"])
def test_change_before_a_toggle_fails(late):
    slots = [chain.Slot(-3, 3), chain.Slot(-4, 3)]
    chain.plan(slots, T64, 0.5)
    count = slots[-1].last + 1
    rise = chain.FIRST_RISE + np.arange(count) * T64
    times = {"i": rise + 50 * PS, "q": rise + 0.5 * T64 + 50 * PS}
    samples = chain.Samples(np.full(count, 0.5 * T64), np.ones(count, int), times["i"], times["q"])
    chain.check_changes(slots, samples)
    times[late][slots[0].last] = slots[1].change - 1 * PS
    with pytest.raises(chain.ChainError, match="before the toggle"):
        chain.check_changes(slots, samples)


# -----------------------------------------------------------------------------
# Whole readings from synthetic waves
# -----------------------------------------------------------------------------

def test_chain_run_reads_programmed_spacing(monkeypatch, tmp_path):
    slots = [chain.Slot(0, 3, count=3), chain.Slot(-1, 3), chain.Slot(-2, 3, count=3),
             chain.Slot(1, 3, count=3), chain.Slot(2, 3), chain.Slot(40, 3, count=2)]
    waves, stop = synthetic_waves(slots, T64, 0.5, linear, skew=0.03 * PS)
    fake_ngspice(monkeypatch, waves, stop)
    result = chain.chain_run(FakeSetup(tmp_path), "synthetic", 6.4e9, 0.5, slots)
    for reading in result.readings:
        assert reading.spacing == pytest.approx(linear(reading.code), abs=0.002 * PS)


def test_chain_run_marks_a_lost_toggle(monkeypatch, tmp_path):
    slots = [chain.Slot(0, 3, count=3), chain.Slot(-1, 3), chain.Slot(-2, 3, count=3)]
    chain.plan(slots, T64, 0.5)
    waves, stop = synthetic_waves(slots, T64, 0.5, linear, lost={slots[1].first})
    fake_ngspice(monkeypatch, waves, stop)
    result = chain.chain_run(FakeSetup(tmp_path), "synthetic", 6.4e9, 0.5, slots)
    assert [math.isnan(reading.spacing) for reading in result.readings] == [False, True, False]


def test_chain_run_missing_vector_fails(monkeypatch, tmp_path):
    slots = [chain.Slot(0, 3, count=3)]
    waves, stop = synthetic_waves(slots, T64, 0.5, linear)
    del waves["v(qn)"]
    fake_ngspice(monkeypatch, waves, stop)
    with pytest.raises(chain.ChainError, match="qn"):
        chain.chain_run(FakeSetup(tmp_path), "synthetic", 6.4e9, 0.5, slots)


# =============================================================================
# Figures
# =============================================================================

def sweep_of(function):
    return chain.Sweep({code: function(code) for code in range(-63, 64)})


def test_sweep_reach_step_and_reversals():
    found = sweep_of(linear)
    assert found.step == pytest.approx(0.5 * PS)
    assert found.reaches == pytest.approx((31.5 * PS, 31.5 * PS))
    assert found.reversals == 0 and found.missed == 0


@pytest.mark.parametrize("gain_low, gain_high, weaker", [(0.4, 0.6, 0.4), (0.6, 0.4, 0.4)])
def test_sweep_weaker_side_in_both_orders(gain_low, gain_high, weaker):
    found = sweep_of(lambda code: T32 / 2 + (gain_high if code > 0 else gain_low) * PS * code)
    assert found.reach == pytest.approx(63 * weaker * PS)
    assert found.step == pytest.approx((gain_low + gain_high) / 2 * PS)


def test_sweep_counts_wrong_steps():
    values = {code: linear(code) for code in range(-63, 64)}
    values[32] = values[31] - 0.1 * PS           # carry steps back
    assert chain.Sweep(values).reversals == 1
    assert sweep_of(lambda code: -linear(code)).reversals == 126


def test_sweep_missed_codes_count_and_cut_the_reach():
    values = {code: linear(code) for code in range(-63, 64)}
    for code in range(-63, -59):
        values[code] = math.nan
    found = chain.Sweep(values)
    assert found.missed == 4
    assert found.reversals == 4                  # -63..-60 pairs and (-60, -59)
    assert found.reach_end(-1) == -59
    assert found.reaches[1] == pytest.approx(29.5 * PS)


def test_probe_sweep_reads_ends_only():
    found = chain.Sweep({0: linear(0), -63: linear(-63), 63: linear(63)})
    assert found.reach_end(1) == 63 and found.reach_end(-1) == -63
    assert found.step == pytest.approx(0.5 * PS)


def test_range_in_use():
    assert chain.range_in_use({3: 0.5 * PS}) == 3
    assert chain.range_in_use({3: 0.3 * PS, 2: 0.6 * PS, 1: 1.2 * PS}) == 2
    assert chain.range_in_use({3: 0.1 * PS, 2: 0.2 * PS}) == 2
    assert chain.covers(22.1 / 63 * PS * 1.001) and not chain.covers(22.1 / 63 * PS * 0.999)


def test_reach_range():
    assert chain.reach_range({3: 31.6 * PS, 2: 60 * PS}) == 3
    assert chain.reach_range({3: 19.9 * PS, 2: 40 * PS}) == 2
    assert chain.reach_range({3: 10 * PS, 2: 15 * PS}) == 2


def test_null_code():
    errors = {code: 0.5 * PS * (code - 10.3) for code in range(8, 14)}
    assert chain.null_code(errors) == pytest.approx(10.3)
    assert chain.null_code({code: -value for code, value in errors.items()}) is None
    assert chain.null_code({10: errors[10], 12: errors[12]}) is None
    assert chain.null_code({10: errors[10], 11: math.nan}) is None


def test_predicted_null_both_sides():
    shape = {code: linear(code) for code in range(-63, 64)}
    assert chain.predicted_null(shape, -7.5 * PS, list(range(0, 64))) == pytest.approx(15)
    assert chain.predicted_null(shape, 7.5 * PS, list(range(0, -64, -1))) == pytest.approx(-15)
    assert chain.predicted_null(shape, -40 * PS, list(range(0, 64))) is None


def phase_edges(offsets, period):
    """Rising edges at anchor + offset, falls half an output period later."""
    rises = {phase: np.array([1 * NS + offset]) for phase, offset in offsets.items()}
    falls = {phase: np.array([1 * NS + offset + period]) for phase, offset in offsets.items()}
    falls = {phase: edges - 2 * period if edges[0] > 1 * NS + 7 * period / 4 else edges
             for phase, edges in falls.items()}
    return rises, falls


def test_phase_order():
    period = T64
    good = {"i": 0, "q": period / 2, "ib": period, "qb": 3 * period / 2}
    rises, falls = phase_edges(good, period)
    assert chain.phase_order(rises, falls, 1 * NS, period)

    swapped = {"i": 0, "q": 3 * period / 2, "ib": period, "qb": period / 2}
    rises, falls = phase_edges(swapped, period)
    assert not chain.phase_order(rises, falls, 1 * NS, period)

    # from Ib on, as the anchor may be
    rises, falls = phase_edges({"ib": 0, "qb": period / 2, "i": period, "q": 3 * period / 2},
                               period)
    assert chain.phase_order(rises, falls, 1 * NS, period)

    # Q at fin: two rising edges in the window
    rises, falls = phase_edges(good, period)
    rises["q"] = np.sort(np.append(rises["q"], rises["q"][0] + period))
    assert not chain.phase_order(rises, falls, 1 * NS, period)

    # Qb stopped
    rises, falls = phase_edges(good, period)
    rises["qb"] = np.array([])
    assert not chain.phase_order(rises, falls, 1 * NS, period)


# =============================================================================
# Range cases
# =============================================================================

class FakeCases:
    """Stands in for the loaded runs with an error curve."""

    def __init__(self, spacing):
        self.spacing = spacing
        self.runs = []

    def __call__(self, setup, name, freq, duty, slots, loaded=False):
        self.runs.append([slot.code for slot in slots])
        readings = [chain.Reading(slot.code, slot.starve, self.spacing(slot.code), slot)
                    for slot in slots]
        return chain.RunResult(readings, None)


def run_case(monkeypatch, duty, spacing, shape=linear):
    fake = FakeCases(spacing)
    monkeypatch.setattr(chain, "chain_run", fake)
    monkeypatch.setattr(chain, "order_at", lambda result, slot, period: True)
    case = chain.range_case(None, "6g4", duty, 3, sweep_of(shape))
    return case, fake.runs


def test_case_found_in_one_run(monkeypatch):
    # 45% at 6.4 GHz: 7.81 ps short, so s near +15.6 lengthens it
    case, runs = run_case(monkeypatch, 0.45, lambda code: linear(code) - 0.05 * T64)
    assert len(runs) == 1 and runs[0][-1] == 63
    assert case.trim == pytest.approx(15.625)
    assert case.code == 16
    assert case.error0 == pytest.approx(-0.05 * T64)
    assert case.margin == pytest.approx(31.5 * PS - 0.05 * T64)
    assert not case.failed


def test_case_on_the_ckp_side(monkeypatch):
    case, runs = run_case(monkeypatch, 0.55, lambda code: linear(code) + 0.05 * T64)
    assert runs[0][-1] == -63
    assert case.trim == pytest.approx(-15.625)
    assert not case.failed


def test_case_needs_a_second_run(monkeypatch):
    # the loaded chain is 1.6 ps longer than the sweep predicts: null 3.2 codes lower
    case, runs = run_case(monkeypatch, 0.45, lambda code: linear(code) - 0.05 * T64 + 1.6 * PS)
    assert len(runs) == 2
    assert case.trim == pytest.approx(12.425)
    assert case.code == 12


def test_case_beyond_reach_fails(monkeypatch):
    # a step of 0.1 ps reaches 6.3 ps against 7.81 ps
    case, runs = run_case(monkeypatch, 0.45,
                          lambda code: T64 / 2 - 0.05 * T64 + 0.1 * PS * code)
    assert case.margin == pytest.approx(6.3 * PS - 0.05 * T64)
    assert case.margin < 0 and case.failed
    assert case.code == 63


def test_case_fails_on_phase_order(monkeypatch):
    fake = FakeCases(lambda code: linear(code) - 0.05 * T64)
    monkeypatch.setattr(chain, "chain_run", fake)
    monkeypatch.setattr(chain, "order_at", lambda result, slot, period: False)
    case = chain.range_case(None, "6g4", 0.45, 3, sweep_of(linear))
    assert case.margin > 0 and case.failed


def test_case_divider_missing_at_zero_fails(monkeypatch):
    with pytest.raises(chain.ChainError, match="s = 0"):
        run_case(monkeypatch, 0.45, lambda code: math.nan if code == 0 else linear(code))


def test_case_without_shape_interpolates_the_ends(monkeypatch):
    case, runs = run_case(monkeypatch, 0.45, lambda code: linear(code) - 0.05 * T64,
                          shape=lambda code: T64 / 2)
    assert runs[0] == [0, 63]
    assert len(runs) == 2
    assert case.trim == pytest.approx(15.625)


@pytest.mark.parametrize("first, second", [(15.5, -2.0), (-2.0, 15.5)])
def test_case_summary_takes_the_worst_in_both_orders(first, second):
    cases = []
    for margin in (first, second):
        case = chain.Case("3g2", 0.45, 3, error0=-16 * PS, reach=(16 + margin) * PS)
        case.order = True
        cases.append(case)
    failures, least = chain.case_summary(cases)
    assert failures == 1
    assert least == pytest.approx(-2.0 * PS)


def test_case_summary_counts_a_phase_order_miss():
    case = chain.Case("6g4", 0.55, 3, error0=7 * PS, reach=30 * PS)
    assert chain.case_summary([case]) == (1, pytest.approx(23 * PS))
    case.order = True
    assert chain.case_summary([case]) == (0, pytest.approx(23 * PS))


# =============================================================================
# Range in use
# =============================================================================

def test_probe_reads_both_ends_of_each_range(monkeypatch, tmp_path):
    slots = []
    for index, starve in enumerate((2, 1)):
        codes = (0, -63, 63) if index % 2 == 0 else (63, -63, 0)
        slots += [chain.Slot(code, starve, count=2) for code in codes]
    slots[0].count = 3
    waves, stop = synthetic_waves(slots, T64, 0.5, linear)
    fake_ngspice(monkeypatch, waves, stop)
    found = chain.probe(FakeSetup(tmp_path), "6g4", (2, 1))
    assert sorted(found) == [1, 2]
    for ends in found.values():
        assert ends.step == pytest.approx(0.5 * PS, abs=0.001 * PS)
        assert ends.reaches == pytest.approx((31.5 * PS, 31.5 * PS), abs=0.002 * PS)


def test_band_range_probes_when_the_finest_falls_short(monkeypatch):
    gains = {3: 0.3, 2: 0.6, 1: 1.2, 0: 2.4}
    swept = []

    def fake_sweep(setup, band, starve):
        swept.append(starve)
        return sweep_of(lambda code: T32 / 2 + gains[starve] * PS * code)

    def fake_probe(setup, band, ranges):
        return {starve: sweep_of(lambda code, gain=gains[starve]: T32 / 2 + gain * PS * code)
                for starve in ranges}

    monkeypatch.setattr(chain, "sweep", fake_sweep)
    monkeypatch.setattr(chain, "probe", fake_probe)
    chosen, sweeps, probed = chain.band_range(None, "3g2")
    assert chosen == 2 and swept == [3, 2]
    assert sorted(probed) == [0, 1, 2]

    gains[3] = 0.4
    swept.clear()
    chosen, sweeps, probed = chain.band_range(None, "3g2")
    assert chosen == 3 and swept == [3] and probed == {}


# =============================================================================
# Codes read again with the converters
# =============================================================================

def test_screened_codes():
    assert sweep_of(linear).screened() == [-63, 0, 63]

    values = {code: linear(code) for code in range(-63, 64)}
    values[32] = values[31] + 0.1 * PS
    for code in (-63, -62, -61):
        values[code] = math.nan
    assert chain.Sweep(values).screened() == [-63, -62, -61, -60, 0, 31, 32, 63]


def test_loaded_readings_stand_in_for_missed_codes():
    values = {code: linear(code) for code in range(-63, 64)}
    for code in (-63, -62, -61):
        values[code] = math.nan
    found = chain.Sweep(values)
    assert found.missed == 3 and found.reversals == 3

    # loaded readings 0.05 ps longer everywhere
    found.loaded = {code: linear(code) + 0.05 * PS for code in found.screened()}
    assert found.missed == 0 and found.reversals == 0
    assert found.reaches == pytest.approx((31.5 * PS, 31.5 * PS))
    assert found.step == pytest.approx(0.5 * PS)


@pytest.mark.parametrize("unloaded, loaded, reversals", [(0.05, -0.1, 1), (-0.1, 0.05, 0)])
def test_loaded_step_decides_in_both_orders(unloaded, loaded, reversals):
    values = {code: linear(code) for code in range(-63, 64)}
    values[32] = values[31] + unloaded * PS
    found = chain.Sweep(values)
    found.loaded = {code: values[code] for code in found.screened()}
    found.loaded[32] = found.loaded[31] + loaded * PS
    assert found.reversals == reversals


def test_loaded_missed_code_still_counts():
    found = sweep_of(linear)
    found.loaded = {0: linear(0), -63: math.nan, 63: linear(63)}
    assert found.missed == 1
    assert found.reversals == 1
    assert found.reach_end(-1) == -62


def test_spans():
    assert chain.spans([-63, -62, -61, 0, 31, 32, 63]) == "-63..-61, 0, 31..32, 63"


def test_confirm_reads_screened_codes_loaded(monkeypatch):
    calls = []

    def fake_run(setup, name, freq, duty, slots, loaded=False):
        calls.append(([slot.code for slot in slots], loaded, duty))
        return chain.RunResult([chain.Reading(slot.code, slot.starve, linear(slot.code), slot)
                                for slot in slots], None)

    monkeypatch.setattr(chain, "chain_run", fake_run)
    values = {code: linear(code) for code in range(-63, 64)}
    values[-31] = values[-32] - 0.1 * PS
    found = chain.Sweep(values)
    chain.confirm(None, "6g4", 3, found)
    assert calls == [([0, -31, -32, -63, 63], True, 0.5)]
    assert sorted(found.loaded) == [-63, -32, -31, 0, 63]


def test_deck_runs_to_the_planned_stop(tmp_path):
    # a stop of 10.56875 ns, which six digits would cut short
    slots = [chain.Slot(0, 3, count=3)] + [chain.Slot(code, 3, count=2) for code in (-63, -32, -31, 63)]
    stop = chain.plan(slots, T32, 0.5)
    assert stop == pytest.approx(10.56875 * NS)
    text = chain.chain_deck(FakeSetup(tmp_path), "title", 3.2e9, 0.5, slots, stop, True, "run.txt")
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    assert float(tran.split()[2]) >= stop
    assert "xconv_qb qn qp" in text and "vti3 ti3 0 {vdd}" in text
