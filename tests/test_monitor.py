# =============================================================================
# test_monitor.py: monitor bench decisions, flags, margins and timing
# =============================================================================

import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("monitor_bench", ROOT / "benches" / "monitor.py")
monitor = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(monitor)

Case = monitor.Case
MonitorError = monitor.MonitorError
HIGH, LOW = monitor.HIGH, monitor.LOW

VDD  = 0.7
GAIN = 2 * VDD / 312.5        # single-ended XOR average, V per ps


# =============================================================================
# Decisions and pair flags
# =============================================================================

def test_decision_levels():
    assert monitor.decision(0.69, VDD) == 1
    assert monitor.decision(0.01, VDD) == 0


@pytest.mark.parametrize("level", [0.35, 0.2, math.nan, math.inf])
def test_decision_refuses_no_level(level):
    with pytest.raises(MonitorError):
        monitor.decision(level, VDD)


def test_high_threshold_flags_only_when_both_samples_are_above():
    # swap is high for the second decision, so above reads 1 then 0
    assert monitor.pair_flag(HIGH, 1, 0) is True
    assert monitor.pair_flag(HIGH, 0, 1) is False
    assert monitor.pair_flag(HIGH, 1, 1) is False
    assert monitor.pair_flag(HIGH, 0, 0) is False


def test_low_threshold_flags_only_when_both_samples_are_below():
    assert monitor.pair_flag(LOW, 0, 1) is True
    assert monitor.pair_flag(LOW, 1, 0) is False
    assert monitor.pair_flag(LOW, 1, 1) is False
    assert monitor.pair_flag(LOW, 0, 0) is False


@pytest.mark.parametrize("select, first, second", [(0, 1, 0), (7, 0, 1), (HIGH, 2, 0),
                                                   (LOW, 0, None)])
def test_pair_flag_refuses_garbled_input(select, first, second):
    with pytest.raises(MonitorError):
        monitor.pair_flag(select, first, second)


# =============================================================================
# Judged cases and margins
# =============================================================================

@pytest.mark.parametrize("select, error_ps, due", [
    (HIGH, 6.0, True), (HIGH, 9.0, True), (HIGH, 3.0, False), (HIGH, 0.0, False),
    (HIGH, -3.0, False), (HIGH, -6.0, False),
    (LOW, -6.0, True), (LOW, -3.0, False), (LOW, 3.0, False), (LOW, 6.0, False),
    (HIGH, 4.5, None), (LOW, -4.5, None),
])
def test_expected_flag(select, error_ps, due):
    assert monitor.expected_flag(select, error_ps) is due


@pytest.mark.parametrize("select, error_ps", [(HIGH, math.nan), (0, 3.0)])
def test_expected_flag_refuses_garbled_input(select, error_ps):
    with pytest.raises(MonitorError):
        monitor.expected_flag(select, error_ps)


def test_margin_known_answers():
    # the threshold sits 4.5 ps out, so 3 and 6 ps leave 1.5 ps either way
    assert monitor.margin_ps(HIGH, 3.0, -1.5 * GAIN, VDD) == pytest.approx(1.5, abs=1e-9)
    assert monitor.margin_ps(HIGH, 6.0, 1.5 * GAIN, VDD) == pytest.approx(1.5, abs=1e-9)
    assert monitor.margin_ps(LOW, -3.0, 1.5 * GAIN, VDD) == pytest.approx(1.5, abs=1e-9)
    assert monitor.margin_ps(LOW, -6.0, -1.5 * GAIN, VDD) == pytest.approx(1.5, abs=1e-9)


def test_margin_sign_turns_with_the_wrong_side():
    assert monitor.margin_ps(HIGH, 3.0, 0.5 * GAIN, VDD) == pytest.approx(-0.5)
    assert monitor.margin_ps(HIGH, 6.0, -0.5 * GAIN, VDD) == pytest.approx(-0.5)
    assert monitor.margin_ps(LOW, -6.0, 0.5 * GAIN, VDD) == pytest.approx(-0.5)


def test_margin_scales_with_supply():
    # at 0.665 V the same voltage is more spacing error
    assert monitor.margin_ps(HIGH, 6.0, 1e-3, 0.665) == pytest.approx(1e-3 / (2 * 0.665 / 312.5))


@pytest.mark.parametrize("select, error_ps, difference, vdd", [
    (HIGH, 4.5, 1e-3, VDD), (HIGH, 6.0, math.nan, VDD), (HIGH, 6.0, 1e-3, 0.0),
])
def test_margin_refuses_garbled_input(select, error_ps, difference, vdd):
    with pytest.raises(MonitorError):
        monitor.margin_ps(select, error_ps, difference, vdd)


def cases():
    return [
        Case(HIGH, 6.0, 1, 0, (1.2, 1.4)),        # flagged as due
        Case(HIGH, 3.0, 1, 0, (-0.3, 0.9)),       # false flag
        Case(LOW, -6.0, 1, 1, (0.8, 0.2)),        # held, so missed
        Case(LOW, 0.0, 1, 0, (2.0, 2.5)),         # quiet as due
    ]


def test_tally_counts_and_least_margin():
    assert monitor.tally(cases()) == (1, 1, -0.3)
    assert monitor.tally(cases()[::-1]) == (1, 1, -0.3)


def test_tally_least_margin_in_both_orders():
    low = Case(HIGH, 0.0, 0, 1, (3.1, 2.9))
    high = Case(HIGH, 0.0, 0, 1, (3.2, 3.0))
    assert monitor.tally([low, high])[2] == 2.9
    assert monitor.tally([high, low])[2] == 2.9


@pytest.mark.parametrize("bad", [
    [],
    [Case(HIGH, 6.0, 1, 0, (1.0,))],
    [Case(HIGH, 6.0, 1, 0, (1.0, math.nan))],
    [Case(HIGH, 4.5, 1, 0, (1.0, 1.0))],
    [Case(HIGH, 6.0, 1, 5, (1.0, 1.0))],
])
def test_tally_refuses_garbled_cases(bad):
    with pytest.raises(MonitorError):
        monitor.tally(bad)


def test_against_margin_known_answers():
    # above its threshold by 1.5 ps, read above twice, once, and not at all
    assert monitor.against_margin(Case(HIGH, 6.0, 1, 0, (1.5, 1.5))) == 0
    assert monitor.against_margin(Case(HIGH, 6.0, 1, 1, (1.5, 1.5))) == 1
    assert monitor.against_margin(Case(HIGH, 6.0, 0, 1, (1.5, 1.5))) == 2

    # below vhi, where a positive margin means below
    assert monitor.against_margin(Case(HIGH, 3.0, 0, 1, (1.5, 1.5))) == 0
    assert monitor.against_margin(Case(HIGH, 3.0, 1, 0, (1.5, 1.5))) == 2

    # below vlo, read below twice; then the same samples against a wrong-side input
    assert monitor.against_margin(Case(LOW, -6.0, 0, 1, (1.5, 1.5))) == 0
    assert monitor.against_margin(Case(LOW, -6.0, 0, 1, (-1.5, -1.5))) == 2


def test_against_margin_counts_each_sample_in_both_orders():
    # only the second sample is against its margin, whichever margin is negative
    assert monitor.against_margin(Case(HIGH, 6.0, 1, 0, (1.5, -0.5))) == 1
    assert monitor.against_margin(Case(HIGH, 6.0, 1, 1, (-0.5, 1.5))) == 2
    assert monitor.against_margin(Case(HIGH, 6.0, 0, 0, (-0.5, 1.5))) == 0


@pytest.mark.parametrize("bad", [
    Case(HIGH, 4.5, 1, 0, (1.0, 1.0)),
    Case(HIGH, 6.0, 1, 0, (1.0,)),
    Case(HIGH, 6.0, 1, 0, (1.0, math.nan)),
    Case(LOW, -6.0, 0, 2, (1.0, 1.0)),
])
def test_against_margin_refuses_garbled_cases(bad):
    with pytest.raises(MonitorError):
        monitor.against_margin(bad)


# =============================================================================
# Reading a run
# =============================================================================

def figures_of(out_first=VDD, out_second=0.0, difference=1.5 * GAIN, residue=-2e-3):
    """Run figures with every case flagged, 1.5 ps above the threshold."""
    figures = {"vhi_dc": VDD * (0.5 + monitor.TAP), "vlo_dc": VDD * (0.5 - monitor.TAP)}
    for index, (select, _) in enumerate(monitor.CASES):
        tap = figures["vhi_dc"] if select == HIGH else figures["vlo_dc"]
        figures.update({
            f"from_{index}": VDD / 2,
            f"p1_{index}": tap + difference + residue, f"n1_{index}": tap + residue,
            f"p2_{index}": tap, f"n2_{index}": tap + difference,
            f"out1_{index}": out_first, f"out2_{index}": out_second,
        })
    return figures


def test_read_cases_known_answer():
    cases_read, residues = monitor.read_cases(figures_of(), VDD)
    assert [case.select for case in cases_read] == [select for select, _ in monitor.CASES]
    high = [case for case in cases_read if case.select == HIGH and case.error_ps == 6.0][0]
    assert high.margins == pytest.approx((1.5, 1.5))
    quiet = [case for case in cases_read if case.select == HIGH and case.error_ps == 0.0][0]
    assert quiet.margins == pytest.approx((-1.5, -1.5))
    residue, step = residues[0]
    assert residue == pytest.approx(-2e-3)
    assert step == pytest.approx(VDD * monitor.TAP)


def test_read_cases_swapped_decisions_flag_the_low_side():
    # decisions 0 then 1 flag select 6 and never select 5
    cases_read, _ = monitor.read_cases(figures_of(out_first=0.0, out_second=VDD), VDD)
    flags = {(case.select, case.error_ps): monitor.pair_flag(case.select, case.first, case.second)
             for case in cases_read}
    assert all(flag == (select == LOW) for (select, _), flag in flags.items())


def test_read_cases_refuses_missing_or_garbled_figures():
    figures = figures_of()
    del figures["p2_3"]
    with pytest.raises(MonitorError):
        monitor.read_cases(figures, VDD)
    figures = figures_of()
    del figures["vlo_dc"]
    with pytest.raises(MonitorError):
        monitor.read_cases(figures, VDD)
    with pytest.raises(MonitorError):
        monitor.read_cases(figures_of(out_first=0.35), VDD)

    # a tap off its ratio is a broken ladder
    figures = figures_of()
    figures["vhi_dc"] += 2e-3
    with pytest.raises(MonitorError):
        monitor.read_cases(figures, VDD)


# =============================================================================
# Deck timing
# =============================================================================

def pwl_level(line, time):
    """Level of a PWL source line at time, 1 for {vdd} and 0 for 0."""
    points = re.search(r"pwl\((.*)\)", line).group(1).split()
    pairs = [(float(points[2 * index]), points[2 * index + 1]) for index in range(len(points) // 2)]
    level = pairs[0][1]
    for start, value in pairs:
        if start <= time:
            level = value
    return 1 if level == "{vdd}" else 0


def test_select_and_swap_at_every_decision():
    lines = {line.split()[0]: line for line in monitor.control_sources().splitlines()}

    def select(time):
        return sum(pwl_level(lines[f"vs{bit}"], time) << bit for bit in range(3))

    for index, (threshold, _) in enumerate(monitor.CASES):
        first, second = monitor.fire_times(index)
        start = monitor.switch_time(index)
        assert select(first) == threshold and select(second) == threshold
        assert pwl_level(lines["vswap"], first) == 0
        assert pwl_level(lines["vswap"], second) == 1

        # the duty pair ahead ends with its own select and swap high
        assert select(start - 0.5e-9) == monitor.PREDECESSOR[threshold]
        assert pwl_level(lines["vswap"], start - 0.5e-9) == 1
        assert start + monitor.LOGIC < first


def test_fire_times_fall_on_the_update_clock():
    # the update clock falls every 10 ns from time zero
    for index in range(len(monitor.CASES)):
        for fire in monitor.fire_times(index):
            assert fire / 10e-9 == pytest.approx(round(fire / 10e-9), abs=1e-9)
        assert (monitor.switch_time(index) - 5e-9) / 10e-9 == pytest.approx(
            round((monitor.switch_time(index) - 5e-9) / 10e-9), abs=1e-9)


def test_q_delay_at_every_decision():
    bursts = []
    for line in monitor.phase_sources().splitlines():
        if line.startswith("vq"):
            fields = re.search(r"pulse\((.*)\)", line).group(1).split()
            delay, period, count = float(fields[2]), float(fields[6]), int(fields[7])
            bursts.append((delay, period, count))
    assert len(bursts) == len(monitor.CASES)
    for index, (_, error_ps) in enumerate(monitor.CASES):
        delay, period, count = bursts[index]
        first, second = monitor.fire_times(index)

        # the burst covers the 8 ns before the first decision to the second
        assert delay - period < first - 8e-9 and second < delay + count * period
        assert (delay % period - period / 4) * 1e12 == pytest.approx(error_ps, abs=1e-6)

        # its last pulse has fallen before the next burst rises
        if index + 1 < len(bursts):
            assert delay + (count - 0.5) * period + monitor.EDGE < bursts[index + 1][0]
