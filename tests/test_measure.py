# =============================================================================
# test_measure.py: waveform reader and clock measurement tests
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from azuq.measure import (WaveformError, crossings, differential_crossings, duty_cycles,
                          edge_count_error, frequency, mean_duty, mean_period, pulse_widths,
                          quadrature, read_raw, read_wrdata, short_pulse_count)

CASES = Path(__file__).parent / "cases"
PS    = 1e-12
T     = 312.5 * PS       # 3.2 GHz output period
EDGE  = 10 * PS          # 0 to 100% edge of the synthetic clocks
VDD   = 0.7


def clock(time, rises, falls, edge=EDGE, high=VDD):
    """Trapezoid clock whose edges cross high/2 at the given times."""
    points = [(time[0], 0.0 if rises[0] < falls[0] else high)]
    for moment, level in sorted([(t, high) for t in rises] + [(t, 0.0) for t in falls]):
        start = points[-1][1]
        points += [(moment - edge / 2, start), (moment + edge / 2, level)]
    points.append((time[-1], points[-1][1]))
    corner_times, levels = zip(*points)
    return np.interp(time, corner_times, levels)


def grid(stop, step=0.5 * PS):
    return np.arange(0.0, stop + step / 2, step)


# =============================================================================
# Reading
# =============================================================================

def test_wrdata_values():
    waves = read_wrdata(CASES / "wrdata_rc.txt", names=("v(in)", "v(out)"))
    assert list(waves) == ["time", "v(in)", "v(out)"]
    assert len(waves["time"]) == 21
    assert waves["time"][3] == pytest.approx(30 * PS, abs=0)
    assert waves["v(in)"][3] == pytest.approx(0.7)
    assert waves["v(out)"][4] == pytest.approx(0.531147498)


@pytest.mark.parametrize("name", ["wrdata_empty.txt", "wrdata_truncated.txt",
                                  "wrdata_missing_cell.txt", "wrdata_text_cell.txt",
                                  "wrdata_one_row.txt", "wrdata_time_repeat.txt",
                                  "wrdata_nan.txt", "wrdata_pairs.txt"])
def test_wrdata_garbled_raises(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name)


def test_wrdata_missing_vector_raises():
    with pytest.raises(WaveformError, match="v\\(q\\)"):
        read_wrdata(CASES / "wrdata_rc.txt", names=("v(out)", "v(q)"))


@pytest.mark.parametrize("name", ["raw_rc_binary.raw", "raw_rc_ascii.raw"])
def test_raw_matches_wrdata(name):
    text = read_wrdata(CASES / "wrdata_rc.txt")
    raw = read_raw(CASES / name, names=("v(in)", "v(out)"))
    for vector in text:
        assert raw[vector] == pytest.approx(text[vector], rel=1e-7, abs=1e-15)


@pytest.mark.parametrize("name", ["raw_truncated_binary.raw", "raw_short_ascii.raw",
                                  "raw_text_ascii.raw", "wrdata_empty.txt"])
def test_raw_garbled_raises(name):
    with pytest.raises(WaveformError):
        read_raw(CASES / name)


def test_raw_missing_vector_raises():
    with pytest.raises(WaveformError):
        read_raw(CASES / "raw_rc_binary.raw", names=("v(q)",))


# =============================================================================
# Edges
# =============================================================================

RISES = np.array([100.0, 300.0, 500.0]) * PS
FALLS = np.array([180.0, 380.0, 580.0]) * PS


def test_crossings_rise_and_fall():
    time = grid(700 * PS)
    wave = clock(time, RISES, FALLS)
    np.testing.assert_allclose(crossings(time, wave, VDD / 2, "rise"), RISES, atol=1e-16)
    np.testing.assert_allclose(crossings(time, wave, VDD / 2, "fall"), FALLS, atol=1e-16)


def test_crossings_off_centre_threshold():
    # 10% of VDD is reached 4 ps before mid-edge going up and 4 ps after it going down
    time = grid(700 * PS)
    wave = clock(time, RISES, FALLS)
    np.testing.assert_allclose(crossings(time, wave, 0.1 * VDD, "rise"), RISES - 4 * PS,
                               atol=1e-16)
    np.testing.assert_allclose(crossings(time, wave, 0.1 * VDD, "fall"), FALLS + 4 * PS,
                               atol=1e-16)


def test_crossings_bad_direction_raises():
    time = grid(700 * PS)
    with pytest.raises(WaveformError):
        crossings(time, clock(time, RISES, FALLS), VDD / 2, "up")


def test_hysteresis_removes_noise_edges():
    # slow 100 ps ramps with a 20 mV, 5 ps ripple cross mid-rail several times each
    time = grid(400 * PS, 0.25 * PS)
    ramp = clock(time, [100 * PS], [300 * PS], edge=100 * PS)
    wave = ramp + 0.02 * np.sin(2 * np.pi * time / (5 * PS))
    assert len(crossings(time, wave, VDD / 2, "rise")) > 1
    rises = crossings(time, wave, VDD / 2, "rise", hysteresis=0.1)
    falls = crossings(time, wave, VDD / 2, "fall", hysteresis=0.1)
    assert len(rises) == 1 and len(falls) == 1
    assert rises[0] == pytest.approx(100 * PS, abs=4 * PS)
    assert falls[0] == pytest.approx(300 * PS, abs=4 * PS)


def test_hysteresis_band_edges():
    # a runt to 0.38 V and a dip to 0.32 V both stay inside the 0.30 to 0.40 V band
    time = np.arange(7) * 10 * PS
    runt = np.array([0.0, 0.0, 0.38, 0.0, 0.0, 0.0, 0.0])
    dip = VDD - runt
    for wave in (runt, dip):
        assert len(crossings(time, wave, 0.35, "rise")) == 1
        assert len(crossings(time, wave, 0.35, "fall")) == 1
        assert len(crossings(time, wave, 0.35, "rise", hysteresis=0.1)) == 0
        assert len(crossings(time, wave, 0.35, "fall", hysteresis=0.1)) == 0


def test_hysteresis_edge_at_last_crossing():
    # crosses 0.35 V at 15, 25 and 45 ps and leaves the band only after 50 ps
    time = np.arange(7) * 10 * PS
    rising = np.array([0.0, 0.32, 0.38, 0.32, 0.32, 0.38, 0.70])
    falling = VDD - rising
    np.testing.assert_allclose(crossings(time, rising, 0.35, "rise"), [15 * PS, 45 * PS])
    np.testing.assert_allclose(crossings(time, rising, 0.35, "rise", hysteresis=0.1), [45 * PS])
    np.testing.assert_allclose(crossings(time, falling, 0.35, "fall"), [15 * PS, 45 * PS])
    np.testing.assert_allclose(crossings(time, falling, 0.35, "fall", hysteresis=0.1), [45 * PS])


def test_differential_crossings():
    # vp - vn = 0.4 sin(2 pi (t - 13.3 ps) / 200 ps)
    time = grid(500 * PS)
    phase = 2 * np.pi * (time - 13.3 * PS) / (200 * PS)
    vp = 0.35 + 0.2 * np.sin(phase)
    vn = 0.35 - 0.2 * np.sin(phase)
    rises = np.array([13.3, 213.3, 413.3]) * PS
    falls = np.array([113.3, 313.3]) * PS
    np.testing.assert_allclose(differential_crossings(time, vp, vn, "rise"), rises, atol=0.01 * PS)
    np.testing.assert_allclose(differential_crossings(time, vp, vn, "fall"), falls, atol=0.01 * PS)
    np.testing.assert_allclose(differential_crossings(time, vn, vp, "rise"), falls, atol=0.01 * PS)


def test_edge_count_error():
    edges = np.arange(5) * T
    assert edge_count_error(edges, 5) == 0
    assert edge_count_error(edges, 6) == -1
    assert edge_count_error(edges, 4) == 1
    assert edge_count_error(edges, 3, start=T / 2, stop=3.5 * T) == 0


def test_frequency_and_period():
    rises = 40 * PS + np.arange(6) * T
    assert mean_period(rises) == pytest.approx(T, abs=0)
    assert frequency(rises) == pytest.approx(3.2e9)


@pytest.mark.parametrize("rises", [[40 * PS], [], [2 * T, T, 0.0]])
def test_frequency_bad_edges_raise(rises):
    with pytest.raises(WaveformError):
        frequency(rises)


# =============================================================================
# Duty cycle and pulse widths
# =============================================================================

def test_duty_forty_percent():
    rises = np.arange(4) * T
    falls = rises + 0.4 * T
    np.testing.assert_allclose(duty_cycles(rises, falls), [0.4, 0.4, 0.4])
    assert mean_duty(rises, falls) == pytest.approx(0.4)


def test_duty_skips_partial_cycles():
    # leading fall and trailing rise-fall leave two whole cycles
    rises = np.arange(1, 4) * T
    falls = np.concatenate([[0.7 * T], rises + 0.45 * T])
    np.testing.assert_allclose(duty_cycles(rises, falls), [0.45, 0.45])


def test_duty_from_waveform():
    time = grid(4 * T)
    rises = 20 * PS + np.arange(4) * T
    falls = rises + 0.55 * T
    wave = clock(time, rises, falls)
    duty = mean_duty(crossings(time, wave, VDD / 2, "rise"), crossings(time, wave, VDD / 2, "fall"))
    assert duty == pytest.approx(0.55, abs=1e-6)


def test_duty_per_cycle_order():
    rises = np.arange(3) * T
    falls = rises + np.array([0.4, 0.6, 0.5]) * T
    np.testing.assert_allclose(duty_cycles(rises, falls), [0.4, 0.6])


@pytest.mark.parametrize("rises, falls", [
    ([0.0, 100 * PS, 300 * PS], [150 * PS, 350 * PS]),     # two rises in a row
    ([0.0, 200 * PS], [50 * PS, 100 * PS, 250 * PS]),      # two falls in a row
    ([0.0], [100 * PS]),                                   # no whole cycle
])
def test_duty_bad_edges_raise(rises, falls):
    with pytest.raises(WaveformError):
        duty_cycles(rises, falls)


def test_pulse_widths():
    rises = np.array([0.0, 300.0]) * PS
    falls = np.array([120.0, 450.0]) * PS
    high, low = pulse_widths(rises, falls)
    np.testing.assert_allclose(high, [120 * PS, 150 * PS])
    np.testing.assert_allclose(low, [180 * PS])


@pytest.mark.parametrize("glitch", [0, 2])
def test_short_pulse_count(glitch):
    widths = [0.5 * T] * 3
    widths[glitch] = 0.3 * T
    rises = np.arange(3) * T
    falls = rises + widths
    assert short_pulse_count(rises, falls, T) == 1
    assert short_pulse_count(rises, falls, T, fraction=0.25) == 0


def test_short_low_pulse_counted():
    rises = np.array([0.0, 0.6, 1.6]) * T
    falls = np.array([0.5, 1.1, 2.1]) * T
    assert short_pulse_count(rises, falls, T) == 1     # the 0.1T low pulse


# =============================================================================
# Quadrature
# =============================================================================

def phases(cycles, offsets=None, period=T):
    """Rising edges of I, Q, Ib, Qb with per-cycle offsets from ideal."""
    offsets = np.zeros((cycles + 1, 3)) if offsets is None else np.asarray(offsets)
    start = np.arange(cycles + 1) * period
    i = start
    q, ib, qb = (start + (k + 1) * period / 4 + offsets[:, k] for k in range(3))
    return i, q, ib, qb


def test_quadrature_ideal():
    result = quadrature(*phases(4))
    np.testing.assert_allclose(result.spacings, T / 4, rtol=1e-12)
    assert result.worst_error == pytest.approx(0.0, abs=1e-18)
    assert result.iq_error == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("shift", [3 * PS, -3 * PS])
def test_quadrature_iq_sign(shift):
    offsets = np.zeros((5, 3))
    offsets[:, 0] = shift
    result = quadrature(*phases(4, offsets))
    assert result.iq_error == pytest.approx(shift, rel=1e-9, abs=0)
    np.testing.assert_allclose(result.errors[:, 0], shift, rtol=1e-9)
    np.testing.assert_allclose(result.errors[:, 1], -shift, rtol=1e-9)
    assert result.worst_error == pytest.approx(3 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("offsets, worst", [
    ([1 * PS, 4 * PS, 0.0], 4 * PS),      # errors +1, +3, -4, 0 ps
    ([4 * PS, 1 * PS, 0.0], 4 * PS),      # errors +4, -3, -1, 0 ps
])
def test_quadrature_worst_within_cycle(offsets, worst):
    result = quadrature(*phases(3, [offsets] * 4))
    assert result.worst_error == pytest.approx(worst, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [(2 * PS, -5 * PS), (-5 * PS, 2 * PS)])
def test_quadrature_worst_across_cycles(order):
    offsets = np.zeros((3, 3))
    offsets[:2, 0] = order
    result = quadrature(*phases(2, offsets))
    assert result.worst_error == pytest.approx(5 * PS, rel=1e-9, abs=0)
    assert result.iq_error == pytest.approx(-1.5 * PS, rel=1e-9, abs=0)


def test_quadrature_uses_each_cycle_period():
    # 3.2 GHz then 1.6 GHz cycles, each with ideal spacing
    i = np.array([0.0, T, 3 * T])
    q, ib, qb = ([i[0] + k * T / 4, i[1] + k * T / 2] for k in (1, 2, 3))
    result = quadrature(i, q, ib, qb)
    np.testing.assert_allclose(result.periods, [T, 2 * T])
    assert result.worst_error == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("first", ["Q", "Ib", "Qb"])
def test_quadrature_any_start_phase(first):
    i, q, ib, qb = phases(5)
    edges = {"Q": q, "Ib": ib, "Qb": qb}
    edges[first] = np.concatenate([[edges[first][0] - T], edges[first]])
    result = quadrature(i, edges["Q"], edges["Ib"], edges["Qb"])
    assert result.spacings.shape == (5, 4)
    assert result.worst_error == pytest.approx(0.0, abs=1e-18)


def test_quadrature_incomplete_first_cycle():
    # Q, Ib and Qb start one cycle after I, leaving the first I cycle without them
    i, q, ib, qb = phases(5)
    with pytest.raises(WaveformError):
        quadrature(i, q[1:], ib[1:], qb[1:])
    result = quadrature(i[1:], q[1:], ib[1:], qb[1:])
    assert result.spacings.shape == (4, 4)


def test_quadrature_missing_phase_raises():
    i, q, ib, qb = phases(4)
    with pytest.raises(WaveformError, match="0 Q edges"):
        quadrature(i, np.delete(q, 2), ib, qb)


def test_quadrature_extra_edge_raises():
    i, q, ib, qb = phases(4)
    with pytest.raises(WaveformError, match="2 Qb edges"):
        quadrature(i, q, ib, np.sort(np.append(qb, qb[1] + 20 * PS)))


def test_quadrature_out_of_order_raises():
    i, q, ib, qb = phases(4)
    with pytest.raises(WaveformError, match="out of order"):
        quadrature(i, ib, q, qb)


def test_quadrature_one_cycle_needed():
    with pytest.raises(WaveformError):
        quadrature([0.0], [T / 4], [T / 2], [3 * T / 4])
