# =============================================================================
# quadcheck.py: pin spacing, duty and seed statistics
# =============================================================================

import numpy as np

from azuq.measure import WaveformError, duty_cycles, quadrature

PHASES = ("i", "q", "ib", "qb")


def spacing_errors(rises):
    """Worst absolute error of each spacing (I-Q, Q-Ib, Ib-Qb, Qb-I) in seconds."""
    missing = [phase for phase in PHASES if phase not in rises]
    if missing:
        raise WaveformError(f"no rising edges for {', '.join(missing)}")
    result = quadrature(*(rises[phase] for phase in PHASES))
    return np.max(np.abs(result.errors), axis=0)


def duty_errors(rises, falls):
    """Worst absolute duty error of each pin, in percent of the period."""
    errors = {}
    for phase in PHASES:
        if phase not in rises or phase not in falls:
            raise WaveformError(f"no edges for {phase}")
        errors[phase] = float(np.max(np.abs(duty_cycles(rises[phase], falls[phase]) - 0.5))) * 100
    return errors


def seed_statistic(values):
    """Larger of the worst seed and mean plus three sigma, over at least 2 seeds."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise WaveformError("at least 2 seed values are needed")
    if not np.isfinite(values).all():
        raise WaveformError("NaN or infinity among the seed values")
    values = np.abs(values)
    return float(max(values.max(), values.mean() + 3 * values.std(ddof=1)))
