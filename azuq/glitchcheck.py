# =============================================================================
# glitchcheck.py: short pulse and edge count checks
# =============================================================================

from dataclasses import dataclass

import numpy as np

from azuq.measure import WaveformError, _edges, _merge, _sorted_edges


@dataclass
class PhaseGlitches:
    phase: str
    short_pulses: int
    edge_errors: int
    least_fraction: float   # shortest pulse over the period
    least_time: float       # start of the shortest pulse


# =============================================================================
# Ideal edge count
# =============================================================================

def ideal_edge_count(reference, windows):
    """Output edges expected from the reference edges in each window.

    Each window is (start, stop, enabled). While enabled every reference edge
    gives exactly one output edge; while disabled the output must hold.
    """
    reference = _sorted_edges(reference, "reference")
    counts = []
    for start, stop, enabled in windows:
        if not stop > start:
            raise WaveformError(f"window {start}..{stop} is empty or reversed")
        inside = np.count_nonzero((reference >= start) & (reference < stop))
        counts.append(int(inside) if enabled else 0)
    return counts


def edge_errors(rises, falls, reference, windows):
    """Missing plus extra output edges over all windows."""
    times, _ = _merge(rises, falls)
    total = 0
    for (start, stop, _), expected in zip(windows, ideal_edge_count(reference, windows)):
        found = np.count_nonzero((times >= start) & (times < stop))
        total += abs(int(found) - expected)
    return total


# =============================================================================
# Pulses
# =============================================================================

def phase_glitches(phase, rises, falls, period, reference, windows, fraction=0.4):
    """Short pulses, edge errors and the shortest pulse of one output."""
    if not period > 0:
        raise WaveformError(f"period must be positive, not {period}")
    times, _ = _merge(rises, falls)
    if len(times) < 2:
        raise WaveformError(f"{phase}: fewer than 2 edges, no pulse to measure")

    widths = np.diff(times)
    shortest = int(np.argmin(widths))
    return PhaseGlitches(
        phase=phase,
        short_pulses=int(np.count_nonzero(widths < fraction * period)),
        edge_errors=edge_errors(rises, falls, reference, windows),
        least_fraction=float(widths[shortest] / period),
        least_time=float(times[shortest]),
    )


def worst_phase(results):
    """The result holding the shortest pulse of all phases."""
    results = list(results)
    if not results:
        raise WaveformError("no phase results to compare")
    return min(results, key=lambda result: result.least_fraction)


def summary(results):
    """Totals and the shortest pulse as name = number lines.

    The phase is printed by its position in results to keep every line numeric.
    """
    results = list(results)
    worst = worst_phase(results)
    return [
        f"short_pulses = {sum(r.short_pulses for r in results)}",
        f"edge_errors = {sum(r.edge_errors for r in results)}",
        f"least_pulse_percent = {100 * worst.least_fraction:.2f}",
        f"least_pulse_ns = {worst.least_time * 1e9:.4f}",
        f"least_pulse_phase = {results.index(worst)}",
    ]


# =============================================================================
# Runts
# =============================================================================

def runt_count(time, wave, low, high):
    """Excursions past one logic level that turn back before the other.

    A whole edge passes both low and high, so each extra pair of crossings of
    either level is one runt. The levels are read with a band of a tenth of
    their spacing against noise.
    """
    if not high > low:
        raise WaveformError(f"high level {high} must be above low level {low}")
    band = 0.1 * (high - low)
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or np.isnan(wave).any():
        raise WaveformError("time and wave must be 1-D arrays of equal length without NaN")

    # An edge cut off by either end of the record crosses one level alone, so
    # the record is trimmed to samples outside the levels.
    settled = np.flatnonzero((wave < low - band) | (wave > high + band))
    if len(settled) == 0:
        raise WaveformError("the wave never settles at either level")
    time, wave = time[settled[0]:settled[-1] + 1], wave[settled[0]:settled[-1] + 1]

    whole, _ = _edges(time, wave, (low + high) / 2, high - low)
    at_low, _ = _edges(time, wave, low, band)
    at_high, _ = _edges(time, wave, high, band)
    extra = (len(at_low) - len(whole)) + (len(at_high) - len(whole))
    if extra < 0:
        raise WaveformError("fewer level crossings than whole edges")
    return extra // 2


# =============================================================================
# Slots and gate transitions
# =============================================================================

def lag(edges, reference, spacing):
    """Circular mean of the output edges' delay after the reference, modulo spacing."""
    edges = _sorted_edges(edges, "output")
    reference = _sorted_edges(reference, "reference")
    if not spacing > 0:
        raise WaveformError(f"spacing must be positive, not {spacing}")
    if len(edges) == 0 or len(reference) == 0:
        raise WaveformError("no edges to take a lag from")
    index = np.clip(np.searchsorted(reference, edges, side="right") - 1, 0, len(reference) - 1)
    angle = 2 * np.pi * (edges - reference[index]) / spacing
    mean = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return float((mean % (2 * np.pi)) * spacing / (2 * np.pi))


def slot_counts(times, slots, start, stop):
    """Output edges in each slot (centre +- half the slot spacing) inside [start, stop)."""
    slots = _sorted_edges(slots, "slot")
    inside = slots[(slots >= start) & (slots < stop)]
    if len(inside) == 0:
        raise WaveformError(f"no slot inside {start}..{stop}")
    half = np.min(np.diff(slots)) / 2 if len(slots) > 1 else np.inf
    counts = np.array([np.count_nonzero((times >= centre - half) & (times < centre + half))
                       for centre in inside])
    return counts


def slot_errors(rises, falls, slots, windows):
    """Missing and extra edges slot by slot over windows (start, stop, enabled).

    Unlike edge_errors, a swallowed edge cannot hide behind an extra one
    elsewhere in the same window.
    """
    times, _ = _merge(rises, falls)
    total = 0
    for start, stop, enabled in windows:
        counts = slot_counts(times, slots, start, stop)
        total += int(np.sum(np.abs(counts - 1))) if enabled else int(np.sum(counts))
    return total


def transition_errors(rises, falls, slots, start, stop, opening):
    """Missing and extra edges while a gate opens or closes in [start, stop).

    The gate's latency is not known within the window, so any count of edges
    is allowed so long as they fill whole slots, one edge each, in one run
    that reaches stop (opening) or starts at start (closing). A closing
    window must leave the output low.
    """
    times, directions = _merge(rises, falls)
    counts = slot_counts(times, slots, start, stop)
    errors = int(np.sum(np.maximum(counts - 1, 0)))
    filled = np.flatnonzero(counts > 0)
    if len(filled):
        if opening:
            errors += int(np.count_nonzero(counts[filled[0]:] == 0))
        else:
            errors += int(np.count_nonzero(counts[:filled[-1] + 1] == 0))
    if not opening:
        before = directions[times < stop]
        if len(before) and before[-1] == 1:
            errors += 1
    return errors


def least_pulse(edges_by_phase, start, stop, period, by_end=False):
    """Shortest pulse starting in [start, stop) over all phases, as (fraction, time, phase).

    edges_by_phase maps a phase name to its (rises, falls). With by_end a
    pulse belongs to the window holding its end, so a step at start claims
    the pulse whose end it moves as well as the one whose start it moves.
    The time returned is always the pulse's start.
    """
    best = (np.inf, np.nan, "")
    for phase, (rises, falls) in edges_by_phase.items():
        times, _ = _merge(rises, falls)
        widths = np.diff(times)
        held = times[1:] if by_end else times[:-1]
        inside = np.flatnonzero((held >= start) & (held < stop))
        if len(inside) == 0:
            raise WaveformError(f"{phase}: no pulse starts in {start}..{stop}")
        index = inside[np.argmin(widths[inside])]
        if widths[index] / period < best[0]:
            best = (float(widths[index] / period), float(times[index]), phase)
    if not best[2]:
        raise WaveformError("no phase to take a pulse from")
    return best
