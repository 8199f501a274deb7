# =============================================================================
# losscheck.py: park, code and pulse figures of a loss-of-input run
# =============================================================================

from dataclasses import dataclass

import numpy as np

from azuq.measure import WaveformError, _edges, check_waves, pulse_widths, read_wrdata

PINS       = ("out_i", "out_q", "out_ib", "out_qb")
HYSTERESIS = 0.05               # of vdd, as the loop bench reads its edges
CHANGE_GAP = 1e-9               # bit edges closer than this are one code change
SHORT      = 0.4                # of the output period


class LossError(WaveformError):
    """A loss run whose stops, parking or reopening cannot be measured."""


def _levels(time, wave, vdd):
    """Edge times and directions (+1 rise, -1 fall) at vdd/2."""
    return _edges(time, wave, vdd / 2, HYSTERESIS * vdd)


def _between(edges, start, stop):
    """Edges after start and up to stop."""
    edges = np.asarray(edges, dtype=float)
    return edges[(edges > start) & (edges <= stop)]


def _level_at(time, wave, at):
    return float(np.interp(at, time, wave))


# =============================================================================
# Record
# =============================================================================

def read_record(path, names=()):
    """Read a wrdata file of a co-simulated run, one row per time.

    ngspice writes a time point again for each event pass of the controller
    model at that time, so rows with the time of the next row are dropped
    and the last one is kept. A file cut short, a time that goes back, and
    any cell that is not a number still fail.
    """
    return read_wrdata(path, names, last_of_repeated=True)


# =============================================================================
# Input stops
# =============================================================================

@dataclass
class InputStop:
    last_edge: float            # last input edge before the stop
    rising: bool                # the input stopped high
    last_high: float            # width of the last high pulse, NaN when stopped high
    returned: float             # first input edge after the stop


def input_stops(time, clock, vdd, least_gap):
    """Every stretch longer than least_gap without an input edge."""
    check_waves({"time": time, "clock": clock}, source="input clock")
    times, directions = _levels(time, clock, vdd)
    if len(times) < 2:
        raise LossError("fewer than two input edges")
    gaps = np.flatnonzero(np.diff(times) > least_gap)
    if len(gaps) == 0:
        raise LossError(f"the input never stops for {least_gap * 1e9:.1f} ns")
    stops = []
    for index in gaps:
        rising = bool(directions[index] == 1)
        last_high = float("nan")
        if not rising and index > 0:
            last_high = float(times[index] - times[index - 1])
        stops.append(InputStop(last_edge=float(times[index]), rising=rising,
                               last_high=last_high, returned=float(times[index + 1])))
    return stops


# =============================================================================
# Parking and codes
# =============================================================================

def low_since(time, wave, vdd, start, stop):
    """Time from which wave stays low up to stop, or None if it is high at stop.

    A wave already low at start counts from start.
    """
    if _level_at(time, wave, stop) >= vdd / 2:
        return None
    times, directions = _levels(time, wave, vdd)
    falls = _between(times[directions == -1], start, stop)
    return float(falls[-1]) if len(falls) else float(start)


def change_times(time, bits, vdd, gap=CHANGE_GAP):
    """Times of the code-word changes, the bit edges of one change merged.

    Bits that switch within gap of each other belong to one change, which is
    timed at its first bit edge.
    """
    if len(bits) == 0:
        raise LossError("no code bits")
    edges = np.sort(np.concatenate([_levels(time, bit, vdd)[0] for bit in bits]))
    if len(edges) == 0:
        return edges
    starts = np.concatenate([[True], np.diff(edges) > gap])
    return edges[starts]


def first_rise(time, waves, vdd, after, before):
    """Earliest rising edge of any wave after `after` and up to `before`."""
    rises = []
    for wave in waves:
        times, directions = _levels(time, wave, vdd)
        rises.extend(_between(times[directions == 1], after, before))
    return float(min(rises)) if rises else None


# =============================================================================
# Pulses
# =============================================================================

def late_pulse_count(rises, last_edge, reopen, period):
    """Output pulses after the last one, up to the reopening of the gates.

    Each output may still rise once within one output period of the last
    input edge, from an input edge in flight through the divider. Any other
    rise before the reopening is a late pulse.
    """
    count = 0
    for edges in rises:
        in_flight = _between(edges, last_edge, last_edge + period)
        later = _between(edges, last_edge + period, reopen)
        count += len(later) + max(0, len(in_flight) - 1)
    return count


def return_pulses(rises, falls, reopen, end, period, least_pulses=2):
    """Short pulses and the shortest one of every output after the reopening.

    Whole high and low pulses from the first rise after reopen up to end
    count. Each output must show least_pulses whole high pulses.
    Returns (pulses under SHORT x period, shortest pulse over period).
    """
    short, shortest = 0, float("inf")
    for pin, up, down in zip(PINS, rises, falls):
        up = _between(up, reopen, end)
        if len(up) == 0:
            raise LossError(f"{pin} does not rise after the reopening at {reopen * 1e9:.2f} ns")
        down = _between(down, up[0], end)
        high, low = pulse_widths(up, down)
        if len(high) < least_pulses:
            raise LossError(f"{pin} shows {len(high)} whole pulses after the reopening "
                            f"at {reopen * 1e9:.2f} ns, {least_pulses} needed")
        widths = np.concatenate([high, low])
        short += int(np.count_nonzero(widths < SHORT * period))
        shortest = min(shortest, float(widths.min()) / period)
    return short, shortest


# =============================================================================
# One stop
# =============================================================================

@dataclass
class StopFigures:
    stop: InputStop
    parked: bool                # all four outputs low when the input returned
    park: float                 # last edge to outputs low and codes frozen; the stop length if not parked
    code_changes: int           # after the outputs were low, up to the return
    late_pulses: int
    reopen: float               # first enable rise after the return
    return_short_pulses: int
    least_return_pulse: float   # over the output period


def stop_figures(fast, slow, vdd, period, stop, end, code_names, enable_names):
    """Figures of one stop, observed from its last input edge up to end.

    fast holds the outputs and enables at every time point, slow the code
    bits. end closes the observation, at the next stop's last input edge or
    at the end of the run.
    """
    fast = check_waves(fast, list(PINS) + list(enable_names), "outputs and enables")
    slow = check_waves(slow, code_names, "code bits")
    time = fast["time"]
    if not stop.last_edge < stop.returned < end <= time[-1] * (1 + 1e-9):
        raise LossError(f"stop at {stop.last_edge * 1e9:.2f} ns does not fit the run "
                        f"(return {stop.returned * 1e9:.2f} ns, end {end * 1e9:.2f} ns)")
    edges = {pin: _levels(time, fast[pin], vdd) for pin in PINS}
    rises = [times[directions == 1] for times, directions in edges.values()]
    falls = [times[directions == -1] for times, directions in edges.values()]

    # parked low and codes frozen
    lows = [low_since(time, fast[pin], vdd, stop.last_edge, stop.returned) for pin in PINS]
    changes = change_times(slow["time"], [slow[name] for name in code_names], vdd)
    during = _between(changes, stop.last_edge, stop.returned)
    parked = all(low is not None for low in lows)
    if parked:
        outputs_low = max(lows)
        frozen = float(during[-1]) if len(during) else stop.last_edge
        park = max(outputs_low, frozen) - stop.last_edge
        code_changes = len(_between(changes, outputs_low, stop.returned))
    else:
        park = stop.returned - stop.last_edge
        code_changes = 0

    # gates closed until the reopening
    enables = [fast[name] for name in enable_names]
    if any(_level_at(time, enable, stop.returned) >= vdd / 2 for enable in enables):
        raise LossError(f"an enable is still high when the input returns at {stop.returned * 1e9:.2f} ns")
    reopen = first_rise(time, enables, vdd, stop.returned, end)
    if reopen is None:
        raise LossError(f"gates not reopened between the return at {stop.returned * 1e9:.2f} ns "
                        f"and {end * 1e9:.2f} ns")
    late = late_pulse_count(rises, stop.last_edge, reopen, period)
    short, shortest = return_pulses(rises, falls, reopen, end, period)
    return StopFigures(stop=stop, parked=parked, park=park, code_changes=code_changes,
                       late_pulses=late, reopen=reopen, return_short_pulses=short,
                       least_return_pulse=shortest)


def worst(stops):
    """Worst of each judged figure over the stops."""
    if not stops:
        raise LossError("no stops to judge")
    return {"park_ns": max(stop.park for stop in stops) * 1e9,
            "code_changes": max(stop.code_changes for stop in stops),
            "late_pulses": max(stop.late_pulses for stop in stops),
            "return_short_pulses": max(stop.return_short_pulses for stop in stops)}
