# =============================================================================
# __init__.py: AZUQ waveform measurement package
# =============================================================================

from azuq.measure import (
    Quadrature,
    WaveformError,
    check_waves,
    crossings,
    differential_crossings,
    duty_cycles,
    edge_count_error,
    frequency,
    mean_duty,
    mean_period,
    pulse_widths,
    quadrature,
    read_raw,
    read_wrdata,
    short_pulse_count,
)
