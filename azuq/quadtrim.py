# =============================================================================
# quadtrim.py: detector readings and calibration search emulation
# =============================================================================

import math

import numpy as np

from azuq.measure import WaveformError, window_average

S_MIN = -63
S_MAX = 63


def interpolate(points, code):
    """Reading at code, piecewise linear through (code, reading) points.

    Beyond the codes read, the nearest segment is extended.
    """
    if len(points) < 2:
        raise WaveformError("at least 2 readings are needed to interpolate")
    codes = sorted(points)
    if len(set(codes)) != len(codes):
        raise WaveformError("repeated code among the readings")
    values = [points[key] for key in codes]
    if not all(math.isfinite(value) for value in values):
        raise WaveformError("a reading is not finite")
    if code <= codes[0]:
        low, high = 0, 1
    elif code >= codes[-1]:
        low, high = len(codes) - 2, len(codes) - 1
    else:
        high = next(index for index, value in enumerate(codes) if value >= code)
        low = high - 1
    slope = (values[high] - values[low]) / (codes[high] - codes[low])
    return values[low] + slope * (code - codes[low])


def adjuster_value(offset):
    """Adjuster value s of the search's offset-binary trial u = s + 64.

    u = 0 has no code of its own and stands for s = -63, as in the controller.
    """
    if not 0 <= offset <= 127:
        raise ValueError(f"offset code {offset} outside 0..127")
    return max(offset - 64, S_MIN)


def too_high(reading, dead_zone):
    """Decision of a chopped pair, as the controller reads it.

    With the comparator offset Vos, the first decision is reading > Vos
    and the swapped one reading > -Vos, so both agree on high only above
    |Vos|. Below that the pair is a hold or says low, and the search keeps
    the bit in both cases.
    """
    if not math.isfinite(reading) or not math.isfinite(dead_zone):
        raise WaveformError(f"reading {reading!r} against dead zone {dead_zone!r}")
    return reading > abs(dead_zone)


def search(reading, bits, dead_zone, code_of=lambda trial: trial):
    """Result of the controller's binary search on one detector reading.

    reading maps a code to the comparator input difference, which rises
    with the code. Each step sets the next bit and clears it again when the
    pair says too high. code_of turns a trial into the code that is applied.
    """
    if bits < 1:
        raise ValueError(f"a search needs one bit or more, got {bits}")
    kept = 0
    for bit in reversed(range(bits)):
        trial = kept | (1 << bit)
        if not too_high(reading(code_of(trial)), dead_zone):
            kept = trial
    return code_of(kept)


def settled_offset(time, level, start, stop, swing_limit):
    """Comparator offset from the level that a tracking loop holds, and its swing.

    Fails when the level still moves by more than swing_limit over the
    window, which means that the loop has not closed on the threshold.
    """
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    mean = window_average(time, level, start, stop)
    inside = level[(time >= start) & (time <= stop)]
    swing = float(inside.max() - inside.min())
    if swing > swing_limit:
        raise WaveformError(f"offset loop still swings {swing * 1e3:.2f} mV over its last "
                            f"window, {swing_limit * 1e3:.2f} mV allowed")
    return mean, swing
