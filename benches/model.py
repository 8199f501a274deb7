#!/usr/bin/env python3
# =============================================================================
# model.py: block fits at one corner for the loop model
# =============================================================================
"""Measures the loop model's gains from block runs and prints its timings.

Run by signoff as the command bench "model" (make bench B=model C=tt). With
--check, as the bench "model_check", it goes on to the settling run after a
50 to 54% input duty step and compares it with the model.
"""

import argparse
import dataclasses
import datetime
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from azuq import deck, measure, model, ngspice, settling  # noqa: E402
from azuq.measure import WaveformError, window_average  # noqa: E402

# -----------------------------------------------------------------------------
# Operating points
# -----------------------------------------------------------------------------
# Figures are named by output frequency: 1g6 runs a 3.2 GHz input, 3g2 a 6.4 GHz one.
INPUT_HZ = {"1g6": 3.2e9, "3g2": 6.4e9}
STEP = 1e-12                    # largest time step of every edge-timing run
SLOW_STEP = 2e-12               # average step responses, which time no edge
SUPPLY_RAMP = 100e-12
BIT_EDGE = 20e-12

# adjuster staircase
RANGES = (3, 2, 1, 0)           # finest first, so a range that swallows the pulse runs last
# The finest range, which calibration takes at every corner so far, is read at
# five codes. The coarse ranges get three, to hold the bench's CPU.
CODES = {3: (0, 8, -8, 16, -16), 2: (0, 16, -16), 1: (0, 16, -16), 0: (0, 16, -16)}
FIRST_SLOT = {"1g6": 14e-9,     # from zero: bias, balun and divider start, range 3 at s = 0
              "3g2": 8 / 6.4e9}
CODE_PERIODS = {"1g6": 4, "3g2": 6}
RANGE_PERIODS = {"1g6": 6, "3g2": 9}
READ_PERIODS = 2
SETTLED_PS = 0.1                # largest change between the two read periods, range 3
DIVIDER_PERIODS = 5             # divider outputs checked over the last five input periods
STEADY_PERIOD = 0.01            # divider running: every later output period within 1%
BIAS_BAND = 1e-3                # vbn within 1 mV of its settled level

# converter
TRIM_MID = 8
TRIM_ENDS = (0, 15, 15, 0)      # I, Q, Ib, Qb in the second slot
CONVERTER_WARM_UP = 0.5e-9
TRIM_DELAY = 0.1e-9             # trim bits through their buffers
SETTLED_DUTY = 0.0005           # largest duty change between the two read cycles

# detector
DETECTOR_SHIFT = 3e-12          # Q moved by +-3 ps about exact quadrature
DETECTOR_WARM_UP = 2
DETECTOR_READ = 4

# comparator
# The reset phase is the product's shortest, half of a 100 MHz update clock.
# Each decision pulls the next one the other way, by more than 2 mV after a
# 0.5 ns reset and by 0.3 to 0.5 mV after 5 ns (tt), so the clock is not sped
# up. The evaluation phase is cut to 1 ns, which gave the same decisions as
# 5 ns where each test level followed a forced decision.
COMPARATOR_RESET = 5e-9
COMPARATOR_EVALUATE = 1e-9
FORCE = 3e-3                    # input difference that sets the previous decision
OFFSET_LEVELS = (-1.0e-3, -0.5e-3, 0.0, 0.5e-3, 1.0e-3)
RAMP_LEVELS = tuple(step * 2e-3 for step in range(-16, 17))   # -32 to +32 mV

# averages
AVERAGE_WINDOW = 10e-9          # one update cycle at 100 MHz
AVERAGE_STEP = 0.1
UPDATE_HZ = 100e6

# update divider
# The divider is clocked as I is at 3.2 GHz output, its fastest. The run
# holds four half periods of the largest division it can read, and a few
# input periods more, so that two whole half periods follow the first,
# uncertain one from uic.
DIVISION_LIMIT = 128
DIVIDER_EDGE = 15e-12


class BenchError(RuntimeError):
    """A block run that cannot give its figure."""


class SwallowedPulse(WaveformError):
    """A clock whose edges are missing or doubled inside a read window."""


# =============================================================================
# Fits
# =============================================================================

def paired_spacings(first, second, start, stop, period, count):
    """Spacings from each of the last count edges of first to the next edge of second.

    Only pairs wholly inside [start, stop) count. Both edge lists must repeat
    at period (within 20%) inside the window, or the pulse is taken as
    swallowed.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if not (np.isfinite(first).all() and np.isfinite(second).all()):
        raise WaveformError("edge times must be finite")
    if not 0 < period < stop - start:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s holds no period of {period:.4g} s")
    for label, edges in (("first", first), ("second", second)):
        inside = edges[(edges >= start) & (edges < stop)]
        if len(inside) < 2 or np.any(np.abs(np.diff(inside) / period - 1) > 0.2):
            raise SwallowedPulse(f"{label} clock does not repeat at {period * 1e12:.2f} ps "
                                 f"between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    pairs = []
    for index, edge in enumerate(first):
        if edge < start:
            continue
        later = second[second > edge]
        bound = first[index + 1] if index + 1 < len(first) else np.inf
        if len(later) == 0 or later[0] >= min(bound, stop):
            continue
        pairs.append(later[0] - edge)
    if len(pairs) < count:
        raise SwallowedPulse(f"{len(pairs)} edge pairs between {start * 1e9:.4f} and "
                             f"{stop * 1e9:.4f} ns, {count} needed")
    return np.array(pairs[-count:])


def settled_mean(readings, tolerance, label):
    """Mean of readings that agree within tolerance."""
    readings = np.asarray(readings, dtype=float)
    if readings.size == 0 or not np.isfinite(readings).all():
        raise WaveformError(f"{label}: no finite readings")
    if readings.max() - readings.min() > tolerance:
        raise BenchError(f"{label}: not settled, readings {readings}")
    return float(readings.mean())


def settled_ps(rng):
    """Settling tolerance of a range, about a fifth of its LSB.

    The bank switches turn off along a slow ramp, and the tail of that ramp
    moves the edge in proportion to the range's step.
    """
    if rng not in (0, 1, 2, 3):
        raise ValueError(f"starve range {rng} is not 0 to 3")
    return SETTLED_PS * 2 ** (3 - rng)


def fit_step(values, spacings):
    """Adjuster step, ps per LSB, from spacings (ps) at adjuster values s.

    The spacings must rise strictly with s, because s > 0 lengthens the
    ckp-to-ckn spacing.
    """
    values = np.asarray(values, dtype=float)
    spacings = np.asarray(spacings, dtype=float)
    if values.shape != spacings.shape or values.ndim != 1:
        raise WaveformError("values and spacings must be 1-D and of equal length")
    if len(set(values)) < 3 or not np.isfinite(spacings).all():
        raise WaveformError("a step fit needs three distinct codes with finite spacings")
    order = np.argsort(values)
    if np.any(np.diff(spacings[order]) <= 0):
        raise BenchError(f"spacing does not rise with s: {dict(zip(values, spacings))}")
    slope, _ = np.polyfit(values, spacings, 1)
    return float(slope)


def range_steps(readings):
    """Step of each range whose every code was read, None for the others.

    readings maps range -> {s: spacing in ps, or None where the pulse was
    swallowed}.
    """
    steps = {}
    for rng, spacings in readings.items():
        if not spacings or any(spacing is None for spacing in spacings.values()):
            steps[rng] = None
            continue
        values = sorted(spacings)
        steps[rng] = fit_step(values, [spacings[value] for value in values])
    return steps


def settle_time(time, wave, final, period, band):
    """End of the first period from which every period's mean of wave is within final +- band.

    Means over whole periods, counted from the first sample, keep the clock
    ripple out of the judgement. The answer is late by up to one period.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or len(time) < 2 or not np.isfinite(wave).all():
        raise WaveformError("settle time needs matching finite time and wave arrays")
    count = int((time[-1] - time[0]) / period)
    if count < 2:
        raise WaveformError(f"fewer than two periods of {period * 1e12:.1f} ps in the wave")
    starts = time[0] + period * np.arange(count)
    ends = np.minimum(starts + period, time[-1])
    means = np.array([window_average(time, wave, start, end) for start, end in zip(starts, ends)])
    outside = np.flatnonzero(np.abs(means - final) > band)
    if len(outside) == 0:
        return float(time[0])
    if outside[-1] == count - 1:
        raise BenchError(f"mean {means[-1]:.5g} over the last period is outside "
                         f"{final:.5g} +- {band:.3g}")
    return float(ends[outside[-1] + 1])


def steady_from(rises, period, tolerance):
    """First rising edge after which every period is within tolerance of period."""
    rises = np.asarray(rises, dtype=float)
    if len(rises) < 3 or not np.isfinite(rises).all():
        raise WaveformError(f"{len(rises)} rising edges, at least 3 needed")
    wrong = np.flatnonzero(np.abs(np.diff(rises) / period - 1) > tolerance)
    if len(wrong) and wrong[-1] >= len(rises) - 2:
        raise BenchError("the last period is off, so the divider is not steady")
    return float(rises[wrong[-1] + 1] if len(wrong) else rises[0])


def detector_gain(difference_plus, difference_minus, shift):
    """XOR less XNOR per second of spacing error, and the error that reads zero."""
    if not shift > 0:
        raise ValueError("shift must be positive")
    gain = (difference_plus - difference_minus) / (2 * shift)
    if not gain > 0:
        raise BenchError(f"XOR less XNOR falls with spacing: {difference_minus:.5g} V at "
                         f"-{shift:.3g} s, {difference_plus:.5g} V at +{shift:.3g} s")
    return gain, -(difference_plus + difference_minus) / (2 * gain)


def duty_reading(rises, falls, start, stop, cycles, tolerance, label):
    """Mean duty of the last cycles that rise after start and fall before stop.

    Only the falling edge moves with the trim, so a cycle belongs to a trim
    setting when both of its edges do. Its next rise may come later.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    duties = []
    for rise, following in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > rise) & (falls < following)]
        if len(inside) != 1:
            raise WaveformError(f"{label}: {len(inside)} falling edges in the cycle from "
                                f"{rise * 1e9:.4f} ns")
        if rise >= start and inside[0] <= stop:
            duties.append((inside[0] - rise) / (following - rise))
    if len(duties) < cycles:
        raise WaveformError(f"{label}: {len(duties)} whole cycles, {cycles} needed")
    return settled_mean(duties[-cycles:], tolerance, label)


def trim_step(duty_mid, duty_ends, codes):
    """Mean duty change per trim LSB over the converters."""
    slopes = [(end - mid) / (code - TRIM_MID)
              for mid, end, code in zip(duty_mid, duty_ends, codes, strict=True)]
    step = float(np.mean(slopes))
    if not step > 0 or any(slope <= 0 for slope in slopes):
        raise BenchError(f"duty does not rise with the trim code: {slopes}")
    return step


def first_turn(levels, decisions):
    """Levels either side of the first change of decision, lower one first.

    Ascending levels must start with a low decision and descending ones
    with a high one. Decisions after the change are not read, because each
    of them follows a decision of the other side.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.shape != decisions.shape or levels.ndim != 1 or len(levels) < 2:
        raise WaveformError("one decision per level, at least two levels")
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise WaveformError("levels must be strictly ascending or descending")
    ascending = steps[0] > 0
    if decisions[0] == ascending:
        raise BenchError(f"the first decision at {levels[0] * 1e3:.3g} mV is already "
                         f"{'high' if ascending else 'low'}")
    turns = np.flatnonzero(decisions != decisions[0])
    if len(turns) == 0:
        raise BenchError(f"no change of decision from {levels[0] * 1e3:.3g} to "
                         f"{levels[-1] * 1e3:.3g} mV")
    pair = sorted((float(levels[turns[0] - 1]), float(levels[turns[0]])))
    return pair[0], pair[1]


def offset_sequence(force=FORCE, levels=OFFSET_LEVELS, centre=0.0):
    """Input differences of the search: up from a low decision, then down from a high one."""
    levels = [centre + level for level in levels]
    return [centre - force, *levels, centre + force, *levels[::-1], centre - force]


def find_offset(decide):
    """Offset, decision memory and resolution, through decide(levels) -> decisions.

    The fine search reaches +-1 mV. Where it finds no turn, a 2 mV ramp from
    -32 to +32 mV brackets the threshold first, and the fine search is
    repeated around the middle of that bracket.
    """
    sequence = offset_sequence()
    try:
        return comparator_thresholds(sequence, decide(sequence))
    except BenchError as error:
        print(f"comparator threshold outside +-1 mV ({error}), ramp from "
              f"{RAMP_LEVELS[0] * 1e3:.0f} to {RAMP_LEVELS[-1] * 1e3:.0f} mV")
    low, high = first_turn(RAMP_LEVELS, decide(list(RAMP_LEVELS)))
    sequence = offset_sequence(centre=(low + high) / 2)
    return comparator_thresholds(sequence, decide(sequence))


def comparator_thresholds(sequence, decisions):
    """Offset, decision memory and resolution from the search's decisions.

    The threshold after a low decision comes from the rising half, the one
    after a high decision from the falling half. The offset is their mean and
    the memory half their difference, positive when a decision favours the
    opposite one next.
    """
    if len(sequence) != len(decisions) or len(sequence) % 2 == 0 or len(sequence) < 5:
        raise WaveformError(f"{len(decisions)} decisions for {len(sequence)} levels")
    middle = len(sequence) // 2
    after_low = first_turn(sequence[:middle + 1], decisions[:middle + 1])
    after_high = first_turn(sequence[middle:], decisions[middle:])
    low, high = np.mean(after_low), np.mean(after_high)
    resolution = max(after_low[1] - after_low[0], after_high[1] - after_high[0]) / 2
    return float((low + high) / 2), float((high - low) / 2), float(resolution)


def two_pole_tau(time, wave, start, step, window):
    """Time constant of two equal poles fitted to a step response.

    The step of height step starts at start, and the response is fitted
    from there over window. The baseline is the wave at start.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if step == 0 or not np.isfinite(wave).all():
        raise WaveformError("step response needs a nonzero step and finite samples")
    if not (time[0] <= start and start + window <= time[-1]):
        raise WaveformError(f"window {start:.4g} to {start + window:.4g} s is outside the run")
    inside = (time > start) & (time <= start + window)
    elapsed = time[inside] - start
    response = (wave[inside] - np.interp(start, time, wave)) / step

    def residual(parameters):
        tau = parameters[0] * window
        return 1 - (1 + elapsed / tau) * np.exp(-elapsed / tau) - response

    fit = least_squares(residual, [0.1], bounds=([1e-4], [10.0]))
    tau = float(fit.x[0] * window)
    if not fit.success or not 1e-3 * window < tau < window:
        raise BenchError(f"no two-pole fit inside the {window * 1e9:.1f} ns window "
                         f"(tau {tau * 1e9:.3g} ns)")
    return tau


def slowest(times):
    """Longest of the model's times, each of which must be finite and positive."""
    times = [float(value) for value in times]
    if not times or not all(np.isfinite(value) and value > 0 for value in times):
        raise BenchError(f"the model gave times {times}")
    return max(times)


# =============================================================================
# Corner and decks
# =============================================================================

class Setup:
    def __init__(self):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if name not in os.environ:
                sys.exit(f"model: {name} is not set; run through signoff (make bench B=model C=tt)")
        self.folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.header = (f".include {os.environ['SIGNOFF_HEADER']}\n"
                       f".include {os.environ['SIGNOFF_NETLIST']}")

    def run(self, name, title, body, saved, stop, step=STEP, uic=False):
        """One transient deck, its waveforms written and checked to the end."""
        stop = float(f"{stop:.6g}")
        text = "\n".join([
            title,
            self.header,
            body,
            ".options method=trap" + (" noopiter" if not uic else ""),
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save {' '.join(saved)}",
            f"tran {step:g} {stop:.6g}{' uic' if uic else ''}",
            f"wrdata {name}.txt {' '.join(saved)}",
            ".endc",
            ".end",
        ]) + "\n"
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        run = ngspice.run(path, self.folder, wrdata=f"{name}.txt", stop_time=stop)
        missing = [node for node in saved if node.lower() not in run.waves]
        if missing:
            raise BenchError(f"{name}: vectors {missing} were not written")
        return run.waves


def pwl(ends, levels):
    """Piecewise-linear levels held until each end, with BIT_EDGE steps between."""
    points = []
    for slot, (end, level) in enumerate(zip(ends, levels, strict=True)):
        begin = 0.0 if slot == 0 else ends[slot - 1] + BIT_EDGE
        points.append(f"{begin:.6g} {level}")
        points.append(f"{end:.6g} {level}")
    return f"pwl({' '.join(points)})"


def bit_sources(names, values, ends):
    """One source a bit, bit 0 first in names, each value held until its end."""
    return "\n".join(
        f"v{name} {name} 0 " + pwl(ends, ["{vdd}" if (value >> bit) & 1 else "0"
                                          for value in values])
        for bit, name in enumerate(names))


# =============================================================================
# Adjuster: step of each range, skew and start-up
# =============================================================================

def adjuster_slots(label):
    """(range, s, end time) of each slot, the first from zero on 1g6."""
    period = 1.0 / INPUT_HZ[label]
    slots, end = [], 0.0
    for rng in RANGES:
        for code in CODES[rng]:
            if not slots:
                end = FIRST_SLOT[label]
            elif code == CODES[rng][0]:
                end += RANGE_PERIODS[label] * period
            else:
                end += CODE_PERIODS[label] * period
            slots.append((rng, code, end))
    return slots


def adjuster_run(setup, label):
    frequency = INPUT_HZ[label]
    period = 1.0 / frequency
    slots = adjuster_slots(label)
    ends = [end for _, _, end in slots]
    codes = [deck.signed_to_code(code) for _, code, _ in slots]
    ranges = [rng for rng, _, _ in slots]
    from_zero = label == "1g6"
    supply = (f"vsup vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})" if from_zero else "vsup vdd 0 {vdd}")
    body = "\n".join([
        supply,
        deck.clock_source("clkin", frequency, 0.5),
        "xbias     vbn vbp vdd 0 bias",
        "xreceiver clkin rx vdd 0 receiver",
        "xbalun    rx bp bn vbn vdd 0 balun",
        "xadjuster bp bn d0 d1 d2 d3 d4 d5 d6 r0 r1 ckp ckn vbn vbp vdd 0 adjuster",
        "xdivider  ckp ckn ip in qp qn vbp vdd 0 divider",
        bit_sources(deck.CODE_BITS, codes, ends),
        bit_sources(deck.RANGE_BITS, ranges, ends),
    ])
    title = f"model: adjuster staircase at {frequency / 1e9:.1f} GHz"
    waves = setup.run(f"adjuster_{label}", title, body,
                      ["ckp", "ckn", "ip", "in", "qp", "qn", "vbn"], ends[-1], uic=from_zero)

    # edges
    time, level = waves["time"], setup.vdd / 2
    ckp = measure.crossings(time, waves["ckp"], level, "rise", hysteresis=0.05 * setup.vdd)
    ckn = measure.crossings(time, waves["ckn"], level, "rise", hysteresis=0.05 * setup.vdd)
    i_rises = measure.differential_crossings(time, waves["ip"], waves["in"], "rise", 0.02)
    q_rises = measure.differential_crossings(time, waves["qp"], waves["qn"], "rise", 0.02)

    # spacing of each slot, with the divider still dividing
    readings = {rng: {} for rng in RANGES}
    for rng, code, end in slots:
        try:
            spacings = paired_spacings(ckp, ckn, end - (READ_PERIODS + 1) * period, end,
                                       period, READ_PERIODS)
            paired_spacings(i_rises, q_rises, end - DIVIDER_PERIODS * period, end, 2 * period, 1)
        except SwallowedPulse as error:
            print(f"{label} range {rng} at s {code:+d}: pulse swallowed ({error})")
            readings[rng][code] = None
            continue
        readings[rng][code] = 1e12 * settled_mean(spacings, settled_ps(rng) * 1e-12,
                                                  f"{label} range {rng} at s {code:+d}")
    steps = range_steps(readings)

    # I-to-Q spacing error at s = 0, range 3
    first_end = slots[0][2]
    skew = settled_mean(paired_spacings(i_rises, q_rises, first_end - 5 * period, first_end,
                                        2 * period, 2),
                        SETTLED_PS * 1e-12, f"{label} I to Q at s 0") - period / 2

    # start-up from zero: bias settled and divider steady
    start_up = None
    if from_zero:
        following = (time > first_end) & (time <= slots[len(CODES[RANGES[0]]) - 1][2])
        final = float(np.mean(waves["vbn"][following]))
        first = time <= first_end
        bias = settle_time(time[first], waves["vbn"][first], final, period, BIAS_BAND)
        divider = steady_from(i_rises[i_rises <= first_end], 2 * period, STEADY_PERIOD)
        start_up = max(bias, divider)
        print(f"{label} start-up: vbn within {BIAS_BAND * 1e3:g} mV of {final * 1e3:.1f} mV at "
              f"{bias * 1e9:.2f} ns, divider steady from {divider * 1e9:.2f} ns")

    print(f"{label} ckp to ckn spacing (ps) by range and s:")
    for rng in RANGES:
        row = "  ".join(f"{code:+d}: " + ("swallowed" if readings[rng][code] is None
                                          else f"{readings[rng][code]:.2f}")
                        for code in CODES[rng])
        print(f"  range {rng}  {row}")
    return steps, skew, start_up


# =============================================================================
# Converters: raw duty and trim step
# =============================================================================

def converter_run(setup, label):
    frequency = INPUT_HZ[label]
    period_out = 2.0 / frequency
    first_end = CONVERTER_WARM_UP + 2.5 * period_out
    ends = [first_end, first_end + 3 * period_out + TRIM_DELAY + 50e-12]
    trims = list(zip([TRIM_MID] * 4, TRIM_ENDS))
    phases = ("ph_i", "ph_q", "ph_ib", "ph_qb")
    # The divider is clocked by complementary CMOS pulses through 100 ohm and
    # every phase carries the loads of the converter testbench.
    timing = f"20p 15p 15p {1 / (2 * frequency) - 15e-12:.6g} {1 / frequency:.6g}"
    lines = [
        "vsup  vdd      0 {vdd}",
        f"vring vdd_ring 0 pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})",
        f"vckp sp 0 pulse(0 {{vdd}} {timing})",
        f"vckn sn 0 pulse({{vdd}} 0 {timing})",
        "rckp sp ckp 100",
        "rckn sn ckn 100",
        "xbias    vbn vbp vdd 0 bias",
        "xdivider ckp ckn ip in qp qn vbp vdd_ring 0 divider",
    ]
    for phase, pins, (mid, end) in zip(phases, ("ip in", "qp qn", "in ip", "qn qp"), trims):
        bits = [f"t{phase[3:]}{bit}" for bit in range(4)]
        lines.append(bit_sources(bits, [mid, end], ends))
        lines.append(f"xconv_{phase[3:]} {pins} {' '.join(bits)} {phase} vdd_ring 0 converter")
    lines += [
        "ven    en    0   {vdd}",
        "xgate  ph_i  en  0 out vdd_ring 0 gate",
        "cout   out   0   {10f*cspread}",
        "cph_i  ph_i  0   {2f*cspread}",
        "cph_ib ph_ib 0   {3f*cspread}",
        "cph_q  ph_q  0   {3f*cspread}",
        "cph_qb ph_qb 0   {3f*cspread}",
    ]
    waves = setup.run(f"converter_{label}",
                      f"model: converter duty and trim at {frequency / 2e9:.1f} GHz output",
                      "\n".join(lines), list(phases), ends[-1])

    time, level = waves["time"], setup.vdd / 2
    mid_duty, end_duty, edges = [], [], []
    for phase in phases:
        rises = measure.crossings(time, waves[phase], level, "rise", hysteresis=0.05 * setup.vdd)
        falls = measure.crossings(time, waves[phase], level, "fall", hysteresis=0.05 * setup.vdd)
        mid_duty.append(100 * duty_reading(rises, falls, CONVERTER_WARM_UP, ends[0], 2,
                                           SETTLED_DUTY, f"{label} {phase} at trim {TRIM_MID}"))
        end_duty.append(100 * duty_reading(rises, falls, ends[0] + TRIM_DELAY, ends[1], 2,
                                           SETTLED_DUTY, f"{label} {phase} at its end trim"))
        edges += settling.edge_times(time, waves[phase], setup.vdd, CONVERTER_WARM_UP, ends[0])
    return tuple(mid_duty), trim_step(mid_duty, end_duty, TRIM_ENDS), float(np.mean(edges))


# =============================================================================
# Detector, comparator, averages and ladder
# =============================================================================

def detector_run(setup, label):
    period = 2.0 / INPUT_HZ[label]
    edge = 15e-12
    high = period / 2 - edge
    stop = (DETECTOR_WARM_UP + DETECTOR_READ) * period + period / 4
    lines = [
        "vsup vdd 0 {vdd}",
        f"vi isrc 0 pulse(0 {{vdd}} 0 {edge:g} {edge:g} {high:.6g} {period:.6g})",
        "ri isrc ia 100",
    ]
    # Each average starts at the ideal mean of its input, so that the load
    # current, which lowers the gain while the averages charge, is already small.
    for name, shift in (("p", DETECTOR_SHIFT), ("m", -DETECTOR_SHIFT)):
        level = f"{{vdd*{0.5 + 2 * shift / period:.6f}}}"
        inverse = f"{{vdd*{0.5 - 2 * shift / period:.6f}}}"
        lines += [
            f"vq{name} q{name}src 0 pulse(0 {{vdd}} {period / 4 + shift:.6g} {edge:g} {edge:g} "
            f"{high:.6g} {period:.6g})",
            f"rq{name} q{name}src q{name} 100",
            f"x{name} ia q{name} x{name} xb{name} vdd 0 xor",
            f"xa{name}  x{name}  ax{name}  0 average tau=1.2n",
            f"xab{name} xb{name} axb{name} 0 average tau=1.2n",
            f".ic v(xa{name}.mid)={level} v(ax{name})={level} "
            f"v(xab{name}.mid)={inverse} v(axb{name})={inverse}",
        ]
    waves = setup.run(f"detector_{label}", f"model: XOR detector at {1e-9 / period:.1f} GHz output",
                      "\n".join(lines), ["xp", "xbp", "xm", "xbm"], stop + 20e-12)
    start = DETECTOR_WARM_UP * period + period / 4
    time = waves["time"]
    difference = {name: window_average(time, waves[f"x{name}"], start, stop)
                  - window_average(time, waves[f"xb{name}"], start, stop) for name in "pm"}
    return detector_gain(difference["p"], difference["m"], DETECTOR_SHIFT)


def comparator_decisions(setup, levels, name="comparator"):
    """Decision (True for high) at each input difference, one clock cycle each.

    The inputs come from sources through 100 ohm in place of the mux, so the
    kickback that the averages hold from one decision to the next is left out.
    """
    period = COMPARATOR_RESET + COMPARATOR_EVALUATE
    # each level changes 0.1 ns into the reset phase after the decision before it
    ends = [(index + 1) * period + 0.1e-9 for index in range(len(levels))]
    positive = [f"{{vdd/2{level / 2:+.6g}}}" for level in levels]
    negative = [f"{{vdd/2{-level / 2:+.6g}}}" for level in levels]
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        f"vclk clks 0 pulse({{vdd}} 0 {COMPARATOR_RESET:g} 20p 20p "
        f"{COMPARATOR_EVALUATE - 20e-12:g} {period:g})",
        "rclk clks clk 50",
        f"vinp inps 0 {pwl(ends, positive)}",
        f"vinn inns 0 {pwl(ends, negative)}",
        "rinp inps inp 100",
        "rinn inns inn 100",
        "xdut clk inp inn out vdd 0 comparator",
        "cload out 0 1f",
    ])
    waves = setup.run(name, "model: comparator threshold search", body,
                      ["clk", "out"], len(levels) * period)
    time = waves["time"]
    fires = measure.crossings(time, waves["clk"], setup.vdd / 2, "fall")
    if len(fires) != len(levels):
        raise BenchError(f"{len(fires)} comparator clock edges for {len(levels)} levels")
    reads = fires + COMPARATOR_EVALUATE - 30e-12
    return list(np.interp(reads, time, waves["out"]) > setup.vdd / 2)


def comparator_offset(setup):
    runs = []

    def decide(levels):
        runs.append(levels)
        decisions = comparator_decisions(setup, levels, f"comparator_{len(runs)}")
        print("comparator decisions: " + "  ".join(f"{level * 1e3:+.2f} mV {int(decision)}"
                                                   for level, decision in zip(levels, decisions)))
        return decisions

    return find_offset(decide)


def average_tau(setup, select, label):
    """Equal-pole time constant of one average driving the mux and comparator.

    The comparator fires at 100 MHz throughout, and select stays fixed, so
    the charge carried between averages at a swap or a select change is not
    in the fit.
    """
    start = 0.1e-9
    low, high = "{vdd/2}", f"{{vdd/2+{AVERAGE_STEP:g}}}"
    inputs = {"xor": "vdd_half", "xnor": "vdd_half", "avi": "vdd_half"}
    node = "xor" if select == 0 else "avi"
    inputs[node] = "step"
    period = 1.0 / UPDATE_HZ
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vhalf vdd_half 0 {vdd/2}",
        f"vstep step 0 pwl(0 {low} {start - BIT_EDGE / 2:.6g} {low} "
        f"{start + BIT_EDGE / 2:.6g} {high})",
        f"vclk clks 0 pulse({{vdd}} 0 {period / 2:g} 20p 20p {period / 2 - 20e-12:g} {period:g})",
        "rclk clks clk 50",
        f"xavx  {inputs['xor']}  avx  0 average tau=1.2n",
        f"xavxb {inputs['xnor']} avxb 0 average tau=1.2n",
        f"xavi  {inputs['avi']}  avi  0 average tau=3n",
        "xavq  vdd_half avq  0 average tau=3n",
        "xavib vdd_half avib 0 average tau=3n",
        "xavqb vdd_half avqb 0 average tau=3n",
        "xladder vmid vhi vlo vdd 0 ladder",
        deck.static_bits(deck.SELECT_BITS, select),
        "vswap swap 0 0",
        "xmux avx avxb avi avq avib avqb vmid vhi vlo s0 s1 s2 swap cmpp cmpn vdd 0 mux",
        "xcomparator clk cmpp cmpn out vdd 0 comparator",
        "cload out 0 1f",
    ])
    output = "avx" if select == 0 else "avi"
    stop = start + AVERAGE_WINDOW + 20e-12
    waves = setup.run(f"average_{label}", f"model: {label} average step into the comparator",
                      body, [output], stop, step=SLOW_STEP)
    return two_pole_tau(waves["time"], waves[output], start, AVERAGE_STEP, AVERAGE_WINDOW)


def clock_division(input_rises, output_edges):
    """Division of a toggle-flip-flop chain, from the input rising edges in
    each half period of its output, which must all agree.

    output_edges holds the output's rising and falling edges. The first half
    period after a start from uic is not counted, and edges after the last
    input edge close no half period, so at least two whole half periods must
    remain.
    """
    input_rises = np.asarray(input_rises, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    for label, edges in (("input", input_rises), ("output", output_edges)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise WaveformError(f"{label} edges must be finite and increasing")
    if input_rises.size == 0:
        raise WaveformError("no input edges")
    usable = output_edges[1:][output_edges[1:] <= input_rises[-1]]
    if usable.size < 3 or input_rises[0] > usable[0]:
        raise WaveformError(f"{max(usable.size - 1, 0)} whole output half periods inside the input, "
                            "at least 2 needed")
    counts = [int(np.count_nonzero((input_rises >= start) & (input_rises < stop)))
              for start, stop in zip(usable[:-1], usable[1:])]
    if len(set(counts)) != 1 or counts[0] < 1:
        raise WaveformError(f"output half periods hold {counts} input periods, not one division")
    return 2 * counts[0]


def update_division(setup, input_hz):
    """Division of the update divider, clocked as I is at input_hz."""
    period = 2.0 / input_hz
    high = period / 2 - DIVIDER_EDGE
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        f"vclk src 0 pulse(0 {{vdd}} 0 {DIVIDER_EDGE:g} {DIVIDER_EDGE:g} {high:.6g} {period:.6g})",
        "rsrc src in 100",
        "xdut in out vdd 0 update_divider",
        "cload out 0 3f",
    ])
    stop = (2 * DIVISION_LIMIT + 16) * period
    waves = setup.run("update_division", "model: update divider division", body,
                      ["in", "out"], stop, step=SLOW_STEP, uic=True)
    half = setup.vdd / 2
    output_edges = np.sort(np.concatenate([measure.crossings(waves["time"], waves["out"], half, way)
                                           for way in ("rise", "fall")]))
    return clock_division(measure.crossings(waves["time"], waves["in"], half, "rise"), output_edges)


def ladder_window(setup):
    path = setup.folder / "ladder.sp"
    path.write_text("\n".join([
        "model: ladder taps",
        setup.header,
        "vsup vdd 0 {vdd}",
        "xladder vmid vhi vlo vdd 0 ladder",
        ".control",
        "op",
        "let window_v = v(vhi) - v(vmid)",
        "print window_v",
        ".endc",
        ".end",
    ]) + "\n")
    run = ngspice.run(path, setup.folder, measures=["window_v"])
    return run.figures["window_v"]


# =============================================================================
# Model
# =============================================================================

@dataclass
class Fits:
    steps: dict
    skew_ps: float
    detector_gain: float
    detector_offset: float
    trim_step: float
    raw_duty: tuple
    edge_s: float


def record_gains(setup, gains):
    """Fitted gains of both frequencies, for the logic bench's record of tt."""
    records = []
    for fitted in gains:
        record = dataclasses.asdict(fitted)
        record["adjuster_step_ps"] = {str(code): step for code, step in fitted.adjuster_step_ps.items()}
        records.append(record)
    source = (f"benches/model.py through signoff sim, corner {setup.corner}, "
              f"{datetime.date.today().isoformat()}, schematic")
    (setup.folder / "gains.json").write_text(
        json.dumps({"generated_by": source, "gains": records}, indent=2) + "\n")


# =============================================================================
# Model check: settling run after an input duty step
# =============================================================================

CHECK_STEP = 2e-12              # largest time step of the fit and settling runs, as the loop bench
FIT_RUNS = 4


def fit_run(setup, folder, chain, notes, slots, number):
    """Stand-in chain with the XOR pair on transistors, one static code per slot."""
    name = f"chain_fit_{number}"
    path = folder / f"{name}.sp"
    path.write_text(settling.fit_deck(f"model check: stand-in fit and lock codes, run {number}",
                                      setup.header, chain, notes, slots, setup.vdd, CHECK_STEP,
                                      f"{name}.txt"))
    stop = float(f"{slots[-1].end:.6g}")
    run = ngspice.run(path, folder, wrdata=f"{name}.txt", stop_time=stop)
    return [settling.read_slot(run.waves, slot, chain, setup.vdd) for slot in slots]


def fit_chain(setup, folder, gains, range_code, edge_s):
    """Stand-in values that reproduce the gains, and the open-loop lock codes.

    Each run is read, and a run that misses a tolerance moves the stand-in
    values for the next one. Lock codes count only from a run that fits and
    whose readings bracket them.
    """
    target = settling.initial_chain(gains, range_code)
    notes = settling.stand_in_notes(target, range_code, edge_s)
    chain = target
    near = {duty: settling.near_codes(gains.null_s(range_code, duty))
            for duty in (settling.DUTY_BEFORE, settling.DUTY_AFTER)}
    for number in range(1, FIT_RUNS + 1):
        slots = settling.fit_slots(near[settling.DUTY_BEFORE], near[settling.DUTY_AFTER])
        readings = fit_run(setup, folder, chain, notes, slots, number)
        reading = settling.chain_reading(readings)
        misses = settling.chain_misfits(reading, target, edge_s)
        print(f"fit run {number}: step {reading.step_s * 1e12:.4f} ps, skew {reading.skew_s * 1e12:.3f} ps, "
              f"duty step {reading.duty_shift_s * 1e12:.3f} ps, duties "
              + " ".join(f"{100 * duty:.3f}" for duty in reading.duties)
              + f" %, trim {100 * reading.trim_step:.4f} %, edge {reading.edge_s * 1e12:.2f} ps, "
              f"input duty off by {100 * reading.input_error:.4f} %")

        # lock codes from the four near codes at each duty
        locks, moved = {}, False
        for group, duty in enumerate((settling.DUTY_BEFORE, settling.DUTY_AFTER)):
            near_readings = readings[4 * group:4 * group + 4]
            codes = [item.slot.s for item in near_readings]
            differences = [item.difference for item in near_readings]
            print(f"  {100 * duty:.0f}% input duty, XOR less XNOR (mV): "
                  + "  ".join(f"{code:+d}: {1e3 * value:.3f}" for code, value in zip(codes, differences)))
            locks[duty] = settling.zero_crossing(codes, differences)
            if not settling.bracketed(codes, locks[duty]):
                near[duty] = settling.near_codes(locks[duty])
                moved = True

        if not misses and not moved:
            return chain, notes, locks
        for miss in misses:
            print(f"  off: {miss}")
        if misses:
            chain = settling.corrected_chain(chain, reading, target, edge_s)
    raise BenchError(f"the stand-ins do not fit the gains, or the lock codes are not bracketed, "
                     f"after {FIT_RUNS} runs")


def settling_model(folder, preset, range_code, monitor_sel, band):
    """The controller with its presets, as the loop bench builds it, beside the duty step."""
    parameters = ["-GPRESET_VALID=1", f"-GRESET_CODE_S={preset}", f"-GRESET_RANGE={range_code}"]
    parameters += [f"-GRESET_TRIM_{phase}={TRIM_MID}" for phase in ("I", "Q", "IB", "QB")]
    parameters += [f"-GMONITOR_SEL={monitor_sel}", f"-GHOLD_CYCLES={settling.FRAME_CYCLES}",
                   f"-GSETTLE_LOW={band[0]}", f"-GSETTLE_HIGH={band[1]}",
                   f"-GSETTLE_CYCLES={settling.SETTLE_CYCLES}",
                   f"-GSTART_LIMIT={settling.START_LIMIT}", f"-GRUN_LIMIT={settling.RUN_LIMIT}"]
    sources = [settling.COSIM_SOURCE, ROOT / "benches" / "cosim" / "azuq_cosim.sv",
               *sorted((ROOT / "rtl").glob("*.sv"))]
    library, inputs_h, outputs_h = settling.build_model(folder / "cosim", "settling_cosim",
                                                        sources, parameters)
    return library, settling.model_order(outputs_h, inputs_h)


def trajectory(records, index, predicted, update_period):
    """Rows of the code trajectory, run beside model, times from the step."""
    model_codes = {int(round(time / update_period)): (code, locked)
                   for time, code, locked in zip(predicted.times_s, predicted.codes, predicted.locked)}
    rows = []
    for number, time in enumerate(records.times):
        cycle = number - index
        code, locked = model_codes.get(cycle, (None, None))
        rows.append((cycle, (time - records.times[index]) * 1e9, int(records.codes[number]),
                     int(records.locked[number]), "fast" if records.fast_gear[number] else "slow",
                     code, locked))
    return rows


def check(setup, gains, edge_s):
    folder = setup.folder / "check"
    folder.mkdir(exist_ok=True)
    range_code = gains.reaching_range()
    before = gains.null_s(range_code, settling.DUTY_BEFORE)
    after = gains.null_s(range_code, settling.DUTY_AFTER)
    preset = int(round(before))
    update_period = gains.update_period_s
    print(f"model check at {gains.input_hz / 1e9:.1f} GHz input, range {range_code}: model lock codes "
          f"{before:.2f} at 50% and {after:.2f} at 54% input duty, preset s = {preset}")

    # model
    try:
        predicted = model.duty_step(gains, range_code, gear="slow")
    except (ValueError, RuntimeError) as error:
        raise BenchError(f"the model gave no settling time: {error}") from error
    monitor = settling.step_monitor_select(gains, range_code)
    print(f"model: settled {predicted.settling_s * 1e9:.1f} ns after the step, lock held "
          f"{int(predicted.lock_hold)}, the frame before the step reads the "
          f"{'high' if monitor == model.SEL_HIGH else 'low'} monitor threshold")

    # stand-ins and open-loop lock codes
    chain, notes, locks = fit_chain(setup, folder, gains, range_code, edge_s)
    lock_before, lock_after = locks[settling.DUTY_BEFORE], locks[settling.DUTY_AFTER]
    print(f"stand-ins fitted: step {chain.step_s * 1e12:.4f} ps, skew {chain.skew_s * 1e12:.3f} ps, "
          f"output {chain.phase_resistance:.0f} ohm; open-loop lock codes {lock_before:.2f} and "
          f"{lock_after:.2f}; {ngspice.cpu_seconds():.0f} CPU s so far")

    # logic
    library, order = settling_model(folder, preset, range_code, monitor, settling.settle_band(lock_after))

    # settling run
    path = folder / "settling.sp"
    path.write_text(settling.settling_deck(setup.header, chain, notes, library, order, setup.vdd,
                                           CHECK_STEP, "settling.txt"))
    waves = settling.run_until_done(path, folder, "settling.txt")
    records = settling.update_records(waves, setup.vdd)
    print(f"settling run ended at {waves['time'][-1] * 1e9:.1f} ns after {len(records.times)} "
          f"update edges, {ngspice.cpu_seconds():.0f} CPU s so far")
    if np.any(records.ranges != range_code):
        raise BenchError(f"the range left {range_code} during the run")

    steps = measure.crossings(waves["time"], waves["step"], setup.vdd / 2, "rise")
    if len(steps) != 1:
        print("lock_hold = 0")
        raise BenchError(f"{len(steps)} duty steps: lock in the slow gear was not held for a frame "
                         f"within {settling.START_LIMIT} update edges")
    index = settling.step_edge(records, steps[0], update_period)
    if not settling.closes_frame(records, index, monitor):
        raise BenchError(f"the step at update edge {index} does not close a frame that read "
                         f"monitor select {monitor}")

    # trajectory
    rows = trajectory(records, index, predicted, update_period)
    print(f"{'cycle':>5} {'t_ns':>8} {'s':>4} {'lock':>4} {'gear':>4}   {'model_s':>7} {'model_lock':>10}")
    for cycle, time, code, locked, gear, model_code, model_locked in rows:
        model_text = (f"{model_code:7d} {int(model_locked):10d}" if model_code is not None
                      else f"{'':7} {'':10}")
        print(f"{cycle:5d} {time:8.1f} {code:4d} {locked:4d} {gear:>4}   {model_text}")
    (folder / "settling.csv").write_text(
        "cycle,t_ns,s,locked,gear,model_s,model_locked\n"
        + "".join(f"{cycle},{time:.3f},{code},{locked},{gear},"
                  f"{'' if model_code is None else model_code},"
                  f"{'' if model_locked is None else int(model_locked)}\n"
                  for cycle, time, code, locked, gear, model_code, model_locked in rows))

    # figures
    hold = settling.lock_hold(records, index, lock_before)
    print(f"lock_code_before = {lock_before:.3f}")
    print(f"lock_code_after = {lock_after:.3f}")
    print(f"model_lock_code_before = {before:.3f}")
    print(f"model_lock_code_after = {after:.3f}")
    print(f"lock_hold = {int(hold)}")
    first = index - settling.FRAME_CYCLES
    times = settling.grid_times(records.times, index, update_period)[first:]
    codes = records.codes[first:]
    try:
        settled = model.settling_time(times, codes, lock_after, settling.FRAME_CYCLES * update_period)
    except (ValueError, RuntimeError) as error:
        raise BenchError(f"the settling run did not settle: {error}") from error
    print(f"settling_ns = {settled * 1e9:.1f}")
    print(f"model_settling_ns = {predicted.settling_s * 1e9:.1f}")
    print(f"model_lock_hold = {int(predicted.lock_hold)}")
    print(f"settling_error_pct = {settling.settling_error_pct(predicted.settling_s, settled):.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="go on to the settling run and compare it with the model")
    args = parser.parse_args()
    setup = Setup()
    print(f"model bench at corner {setup.corner}, vdd {setup.vdd:g} V")

    # shared blocks
    window = ladder_window(setup)
    offset, memory, resolution = comparator_offset(setup)
    average = average_tau(setup, 0, "xor")
    phase = average_tau(setup, 1, "phase")
    division = update_division(setup, INPUT_HZ["3g2"])

    # per output frequency
    fits, start_up = {}, None
    for label in INPUT_HZ:
        steps, skew, started = adjuster_run(setup, label)
        start_up = started if started is not None else start_up
        gain, detector_offset = detector_run(setup, label)
        raw_duty, trim, edge = converter_run(setup, label)
        fits[label] = Fits(steps, skew * 1e12, gain, detector_offset, trim, raw_duty, edge)
        print(f"{label} fits done, {ngspice.cpu_seconds():.0f} CPU s so far")

    # figures
    for label, fit in fits.items():
        for rng in sorted(fit.steps):
            print(f"usable_r{rng}_{label} = {int(fit.steps[rng] is not None)}")
            if fit.steps[rng] is not None:
                print(f"step_r{rng}_{label}_ps = {fit.steps[rng]:.4f}")
        print(f"skew_{label}_ps = {fit.skew_ps:.3f}")
        print(f"detector_gain_{label}_mv_per_ps = {fit.detector_gain * 1e3 * 1e-12:.4f}")
        print(f"detector_offset_{label}_ps = {fit.detector_offset * 1e12:.3f}")
        print(f"trim_step_{label}_pct = {fit.trim_step:.4f}")
        for phase_name, duty in zip(("i", "q", "ib", "qb"), fit.raw_duty):
            print(f"raw_duty_{phase_name}_{label}_pct = {duty:.3f}")
        print(f"converter_edge_{label}_ps = {fit.edge_s * 1e12:.2f}")
    print(f"comparator_offset_mv = {offset * 1e3:.4f}")
    print(f"comparator_memory_mv = {memory * 1e3:.4f}")
    print(f"comparator_resolution_mv = {resolution * 1e3:.4f}")
    print(f"average_tau_ns = {average * 1e9:.4f}")
    print(f"phase_tau_ns = {phase * 1e9:.4f}")
    print(f"window_mv = {window * 1e3:.3f}")
    print(f"update_division = {division}")
    print(f"start_up_ns = {start_up * 1e9:.3f}")

    # model timings
    # The model takes the static offset as its dead zone. The decision memory
    # is printed above and is not part of the gains.
    try:
        gains = {label: model.Gains(
            corner=setup.corner,
            input_hz=INPUT_HZ[label],
            adjuster_step_ps=dict(fit.steps),
            skew_ps=fit.skew_ps,
            detector_gain_v_per_ps=fit.detector_gain * 1e-12,
            comparator_offset_v=abs(offset),
            trim_step_pct=fit.trim_step,
            raw_duty_pct=fit.raw_duty,
            average_tau_s=average,
            phase_tau_s=phase,
            window_v=window,
            vdd=setup.vdd,
            update_division=division,
            start_up_s=start_up,
        ) for label, fit in fits.items()}
        startup = slowest([model.startup_time(gains["1g6"])])
        relock = slowest(model.relock_time(gain) for gain in gains.values())
    except (ValueError, RuntimeError) as error:
        raise BenchError(f"the loop model gave no timings: {error}") from error
    record_gains(setup, gains.values())
    print(f"startup_us = {startup * 1e6:.4f}")
    print(f"relock_ns = {relock * 1e9:.2f}")
    print(f"CPU {ngspice.cpu_seconds():.0f} s for the fits")
    if args.check:
        check(setup, gains["3g2"], fits["3g2"].edge_s)
    print(f"CPU {ngspice.cpu_seconds():.0f} s in all, bench and ngspice runs")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, ngspice.NgspiceError, settling.SettlingError) as error:
        print(f"CPU {ngspice.cpu_seconds():.0f} s when stopped")
        sys.exit(f"model: {error}")
