# =============================================================================
# measure.py: edge, duty and spacing measurements of clock waveforms
# =============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead


class WaveformError(ValueError):
    """A waveform file or an edge list that cannot be measured."""


# =============================================================================
# Reading
# =============================================================================

def read_wrdata(path, names=(), last_of_repeated=False):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    With last_of_repeated, a row whose time the next row repeats is dropped,
    for co-simulated runs, where ngspice writes a time point again for each
    event pass of the controller model.
    """
    path = Path(path)
    text = path.read_text()
    if not text.strip():
        raise WaveformError(f"{path}: empty file")

    # A cut inside the last number still leaves a row that parses, so a file
    # without its final newline is refused as truncated.
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line unterminated (truncated file)")
    lines = [line.split() for line in text.splitlines() if line.strip()]

    # header
    header = lines[0]
    if header[0] != "time":
        raise WaveformError(f"{path}: no vector-name header (set wr_singlescale and wr_vecnames)")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: repeated vector name in header")

    # rows
    rows = []
    for number, cells in enumerate(lines[1:], start=2):
        if len(cells) != len(header):
            raise WaveformError(f"{path}:{number}: {len(cells)} cells, header has {len(header)}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric cell") from None

    table = np.array(rows, dtype=float).reshape(-1, len(header))
    if last_of_repeated:
        table = table[np.concatenate([table[1:, 0] != table[:-1, 0], [True]])]
    waves = {name: table[:, column] for column, name in enumerate(header)}
    return check_waves(waves, names, str(path))


def read_raw(path, names=()):
    """Read an ngspice raw file (binary or ascii) through spicelib."""
    path = Path(path)
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        waves = {name.lower(): np.array(raw.get_trace(name).get_wave(0), dtype=float)
                 for name in raw.get_trace_names()}
    except Exception as error:
        raise WaveformError(f"{path}: unreadable raw file ({error})") from error
    return check_waves(waves, names, str(path))


def check_waves(waves, names=(), source="waveforms"):
    """Validate a time-based vector set and require the named vectors."""
    if "time" not in waves:
        raise WaveformError(f"{source}: no time vector")
    missing = [name for name in names if name not in waves]
    if missing:
        raise WaveformError(f"{source}: missing vector {', '.join(missing)}")

    time = waves["time"]
    if len(time) < 2:
        raise WaveformError(f"{source}: fewer than 2 rows")
    for name, wave in waves.items():
        if not np.isfinite(wave).all():
            raise WaveformError(f"{source}: NaN or infinity in {name}")
    step = np.diff(time)
    if (step <= 0).any():
        row = int(np.argmax(step <= 0)) + 1
        raise WaveformError(f"{source}: time does not increase at row {row} ({time[row]:.6e})")
    return waves


# =============================================================================
# Edges
# =============================================================================

def _sorted_edges(edges, label):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or np.isnan(edges).any():
        raise WaveformError(f"{label} edges must be a 1-D array without NaN")
    if (np.diff(edges) <= 0).any():
        raise WaveformError(f"{label} edges are not in increasing order")
    return edges


def _edges(time, value, threshold, hysteresis=0.0):
    """Return edge times and directions (+1 rise, -1 fall), alternating.

    A sample counts as high above threshold + hysteresis/2 and as low below
    threshold - hysteresis/2. An edge is a change between high and low, timed
    at the last threshold crossing in its direction before the new level is
    reached, so noise inside the band adds no edge.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise WaveformError("time and value must be 1-D arrays of equal length")
    if hysteresis < 0:
        raise WaveformError("hysteresis must not be negative")

    # level of each sample
    level = np.zeros(len(value), dtype=int)
    level[value > threshold + hysteresis / 2] = 1
    level[value < threshold - hysteresis / 2] = -1
    settled = np.flatnonzero(level)
    changes = np.flatnonzero(np.diff(level[settled]))

    # interpolate the threshold crossing inside each change
    times, directions = [], []
    for change in changes:
        first, last = settled[change], settled[change + 1]
        direction = level[last]
        segment = direction * (value[first:last + 1] - threshold)
        k = first + np.flatnonzero((segment[:-1] < 0) & (segment[1:] >= 0))[-1]
        fraction = (threshold - value[k]) / (value[k + 1] - value[k])
        times.append(time[k] + fraction * (time[k + 1] - time[k]))
        directions.append(direction)
    return np.array(times, dtype=float), np.array(directions, dtype=int)


def window_average(time, wave, start, stop):
    """Mean of wave over [start, stop], trapezoidal, with the ends interpolated.

    Over whole periods of a clock this equals the settled output of an RC
    average fed by the same wave.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise WaveformError("time and wave must be 1-D arrays of equal length")
    if not (np.isfinite(time).all() and np.isfinite(wave).all()):
        raise WaveformError("NaN or infinity in the waveform")
    if not stop > start:
        raise WaveformError(f"empty window {start:.6e} to {stop:.6e} s")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start:.6e} to {stop:.6e} s outside the run "
                            f"({time[0]:.6e} to {time[-1]:.6e} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, wave)], wave[inside],
                             [np.interp(stop, time, wave)]])
    return float(np.trapezoid(values, points) / (stop - start))


def crossings(time, value, threshold, direction="rise", hysteresis=0.0):
    """Times at which value crosses threshold in one direction."""
    sign = {"rise": 1, "fall": -1}.get(direction)
    if sign is None:
        raise WaveformError(f"direction must be 'rise' or 'fall', not {direction!r}")
    times, directions = _edges(time, value, threshold, hysteresis)
    return times[directions == sign]


def differential_crossings(time, positive, negative, direction="rise", hysteresis=0.0):
    """Times at which positive - negative crosses zero in one direction."""
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    return crossings(time, difference, 0.0, direction, hysteresis)


def edge_count_error(edges, expected, start=None, stop=None):
    """Edges found in [start, stop] less those expected (negative: missing)."""
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    return len(edges) - int(expected)


def mean_period(rises):
    """Mean period from rising-edge times."""
    rises = _sorted_edges(rises, "rising")
    if len(rises) < 2:
        raise WaveformError("at least 2 rising edges are needed for a period")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def frequency(rises):
    """Clock frequency from rising-edge times."""
    return 1.0 / mean_period(rises)


# =============================================================================
# Duty cycle and pulse widths
# =============================================================================

def _merge(rises, falls):
    """Merge rising and falling edges, checking that they alternate."""
    rises = _sorted_edges(rises, "rising")
    falls = _sorted_edges(falls, "falling")
    times = np.concatenate([rises, falls])
    directions = np.concatenate([np.ones(len(rises), int), -np.ones(len(falls), int)])
    order = np.argsort(times, kind="stable")
    times, directions = times[order], directions[order]
    if (np.diff(times) <= 0).any() or (directions[1:] == directions[:-1]).any():
        raise WaveformError("rising and falling edges do not alternate")
    return times, directions


def pulse_widths(rises, falls):
    """Widths of whole high pulses and whole low pulses."""
    times, directions = _merge(rises, falls)
    widths = np.diff(times)
    high = widths[directions[:-1] == 1]
    low = widths[directions[:-1] == -1]
    return high, low


def duty_cycles(rises, falls):
    """Duty cycle of each whole cycle, from one rising edge to the next."""
    times, directions = _merge(rises, falls)
    start = np.flatnonzero(directions == 1)
    start = start[start + 2 < len(times)]
    high = times[start + 1] - times[start]
    period = times[start + 2] - times[start]
    if len(period) == 0:
        raise WaveformError("no whole cycle between the edges")
    return high / period


def mean_duty(rises, falls):
    """Mean of the per-cycle duty cycles."""
    return float(np.mean(duty_cycles(rises, falls)))


def short_pulse_count(rises, falls, period, fraction=0.4):
    """Count of high or low pulses shorter than fraction x period."""
    high, low = pulse_widths(rises, falls)
    limit = fraction * period
    return int(np.count_nonzero(high < limit) + np.count_nonzero(low < limit))


# =============================================================================
# Quadrature
# =============================================================================

@dataclass
class Quadrature:
    spacings: np.ndarray   # per cycle: I->Q, Q->Ib, Ib->Qb, Qb->I
    periods: np.ndarray    # per cycle, from I

    @property
    def errors(self):
        """Spacings less T/4, per cycle."""
        return self.spacings - self.periods[:, None] / 4

    @property
    def worst_error(self):
        """Largest absolute spacing error over every cycle and phase pair."""
        return float(np.max(np.abs(self.errors)))

    @property
    def iq_error(self):
        """Mean signed I-to-Q spacing error (positive: Q late)."""
        return float(np.mean(self.errors[:, 0]))


def quadrature(i, q, ib, qb):
    """Spacings of the four phases from their rising-edge times.

    Each I edge that has a following I edge opens one cycle, which must hold
    exactly one Q, Ib and Qb edge, in that order. Edges of other phases before
    the first I edge are ignored.
    """
    i = _sorted_edges(i, "I")
    phases = {"Q": _sorted_edges(q, "Q"), "Ib": _sorted_edges(ib, "Ib"),
              "Qb": _sorted_edges(qb, "Qb")}
    if len(i) < 2:
        raise WaveformError("at least 2 I edges are needed for one cycle")

    # one edge of each phase inside every I cycle
    starts, ends = i[:-1], i[1:]
    times = [starts]
    for name, edges in phases.items():
        counts = (np.searchsorted(edges, ends, side="left")
                  - np.searchsorted(edges, starts, side="right"))
        bad = np.flatnonzero(counts != 1)
        if len(bad):
            cycle = bad[0]
            raise WaveformError(f"{counts[cycle]} {name} edges in the I cycle at "
                                f"{starts[cycle]:.6e} s (1 expected)")
        times.append(edges[np.searchsorted(edges, starts, side="right")])
    times.append(ends)

    # phase order
    times = np.column_stack(times)
    spacings = np.diff(times, axis=1)
    if (spacings <= 0).any():
        cycle = int(np.flatnonzero((spacings <= 0).any(axis=1))[0])
        raise WaveformError(f"phases out of order (I, Q, Ib, Qb expected) in the I cycle "
                            f"at {starts[cycle]:.6e} s")
    return Quadrature(spacings=spacings, periods=ends - starts)
