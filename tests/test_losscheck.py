# =============================================================================
# test_losscheck.py: stops, parking, late and return pulses of loss runs
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from azuq.losscheck import (PINS, InputStop, LossError, StopFigures, input_stops,
                            late_pulse_count, read_record, return_pulses, stop_figures, worst)
from azuq.measure import WaveformError

CASES   = Path(__file__).resolve().parent / "cases"
VDD     = 0.7
NS      = 1e-9
PS      = 1e-12
T_IN    = 312.5 * PS
T_OUT   = 2 * T_IN
TIME    = np.arange(0, 360 * NS, 2 * PS)
CODES   = [f"d{bit}" for bit in range(7)]
ENABLES = [f"en{bit}" for bit in range(4)]


def toggling(edges, time=TIME):
    """Level that starts low and toggles at each edge."""
    edges = np.sort(np.asarray(edges, dtype=float))
    return VDD * (np.searchsorted(edges, time, side="right") % 2)


def pulses(starts, width):
    return [edge for start in starts for edge in (start, start + width)]


# -----------------------------------------------------------------------------
# A stop with a known answer
# -----------------------------------------------------------------------------
# The input stops high at 40 ns and returns at 141.5 ns. The outputs run in
# quadrature, freeze 0.2 ns after the last input edge, park low at 103 ns,
# and restart 2 ns after the enables rise at 330 ns. The code last changes
# at 39.9 ns, before the stop.

LAST_EDGE = 40 * NS
RETURNED  = 141.5 * NS
PARKED    = 103 * NS
REOPEN    = 330 * NS
END       = 350 * NS


def outputs(extra=None, restart=REOPEN + 2 * NS, high_at_return=None, enable_rise=REOPEN):
    waves = {"time": TIME}
    for name in ENABLES:
        waves[name] = toggling([5 * NS, PARKED] + ([enable_rise] if enable_rise else []))
    for number, pin in enumerate(PINS):
        offset = number * T_OUT / 4
        starts = list(np.arange(offset, LAST_EDGE + 0.2 * NS - T_OUT / 2, T_OUT))
        edges = pulses(starts, T_OUT / 2)
        frozen = offset + len(starts) * T_OUT
        if frozen < LAST_EDGE + 0.2 * NS:
            edges += [frozen, PARKED]
        if pin == high_at_return:
            edges += [RETURNED - 10 * NS, RETURNED + 10 * NS]
        edges += pulses(np.arange(restart + offset, END + T_OUT, T_OUT), T_OUT / 2)
        edges += (extra or {}).get(pin, [])
        waves[pin] = toggling(edges)
    return waves


def bits(code_edges=(39.9 * NS,)):
    waves = {"time": TIME}
    for number, name in enumerate(CODES):
        waves[name] = toggling(list(code_edges) if number == 0 else [])
    return waves


def figures(fast=None, slow=None, stop=None, end=END):
    stop = stop or InputStop(last_edge=LAST_EDGE, rising=True, last_high=float("nan"),
                             returned=RETURNED)
    return stop_figures(fast or outputs(), slow or bits(), VDD, T_OUT, stop, end, CODES, ENABLES)


def test_clean_stop_parks_at_its_known_time():
    result = figures()
    assert result.parked
    assert result.park == pytest.approx(PARKED - LAST_EDGE, abs=0.01 * NS)
    assert (result.code_changes, result.late_pulses, result.return_short_pulses) == (0, 0, 0)
    assert result.reopen == pytest.approx(REOPEN, abs=0.01 * NS)
    assert result.least_return_pulse == pytest.approx(0.5, abs=0.01)


def test_code_change_before_the_outputs_park_is_part_of_the_park_time():
    result = figures(slow=bits([39.9 * NS, 70 * NS]))
    assert result.park == pytest.approx(PARKED - LAST_EDGE, abs=0.01 * NS)
    assert result.code_changes == 0


def test_code_change_after_parking_counts_and_freezes_later():
    result = figures(slow=bits([39.9 * NS, 110 * NS]))
    assert result.park == pytest.approx(70 * NS, abs=0.11 * NS)
    assert result.code_changes == 1


def test_bits_of_one_word_change_count_once():
    slow = bits()
    slow["d3"] = toggling([120 * NS + 30 * PS])
    slow["d6"] = toggling([120 * NS])
    assert figures(slow=slow).code_changes == 1


def test_pulse_while_parked_is_late_and_delays_the_park():
    result = figures(outputs({"out_q": [120 * NS, 120.3 * NS]}))
    assert result.late_pulses == 1
    assert result.park == pytest.approx(80.3 * NS, abs=0.01 * NS)


def test_pulse_after_the_return_before_the_reopening_is_late():
    result = figures(outputs({"out_i": [200 * NS, 200.3 * NS]}))
    assert result.late_pulses == 1
    assert result.park == pytest.approx(PARKED - LAST_EDGE, abs=0.01 * NS)


def test_one_rise_in_flight_is_allowed_a_second_is_late():
    time = LAST_EDGE + 0.1 * NS
    assert late_pulse_count([np.array([time])], LAST_EDGE, REOPEN, T_OUT) == 0
    assert late_pulse_count([np.array([time, time + 0.3 * NS])], LAST_EDGE, REOPEN, T_OUT) == 1
    assert late_pulse_count([np.array([LAST_EDGE + 2 * T_OUT])], LAST_EDGE, REOPEN, T_OUT) == 1


def test_output_high_at_the_return_is_not_parked():
    result = figures(outputs(high_at_return="out_ib"))
    assert not result.parked
    assert result.park == pytest.approx(RETURNED - LAST_EDGE, abs=1e-15)
    assert result.late_pulses == 1


@pytest.mark.parametrize("width, short", [(0.2 * NS, 1), (0.26 * NS, 0)])
def test_short_first_pulse_at_the_reopening(width, short):
    start = REOPEN + 2 * NS
    rises = [np.arange(start, END, T_OUT) for _ in PINS]
    falls = [edges + T_OUT / 2 for edges in rises]
    falls[2] = falls[2].copy()
    falls[2][0] = start + width
    count, least = return_pulses(rises, falls, REOPEN, END, T_OUT)
    assert count == short
    assert least == pytest.approx(width / T_OUT, abs=1e-9)


def test_reopening_is_required():
    with pytest.raises(LossError, match="not reopened"):
        figures(outputs(enable_rise=None))


def test_enables_must_be_low_at_the_return():
    fast = outputs()
    fast["en2"] = toggling([5 * NS])
    with pytest.raises(LossError, match="still high"):
        figures(fast)


def test_outputs_must_restart_after_the_reopening():
    with pytest.raises(LossError, match="does not rise"):
        figures(outputs(restart=END + 5 * NS))


def test_too_few_pulses_before_the_end():
    with pytest.raises(LossError, match="whole pulses"):
        figures(end=REOPEN + 2 * NS + 1.5 * T_OUT)


def test_missing_or_garbled_outputs_fail():
    fast = outputs()
    del fast["out_qb"]
    with pytest.raises(WaveformError, match="missing vector out_qb"):
        figures(fast)
    fast = outputs()
    fast["out_q"][1000] = np.nan
    with pytest.raises(WaveformError, match="NaN"):
        figures(fast)


def test_stop_outside_the_run_fails():
    stop = InputStop(last_edge=LAST_EDGE, rising=True, last_high=float("nan"), returned=400 * NS)
    with pytest.raises(LossError, match="does not fit"):
        figures(stop=stop)


# -----------------------------------------------------------------------------
# Input stops
# -----------------------------------------------------------------------------

def clock(last_rise, stop_high, returned, runt=None):
    """3.2 GHz input whose last rise is at last_rise, back at returned.

    Stopped low, the last high pulse is whole or lasts runt.
    """
    rises = np.arange(0, last_rise + 1e-15, T_IN)
    edges = pulses(rises[:-1], T_IN / 2) + [rises[-1]]
    if stop_high:
        edges.append(returned)
        restart = np.arange(returned + T_IN / 2, 300 * NS, T_IN)
    else:
        edges.append(rises[-1] + (runt or T_IN / 2))
        restart = np.arange(returned, 300 * NS, T_IN)
    return toggling(edges + pulses(restart, T_IN / 2))


def test_stop_high_is_found_with_its_edges():
    wave = clock(40 * NS, True, 141.5 * NS)
    [stop] = input_stops(TIME, wave, VDD, 20 * NS)
    assert stop.rising
    assert stop.last_edge == pytest.approx(40 * NS, abs=2 * PS)
    assert stop.returned == pytest.approx(141.5 * NS, abs=2 * PS)
    assert np.isnan(stop.last_high)


def test_stop_low_after_a_whole_pulse():
    wave = clock(40 * NS, False, 141.5 * NS)
    [stop] = input_stops(TIME, wave, VDD, 20 * NS)
    assert not stop.rising
    assert stop.last_edge == pytest.approx(40 * NS + T_IN / 2, abs=2 * PS)
    assert stop.last_high == pytest.approx(T_IN / 2, abs=4 * PS)


def test_runt_is_the_last_high_pulse():
    wave = clock(40 * NS, False, 141.5 * NS, runt=50 * PS)
    [stop] = input_stops(TIME, wave, VDD, 20 * NS)
    assert stop.last_high == pytest.approx(50 * PS, abs=4 * PS)
    assert stop.last_edge == pytest.approx(40 * NS + 50 * PS, abs=2 * PS)


def test_clock_that_never_stops_fails():
    wave = toggling(pulses(np.arange(0, 360 * NS, T_IN), T_IN / 2))
    with pytest.raises(LossError, match="never stops"):
        input_stops(TIME, wave, VDD, 20 * NS)


def test_garbled_clock_fails():
    wave = clock(40 * NS, True, 141.5 * NS)
    wave[10] = np.inf
    with pytest.raises(WaveformError):
        input_stops(TIME, wave, VDD, 20 * NS)
    with pytest.raises(WaveformError):
        input_stops(TIME[::-1], wave, VDD, 20 * NS)


# -----------------------------------------------------------------------------
# Worst over the stops
# -----------------------------------------------------------------------------

def result(park, changes, late, short):
    stop = InputStop(last_edge=0.0, rising=True, last_high=float("nan"), returned=1.0)
    return StopFigures(stop=stop, parked=True, park=park, code_changes=changes, late_pulses=late,
                       reopen=2.0, return_short_pulses=short, least_return_pulse=0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_each_figure_from_its_own_stop(order):
    stops = [result(62 * NS, 0, 2, 0), result(48 * NS, 1, 0, 0), result(55 * NS, 0, 0, 3)][::order]
    assert worst(stops) == {"park_ns": pytest.approx(62), "code_changes": 1, "late_pulses": 2,
                            "return_short_pulses": 3}


def test_worst_of_nothing_fails():
    with pytest.raises(LossError):
        worst([])


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def test_repeated_time_keeps_its_last_row():
    record = read_record(CASES / "loss_record_repeat.txt", ["v(a)"])
    assert list(record["time"]) == [0.0, 1e-11, 2e-11]
    assert list(record["v(a)"]) == [0.0, 0.3, 0.4]


@pytest.mark.parametrize("name", ["loss_record_backward.txt", "wrdata_empty.txt",
                                  "wrdata_truncated.txt", "wrdata_missing_cell.txt",
                                  "wrdata_text_cell.txt", "wrdata_one_row.txt", "wrdata_nan.txt"])
def test_garbled_record_fails(name):
    with pytest.raises(WaveformError):
        read_record(CASES / name)


def test_record_without_a_vector_fails():
    with pytest.raises(WaveformError, match="v\\(b\\)"):
        read_record(CASES / "loss_record_repeat.txt", ["v(b)"])
