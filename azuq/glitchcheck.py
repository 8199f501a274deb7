# =============================================================================
# glitchcheck.py: short pulse and edge count checks
# =============================================================================

from dataclasses import dataclass

import numpy as np

from azuq.measure import WaveformError, _merge, _sorted_edges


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
