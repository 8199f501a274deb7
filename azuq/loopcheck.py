# =============================================================================
# loopcheck.py: code decode, lock judgement and supply power of loop runs
# =============================================================================

import numpy as np

from azuq.measure import WaveformError, crossings

# Adjuster code bits d0..d5 carry the magnitude and d6 the side
CODE_WIDTH = 7


def decode_code(levels, vdd):
    """Signed adjuster value s from the seven code bit levels, d0 first.

    d6 high marks a positive s, as the controller's sign-magnitude code has
    it, so s = 0 reads with d6 low.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODE_WIDTH,) or not np.isfinite(levels).all():
        raise WaveformError(f"code needs {CODE_WIDTH} finite bit levels, got {levels!r}")
    bits = [int(level > vdd / 2) for level in levels]
    magnitude = sum(bit << position for position, bit in enumerate(bits[:6]))
    return magnitude if bits[6] else -magnitude


def lock_taken(time, locked, vdd, end):
    """Time of the first lock rise before end, or None when lock is not held.

    Lock counts only when it rises before end, never falls afterwards, and
    is still high at the last sample.
    """
    level = vdd / 2
    rises = crossings(time, locked, level, "rise")
    falls = crossings(time, locked, level, "fall")
    if len(rises) == 0 or rises[0] >= end:
        return None
    if np.any(falls > rises[0]) or locked[-1] <= level:
        return None
    return float(rises[0])


def code_converged(preset, codes, lock_code, tolerance=1.0):
    """True when the code first moved toward lock_code and ends within tolerance.

    A loop that never moves, or whose first step goes away from the lock
    code, has not shown that it closes, whatever its lock flag says.
    """
    codes = list(codes)
    if not codes:
        raise WaveformError("no code read from the loop run")
    moves = [after - before for before, after in zip([preset] + codes[:-1], codes) if after != before]
    if not moves:
        return False
    toward = np.sign(moves[0]) == np.sign(lock_code - preset)
    return bool(toward and abs(codes[-1] - lock_code) <= tolerance)


def supply_power(time, branch_current, vdd, start, stop):
    """Mean power drawn from a supply source between start and stop, watts.

    ngspice gives a source's branch current flowing into its positive node,
    so a supply that delivers power reads negative. A mean that shows the
    supply taking power in means a reversed or wrong probe and is refused.
    """
    time = np.asarray(time, dtype=float)
    branch_current = np.asarray(branch_current, dtype=float)
    if not stop > start:
        raise WaveformError(f"power window {start:.4g} to {stop:.4g} s is empty")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise WaveformError("fewer than two samples inside the power window")
    current = -np.trapezoid(branch_current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    if not current > 0:
        raise WaveformError(f"supply delivers {current:.4g} A, not a positive current")
    return current * vdd
