#!/usr/bin/env python3
# =============================================================================
# chain.py: output range, adjuster reach, step and monotonicity
# =============================================================================
"""Clock chain testbench of AZUQ at one corner (specification row 1).

Run by signoff as a command bench (signoff sim signoff/azuq.toml chain).
"""

import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from azuq import deck, measure, ngspice  # noqa: E402

# -----------------------------------------------------------------------------
# Operating points
# -----------------------------------------------------------------------------
BANDS        = {"3g2": 3.2e9, "6g4": 6.4e9}
CASE_DUTIES  = (0.45, 0.55)
SWEEP_DUTY   = 0.50
BUDGET_PS    = 22.1             # skew the adjuster must absorb (architecture, section 4)
REACH_PS     = 20.0             # reach that picks the range of the adjuster_range row
FINEST       = 3
RANGES       = (3, 2, 1, 0)     # finest first
MAGNITUDES   = 63

# -----------------------------------------------------------------------------
# Sources, loads and solver
# -----------------------------------------------------------------------------
EDGE         = 12e-12           # 10-90 input edge, a 15 ps ramp
SOURCE_OHM   = 50.0
FIRST_RISE   = 100e-12          # input rising edge of sample 0, at mid-swing
BIT_EDGE     = 20e-12           # code and range bits, as the logic bridge
PHASE_LOAD   = 3e-15            # on each converter output
TRIM_MID     = 8
STEP         = 1e-12            # largest time step

# -----------------------------------------------------------------------------
# Code stepping
# -----------------------------------------------------------------------------
# Every run steps the code inside one transient. A code changes only after
# both divider toggles of the last sample of the code before, because a
# change also moves an edge of the other side that is in flight (0.02 ps at
# ff for six bits switched on). A sample counts only when both of its input
# edges come at least the settling time after the change. The times cover,
# with margin, what code-step runs holding each code for eight periods
# showed (3.2 GHz at tt, ss and ff, 6.4 GHz at tt and ss).
# A switch turns off through the 1.5 uA limiter of its driver, so turning
# off is slow, and d5 off includes a side change, which releases a whole
# bank. Each sweep takes two more samples after the first change of every
# kind on each side and fails if the code still moved.
TOGGLES_DONE   = 110e-12        # after the input fall; 89 ps seen at ss, s = -63, converters on
TOGGLE_GUARD   = 5e-12
SETTLE_ON      = (0.04e-9, 0.06e-9, 0.10e-9, 0.17e-9, 0.20e-9, 0.40e-9)
SETTLE_OFF     = (0.20e-9, 0.25e-9, 0.40e-9, 0.60e-9, 1.00e-9, 2.20e-9)
SETTLE_RANGE   = 0.30e-9
SETTLE_START   = 1.50e-9        # bias, divider and converters from the supply ramp
SETTLE_LIMIT   = 0.03e-12       # allowed move of a checked code over two periods

# A divider toggle belongs to the input edge before it by at least this much.
# No toggle follows its input edge sooner (37 ps at ff), and no code can
# delay a clock edge past the input's high time, so no toggle lands a whole
# period late.
WINDOW_DELAY   = 25e-12

# The sweeps run on the divider alone and screen. Every code that misses
# there or belongs to a step under SCREEN_STEP, and s = 0 and the two ends,
# are read again with the four converters on the divider, and those readings
# decide. With the converters on, the tt sweeps moved no step by over
# 0.04 ps and the d5 carry steps at ff and ss, 6.4 GHz, by under 0.05 ps.
# At ss the divider alone toggles twice a period for s below -60 at 3.2 GHz,
# where the loaded divider still divides.
SCREEN_STEP    = 0.15e-12

DIVIDER_VECTORS   = ["v(ip)", "v(in)", "v(qp)", "v(qn)"]
CONVERTER_VECTORS = ["v(ph_i)", "v(ph_q)", "v(ph_ib)", "v(ph_qb)"]
PHASES            = ["i", "q", "ib", "qb"]


class ChainError(RuntimeError):
    """A run or a reading that the bench cannot use."""


# =============================================================================
# Code schedule
# =============================================================================

@dataclass
class Slot:
    code: int                   # adjuster value s; s > 0 loads the ckn bank
    starve: int                 # starve range, 3 finest
    count: int = 1              # samples read
    change: float = 0.0         # time of the change into this slot
    first: int = 0              # first sample read
    kind: str = "start"         # change that set the wait

    @property
    def last(self):
        return self.first + self.count - 1


def banks(code):
    """Units switched onto the ckp and ckn banks for adjuster value s."""
    return {"p": -code if code < 0 else 0, "n": code if code > 0 else 0}


def transition(old, new):
    """Settling time and kind of the change from old to new."""
    settle, kind = 0.0, "none"
    if old.starve != new.starve:
        settle, kind = SETTLE_RANGE, "range"
    before, after = banks(old.code), banks(new.code)
    for side in ("p", "n"):
        for bit in range(6):
            was, now = (before[side] >> bit) & 1, (after[side] >> bit) & 1
            wait = 0.0 if was == now else (SETTLE_ON if now else SETTLE_OFF)[bit]
            if wait > settle:
                settle, kind = wait, f"{'on' if now else 'off'}{bit}"
    return settle, kind


def input_rise(index, period):
    return FIRST_RISE + index * period


def plan(slots, period, duty):
    """Set the change time and samples of each slot, and return the stop time."""
    start = slots[0]
    start.change, start.kind = 0.0, "start"
    start.first = max(0, math.ceil((SETTLE_START - FIRST_RISE) / period))
    for old, new in zip(slots, slots[1:]):
        settle, new.kind = transition(old, new)
        new.change = input_rise(old.last, period) + duty * period + TOGGLES_DONE
        new.first = max(old.last + 1, math.ceil((new.change + settle - FIRST_RISE) / period))
    return input_rise(slots[-1].last, period) + duty * period + period


def sweep_slots(starve):
    """Start at s = 0, the ckp side upwards in magnitude, then the ckn side.

    Rising magnitudes turn bits off only at carries. The first change of
    each kind on each side gets two more samples for the settling check.
    """
    slots = [Slot(0, starve, count=3)]
    for sign in (-1, 1):
        seen = set()
        for magnitude in range(1, MAGNITUDES + 1):
            slot = Slot(sign * magnitude, starve)
            _, kind = transition(slots[-1], slot)
            if kind not in seen:
                seen.add(kind)
                slot.count = 3
            slots.append(slot)
    return slots


def bit_sources(slots, vdd):
    """PWL sources for d0..d6, r0 and r1 following the slots."""
    codes = [deck.signed_to_code(slot.code) for slot in slots]
    levels = {name: [(code >> bit) & 1 for code in codes] for bit, name in enumerate(deck.CODE_BITS)}
    for bit, name in enumerate(deck.RANGE_BITS):
        levels[name] = [(slot.starve >> bit) & 1 for slot in slots]
    lines = []
    for name, values in levels.items():
        points = [f"0 {values[0] * vdd:g}"]
        for slot, before, after in zip(slots[1:], values, values[1:]):
            if before != after:
                points.append(f"{slot.change:.9g} {before * vdd:g}")
                points.append(f"{slot.change + BIT_EDGE:.9g} {after * vdd:g}")
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


# =============================================================================
# Readings
# =============================================================================

def toggles(time, positive, negative, hysteresis):
    """Zero crossings of positive - negative, with +1 for rising and -1 for falling."""
    rises = measure.differential_crossings(time, positive, negative, "rise", hysteresis)
    falls = measure.differential_crossings(time, positive, negative, "fall", hysteresis)
    times = np.concatenate([rises, falls])
    directions = np.concatenate([np.ones(len(rises), int), -np.ones(len(falls), int)])
    order = np.argsort(times)
    return times[order], directions[order]


@dataclass
class Samples:
    spacing: np.ndarray         # I toggle to Q toggle, NaN where the divider misses
    polarity: np.ndarray        # +1 where I rises, 0 where missed
    i_time: np.ndarray          # I toggle, NaN where missed
    q_time: np.ndarray = None   # Q toggle, NaN where missed


def period_samples(i_toggles, q_toggles, count, period, duty):
    """I-to-Q spacing of each input period.

    Sample j takes the one I toggle after input rise j and the one Q toggle
    after input fall j, each within a period from WINDOW_DELAY on. Both must
    go the same way and Q must follow I by less than a period, or the
    sample is missed (NaN): the divider has lost fin/2 or the phase order.
    """
    i_times, i_directions = i_toggles
    q_times, q_directions = q_toggles
    spacing = np.full(count, np.nan)
    polarity = np.zeros(count, int)
    i_time = np.full(count, np.nan)
    q_time = np.full(count, np.nan)
    for index in range(count):
        rise = FIRST_RISE + index * period + WINDOW_DELAY
        fall = rise + duty * period
        i_in = np.flatnonzero((i_times >= rise) & (i_times < rise + period))
        q_in = np.flatnonzero((q_times >= fall) & (q_times < fall + period))
        if len(i_in) != 1 or len(q_in) != 1:
            continue
        i_at, q_at = i_times[i_in[0]], q_times[q_in[0]]
        if i_directions[i_in[0]] != q_directions[q_in[0]] or not 0 < q_at - i_at < period:
            continue
        spacing[index] = q_at - i_at
        polarity[index] = i_directions[i_in[0]]
        i_time[index] = i_at
        q_time[index] = q_at
    return Samples(spacing, polarity, i_time, q_time)


def check_changes(slots, samples):
    """Fail if a code change came before a toggle of the last sample of the code before."""
    for old, new in zip(slots, slots[1:]):
        moments = [samples.i_time[old.last], samples.q_time[old.last]]
        if np.isnan(moments).all():
            continue
        latest = np.nanmax(moments)
        if latest > new.change - TOGGLE_GUARD:
            raise ChainError(f"code change to s = {new.code} at {new.change:.4e} s comes "
                             f"before the toggle at {latest:.4e} s that ends s = {old.code}")


def asymmetry(slots, samples):
    """Rising-type less falling-type spacing, from slots read three times.

    The divider latches leave the spacing of I rising to Q rising slightly
    apart from that of I falling to Q falling. Returns one figure for the
    ckp side (s < 0), s = 0 and the ckn side (s > 0).
    """
    found = {-1: [], 0: [], 1: []}
    for slot in slots:
        if slot.count < 3:
            continue
        values = samples.spacing[slot.first:slot.first + 3]
        if np.isnan(values).any():
            continue
        sign = samples.polarity[slot.first]
        found[int(np.sign(slot.code))].append(sign * ((values[0] + values[2]) / 2 - values[1]))
    every = found[-1] + found[0] + found[1]
    if not every:
        raise ChainError("no slot read three times with the divider running")
    overall = float(np.mean(every))
    return {side: float(np.mean(values)) if values else overall for side, values in found.items()}


@dataclass
class Reading:
    code: int
    starve: int
    spacing: float              # NaN where the divider missed fin/2 or the order
    slot: Slot = None


def slot_readings(slots, samples, label):
    """One spacing per slot, and the settling check of slots read three times.

    A slot read once gives its sample less half the latch asymmetry of its
    polarity. A slot read twice gives the mean of both, one of each polarity.
    A slot read three times gives its first sample, as a slot read once would,
    and fails the run if the third differs from it by over SETTLE_LIMIT.
    """
    skew = asymmetry(slots, samples)
    readings = []
    for slot in slots:
        values = samples.spacing[slot.first:slot.last + 1]
        if len(values) != slot.count:
            raise ChainError(f"{label}: s = {slot.code} runs past the stop time")
        if slot.count == 2:
            spacing = float(np.mean(values))
        else:
            sign = samples.polarity[slot.first]
            spacing = float(values[0] - sign * skew[int(np.sign(slot.code))] / 2)
        if slot.count == 3 and not np.isnan(values).any():
            moved = abs(values[2] - values[0])
            if moved > SETTLE_LIMIT:
                raise ChainError(f"{label}: s = {slot.code} (range {slot.starve}) moved "
                                 f"{moved * 1e12:.3f} ps after its wait for a change of kind "
                                 f"{slot.kind}, over {SETTLE_LIMIT * 1e12:.3f} ps")
        readings.append(Reading(slot.code, slot.starve, spacing, slot))
    return readings


# =============================================================================
# Figures
# =============================================================================

@dataclass
class Sweep:
    """Spacing against s over the codes of one range.

    loaded holds the codes read again with the converters on the divider,
    which stand in for the readings of spacing.
    """
    spacing: dict                                   # s -> spacing, NaN where missed
    loaded: dict = field(default_factory=dict)

    def value(self, code):
        return self.loaded[code] if code in self.loaded else self.spacing.get(code, np.nan)

    def values(self):
        return {code: self.value(code) for code in set(self.spacing) | set(self.loaded)}

    def reach_end(self, sign):
        """Farthest s on one side reached from 0 through codes read that divide."""
        end = 0
        for magnitude in range(1, MAGNITUDES + 1):
            code = sign * magnitude
            if code not in self.spacing and code not in self.loaded:
                continue
            if np.isnan(self.value(code)):
                break
            end = code
        return end

    @property
    def valid(self):
        return not np.isnan(self.value(0))

    @property
    def reaches(self):
        """Skew reach lengthening (s > 0) and shortening (s < 0) the spacing."""
        zero = self.value(0)
        return (self.value(self.reach_end(1)) - zero, zero - self.value(self.reach_end(-1)))

    @property
    def reach(self):
        """Reach on the weaker side."""
        return min(self.reaches)

    @property
    def step(self):
        """Mean step over the span of codes that divide."""
        low, high = self.reach_end(-1), self.reach_end(1)
        if high == low:
            return 0.0
        return (self.value(high) - self.value(low)) / (high - low)

    @property
    def missed(self):
        codes = set(self.spacing) | set(self.loaded)
        return sum(1 for code in codes if np.isnan(self.value(code)))

    def wrong_steps(self):
        """Adjacent pairs (s, step) whose spacing falls as s rises, or that hold a missed code.

        A pair with a code where the divider misses fin/2 or the order counts,
        with a NaN step, because its step cannot be shown to go the right way.
        A step comes from the loaded readings where both codes have one, and
        from the sweep otherwise.
        """
        found = []
        for code in range(-MAGNITUDES, MAGNITUDES):
            if code in self.loaded and code + 1 in self.loaded:
                step = self.loaded[code + 1] - self.loaded[code]
            elif np.isnan(self.value(code)) or np.isnan(self.value(code + 1)):
                step = np.nan
            else:
                step = self.spacing.get(code + 1, np.nan) - self.spacing.get(code, np.nan)
            if not step >= 0:
                found.append((code, step))
        return found

    def screened(self):
        """Codes to read again with the converters on the divider.

        s = 0, both ends, each code that misses with its neighbours, and both
        codes of each step under SCREEN_STEP.
        """
        codes = {0, -MAGNITUDES, MAGNITUDES}
        for code in range(-MAGNITUDES, MAGNITUDES + 1):
            if np.isnan(self.spacing.get(code, np.nan)):
                codes |= {code - 1, code, code + 1}
        for code in range(-MAGNITUDES, MAGNITUDES):
            step = self.spacing.get(code + 1, np.nan) - self.spacing.get(code, np.nan)
            if not step >= SCREEN_STEP:
                codes |= {code, code + 1}
        return sorted(code for code in codes if -MAGNITUDES <= code <= MAGNITUDES)

    @property
    def reversals(self):
        return len(self.wrong_steps())


def covers(step):
    """True where 63 codes of this mean step absorb the whole skew budget."""
    return MAGNITUDES * step >= BUDGET_PS * 1e-12


def range_in_use(steps):
    """Finest range whose mean step covers the budget, as calibration picks.

    steps maps range to mean step for the ranges measured, finest first.
    Falls back to the coarsest measured range when none covers.
    """
    for starve in RANGES:
        if starve in steps and covers(steps[starve]):
            return starve
    return min(steps)


def reach_range(reaches):
    """Finest range whose weaker-side reach is REACH_PS or more, else the coarsest."""
    for starve in RANGES:
        if starve in reaches and reaches[starve] >= REACH_PS * 1e-12:
            return starve
    return min(reaches)


def null_code(errors):
    """Interpolated s where the spacing error crosses zero between adjacent codes.

    errors maps s to spacing less its target. The error rises with s.
    Returns None when no two adjacent measured codes bracket zero.
    """
    codes = sorted(code for code, value in errors.items() if not np.isnan(value))
    for low, high in zip(codes, codes[1:]):
        if high == low + 1 and errors[low] <= 0 < errors[high]:
            return low + -errors[low] / (errors[high] - errors[low])
    return None


def predicted_null(shape, error_at, codes):
    """s where error_at + shape(s) - shape(codes[0]) reaches zero, along codes.

    shape maps s to a spacing that has the form of the error; codes run from
    a measured code towards the null. Returns a real s, or None when the
    error keeps its sign over codes.
    """
    base = shape[codes[0]]
    previous_code, previous = codes[0], error_at
    for code in codes[1:]:
        value = error_at + shape[code] - base
        if np.sign(value) != np.sign(previous) and value != previous:
            return previous_code + (code - previous_code) * previous / (previous - value)
        previous_code, previous = code, value
    return None


def phase_order(rises, falls, anchor, period):
    """True if one output period from anchor holds one edge of each phase in order.

    The window opens a quarter input period before anchor, which is a
    converter rising edge, and holds two input periods. It must hold one
    rising and one falling edge of every phase, and the rising edges must
    follow I, Q, Ib, Qb from any start.
    """
    start, stop = anchor - period / 4, anchor + 7 * period / 4
    first = {}
    for phase in PHASES:
        inside_rises = rises[phase][(rises[phase] >= start) & (rises[phase] < stop)]
        inside_falls = falls[phase][(falls[phase] >= start) & (falls[phase] < stop)]
        if len(inside_rises) != 1 or len(inside_falls) != 1:
            return False
        first[phase] = inside_rises[0]
    order = sorted(PHASES, key=lambda phase: first[phase])
    begin = order.index("i")
    return order[begin:] + order[:begin] == PHASES


# =============================================================================
# Runs
# =============================================================================

class Setup:
    def __init__(self):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if name not in os.environ:
                sys.exit(f"chain: {name} is not set; run through signoff "
                         f"(signoff sim signoff/azuq.toml chain --corner tt)")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.header = (f".include {os.environ['SIGNOFF_HEADER']}\n"
                       f".include {os.environ['SIGNOFF_NETLIST']}\n")
        self.runs = []


CHAIN = """\
vsup  vdd     0 {vdd}
* The divider and converter supply ramps up after the operating point,
* which does not converge with the latches powered.
vdiv  vdd_div 0 pwl(0 0 50p 0 150p {vdd})
xbias     vbn vbp vdd 0 bias
xreceiver clkin rx vdd 0 receiver
xbalun    rx bp bn vbn vdd 0 balun
xadjuster bp bn d0 d1 d2 d3 d4 d5 d6 r0 r1 ckp ckn vbn vbp vdd 0 adjuster
xdivider  ckp ckn ip in qp qn vbp vdd_div 0 divider
"""

CONVERTERS = """\
xconv_i  ip in ti0 ti1 ti2 ti3 ph_i  vdd_div 0 converter
xconv_q  qp qn tq0 tq1 tq2 tq3 ph_q  vdd_div 0 converter
xconv_ib in ip tib0 tib1 tib2 tib3 ph_ib vdd_div 0 converter
xconv_qb qn qp tqb0 tqb1 tqb2 tqb3 ph_qb vdd_div 0 converter
"""


def chain_deck(setup, title, freq, duty, slots, stop, loaded, data):
    vectors = DIVIDER_VECTORS + (CONVERTER_VECTORS if loaded else [])
    ramp = EDGE / 0.8
    parts = [title, setup.header, CHAIN,
             deck.clock_source("clkin", freq, duty, edge_s=EDGE, impedance=SOURCE_OHM,
                               delay_s=FIRST_RISE - ramp / 2),
             bit_sources(slots, setup.vdd)]
    if loaded:
        parts.append(CONVERTERS)
        for name in deck.TRIM_NAMES:
            parts.append(deck.static_bits([f"{name}{bit}" for bit in range(4)], TRIM_MID))
        parts.append("\n".join(f"cload_{phase} ph_{phase} 0 {{{PHASE_LOAD:g}*cspread}}"
                               for phase in PHASES))
    parts += [".options method=trap noopiter",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(vector[2:-1] for vector in vectors)}",
              f"tran {STEP:g} {stop:.9g} 0 {STEP:g}",
              f"wrdata {data} {' '.join(vectors)}",
              ".endc",
              ".end"]
    return "\n".join(parts) + "\n"


@dataclass
class RunResult:
    readings: list
    samples: Samples
    rises: dict = field(default_factory=dict)
    falls: dict = field(default_factory=dict)


def chain_run(setup, name, freq, duty, slots, loaded=False):
    """One transient over the slots; spacing readings and converter edges."""
    period = 1.0 / freq
    stop = plan(slots, period, duty)
    path = setup.folder / f"{name}.sp"
    data = f"{name}.txt"
    title = f"AZUQ chain {name}, {freq / 1e9:.1f} GHz at {100 * duty:.0f}% duty, {len(slots)} codes"
    path.write_text(chain_deck(setup, title, freq, duty, slots, stop, loaded, data))
    before = ngspice.cpu_seconds()
    run = ngspice.run(path, setup.folder, wrdata=data, stop_time=stop)
    spent = ngspice.cpu_seconds() - before
    setup.runs.append((name, stop, spent))
    print(f"run {name}: {stop * 1e9:.1f} ns, {spent:.0f} CPU s")

    waves = run.waves
    missing = [vector for vector in DIVIDER_VECTORS + (CONVERTER_VECTORS if loaded else [])
               if vector not in waves]
    if missing:
        raise ChainError(f"{name}: no {', '.join(missing)} in {data}")
    time = waves["time"]
    hysteresis = 0.1 * setup.vdd
    i_toggles = toggles(time, waves["v(ip)"], waves["v(in)"], hysteresis)
    q_toggles = toggles(time, waves["v(qp)"], waves["v(qn)"], hysteresis)
    samples = period_samples(i_toggles, q_toggles, slots[-1].last + 1, period, duty)
    check_changes(slots, samples)
    result = RunResult(slot_readings(slots, samples, name), samples)
    if loaded:
        for phase in PHASES:
            wave = waves[f"v(ph_{phase})"]
            result.rises[phase] = measure.crossings(time, wave, setup.vdd / 2, "rise", hysteresis)
            result.falls[phase] = measure.crossings(time, wave, setup.vdd / 2, "fall", hysteresis)
    return result


def sweep(setup, band, starve):
    """Every code of one range at 50% input duty, on the divider alone."""
    result = chain_run(setup, f"sweep_{band}_r{starve}", BANDS[band], SWEEP_DUTY,
                       sweep_slots(starve))
    return Sweep({reading.code: reading.spacing for reading in result.readings})


def confirm(setup, band, starve, found):
    """Read the screened codes of a sweep again with the converters on the divider."""
    codes = found.screened()
    slots = [Slot(0, starve, count=3)]
    slots += [Slot(code, starve, count=2) for code in sorted((code for code in codes if code < 0),
                                                             reverse=True)]
    slots += [Slot(code, starve, count=2) for code in codes if code > 0]
    result = chain_run(setup, f"confirm_{band}_r{starve}", BANDS[band], SWEEP_DUTY, slots,
                       loaded=True)
    found.loaded = {reading.code: reading.spacing for reading in result.readings}


def probe(setup, band, ranges):
    """Codes 0, -63 and +63 of each range, coarser ones after finer ones."""
    slots = []
    for index, starve in enumerate(ranges):
        codes = (0, -MAGNITUDES, MAGNITUDES) if index % 2 == 0 else (MAGNITUDES, -MAGNITUDES, 0)
        slots += [Slot(code, starve, count=2) for code in codes]
    slots[0].count = 3
    result = chain_run(setup, f"probe_{band}", BANDS[band], SWEEP_DUTY, slots)
    found = {}
    for reading in result.readings:
        found.setdefault(reading.starve, {})[reading.code] = reading.spacing
    return {starve: Sweep(values) for starve, values in found.items()}


# =============================================================================
# Range cases
# =============================================================================

@dataclass
class Case:
    band: str
    duty: float
    starve: int
    error0: float = math.nan    # spacing error at s = 0
    reach: float = math.nan     # on the side that corrects it
    trim: float = math.nan      # interpolated null
    code: int = 0               # code nearest the null
    order: bool = False         # fin/2 and phase order at that code
    runs: int = 0

    @property
    def margin(self):
        return self.reach - abs(self.error0)

    @property
    def failed(self):
        return not (self.margin >= 0 and self.order)

    @property
    def name(self):
        return f"{self.band}_{100 * self.duty:.0f}"


def case_summary(cases):
    """Range failures and the least trim margin over the cases."""
    return sum(case.failed for case in cases), min(case.margin for case in cases)


def near_codes(null, sign, rail, taken):
    """Four codes around a predicted null on one side, inside the rail."""
    base = math.floor(abs(null))
    codes = [sign * magnitude for magnitude in range(base - 1, base + 3)
             if 0 < magnitude < abs(rail)]
    return [code for code in codes if code not in taken]


def order_at(result, slot, period):
    """fin/2 and phase order on the converter outputs over the slot's two samples."""
    samples = result.samples
    span = samples.spacing[slot.first:slot.first + 2]
    if len(span) < 2 or np.isnan(span).any():
        return False
    start = samples.i_time[slot.first]
    phase = "i" if samples.polarity[slot.first] > 0 else "ib"
    edges = result.rises[phase]
    after = edges[(edges > start) & (edges < start + period)]
    if len(after) == 0:
        return False
    return phase_order(result.rises, result.falls, after[0], period)


def range_case(setup, band, duty, starve, shape):
    """Trim one input case with the converters on the divider, as calibration would.

    shape is the sweep of the range in use at 50% duty, which predicts the
    null. Each run reads s = 0, four codes around the predicted null and,
    first time, the farthest code of the correcting side that divides in the
    sweep. Two more runs may follow when the null falls outside the codes read.
    """
    period = 1.0 / BANDS[band]
    target = period / 2
    case = Case(band, duty, starve)
    curve = shape.values()
    expected = curve[0] - target + (duty - SWEEP_DUTY) * period
    sign = 1 if expected < 0 else -1
    rail = shape.reach_end(sign)
    along = [sign * magnitude for magnitude in range(0, abs(rail) + 1)]
    null = predicted_null(curve, expected, along)
    codes = near_codes(null, sign, rail, {0, rail}) if null is not None else []
    spacing, results = {}, {}
    for attempt in range(3):
        slots = [Slot(0, starve, count=3)]
        slots += [Slot(code, starve, count=2) for code in sorted(codes, key=abs)]
        if attempt == 0 and rail != 0:
            slots.append(Slot(rail, starve, count=2))
        result = chain_run(setup, f"case_{case.name}_{attempt + 1}", BANDS[band], duty, slots,
                           loaded=True)
        case.runs += 1
        for reading in result.readings:
            if reading.code == 0 and 0 in spacing:
                continue
            spacing[reading.code] = reading.spacing
            results[reading.code] = (result, reading.slot)
        errors = {code: value - target for code, value in spacing.items()}
        if np.isnan(errors[0]):
            raise ChainError(f"case {case.name}: the divider misses at s = 0")
        if np.sign(errors[0]) == sign:
            raise ChainError(f"case {case.name}: error {errors[0] * 1e12:.2f} ps at s = 0 "
                             f"needs the other side of the code")
        case.error0 = errors[0]
        case.reach = abs(spacing.get(rail, np.nan) - spacing[0]) if rail != 0 else 0.0
        beyond = not case.margin >= 0
        case.trim = null_code(errors) if not beyond else rail
        if case.trim is not None:
            break

        # null between two codes read apart: interpolate on the sweep's shape
        read = sorted(code for code, value in errors.items() if not np.isnan(value))
        below = [code for code in read if errors[code] <= 0]
        above = [code for code in read if errors[code] > 0 and below and code > max(below)]
        if not below or not above:
            raise ChainError(f"case {case.name}: no sign change of the error over {read}")
        low, high = max(below), min(above)
        null = predicted_null(curve, errors[low], list(range(low, high + 1)))
        if null is None:
            null = low + (high - low) * -errors[low] / (errors[high] - errors[low])
        codes = [code for code in range(math.floor(null) - 1, math.floor(null) + 3)
                 if low < code < high and code not in spacing]
        if not codes:
            raise ChainError(f"case {case.name}: no code left between s = {low} and {high}")
    else:
        raise ChainError(f"case {case.name}: no null within three runs, read "
                         f"{sorted(spacing)}")

    case.code = int(round(case.trim))
    result, slot = results[case.code]
    case.order = order_at(result, slot, period)
    return case


# =============================================================================
# Bench
# =============================================================================

def band_range(setup, band):
    """Range in use at one band end and its sweep, plus the probed ranges."""
    sweeps = {FINEST: sweep(setup, band, FINEST)}
    if not sweeps[FINEST].valid:
        raise ChainError(f"{band}: the divider misses at s = 0 in range {FINEST}")
    probed = {}
    if not covers(sweeps[FINEST].step):
        probed = probe(setup, band, [starve for starve in RANGES if starve != FINEST])
        steps = {FINEST: sweeps[FINEST].step}
        steps.update({starve: found.step for starve, found in probed.items() if found.valid})
        chosen = range_in_use(steps)
        if chosen != FINEST:
            sweeps[chosen] = sweep(setup, band, chosen)
    else:
        chosen = FINEST
    return chosen, sweeps, probed


def spans(codes):
    """Runs of adjacent codes, written as 'a..b'."""
    runs = []
    for code in codes:
        if runs and code == runs[-1][1] + 1:
            runs[-1][1] = code
        else:
            runs.append([code, code])
    return ", ".join(str(low) if low == high else f"{low}..{high}" for low, high in runs)


def main():
    setup = Setup()
    print(f"corner {setup.corner}")

    # ranges in use and their sweeps
    chosen, sweeps, probed = {}, {}, {}
    for band in BANDS:
        chosen[band], sweeps[band], probed[band] = band_range(setup, band)
        confirm(setup, band, chosen[band], sweeps[band][chosen[band]])

    # reach row at 3.2 GHz: finest range reaching REACH_PS
    known = dict(probed["3g2"])
    known.update(sweeps["3g2"])
    if known[FINEST].reach < REACH_PS * 1e-12 and len(known) == 1:
        known.update(probe(setup, "3g2", [starve for starve in RANGES if starve != FINEST]))
    reaches = {starve: found.reach for starve, found in known.items() if found.valid}
    reach_starve = reach_range(reaches)

    # range cases with the converters on the divider
    cases = [range_case(setup, band, duty, chosen[band], sweeps[band][chosen[band]])
             for band in BANDS for duty in CASE_DUTIES]

    # tables
    print(f"{'band':>5} {'range':>5} {'reach-':>8} {'reach+':>8} {'step':>6} {'missed':>6} "
          f"{'reversals':>9}")
    for band in BANDS:
        for starve, found in sorted(sweeps[band].items(), reverse=True):
            longer, shorter = found.reaches
            print(f"{band:>5} {starve:5d} {shorter * 1e12:8.2f} {longer * 1e12:8.2f} "
                  f"{found.step * 1e12:6.3f} {found.missed:6d} {found.reversals:9d}")
            if found.loaded:
                print(f"{'':>11} read with the converters: {spans(sorted(found.loaded))}")
            for code, step in found.wrong_steps():
                print(f"{'':>11} codes {code:3d} and {code + 1:3d}: "
                      + (f"step {step * 1e12:.3f} ps" if not np.isnan(step) else "divider misses"))
        for starve, found in sorted(probed[band].items(), reverse=True):
            if found.valid:
                longer, shorter = found.reaches
                print(f"{band:>5} {starve:5d} {shorter * 1e12:8.2f} {longer * 1e12:8.2f} "
                      f"{found.step * 1e12:6.3f}   (codes 0 and +-63 only)")
    print(f"{'case':>7} {'range':>5} {'error0':>8} {'reach':>8} {'margin':>8} {'trim s':>7} "
          f"{'code':>5} {'order':>5} {'runs':>4}")
    for case in cases:
        print(f"{case.name:>7} {case.starve:5d} {case.error0 * 1e12:8.2f} {case.reach * 1e12:8.2f} "
              f"{case.margin * 1e12:8.2f} {case.trim:7.2f} {case.code:5d} {int(case.order):5d} "
              f"{case.runs:4d}")

    # figures
    for band in BANDS:
        used = sweeps[band][chosen[band]]
        print(f"range_{band} = {chosen[band]}")
        print(f"reach_{band}_ps = {used.reach * 1e12:.3f}")
        print(f"lsb_{band}_ps = {used.step * 1e12:.4f}")
        print(f"reversals_{band} = {used.reversals}")
        print(f"missed_codes_{band} = {used.missed}")
    for case in cases:
        print(f"error0_{case.name}_ps = {case.error0 * 1e12:.3f}")
        print(f"reach_{case.name}_ps = {case.reach * 1e12:.3f}")
        print(f"margin_{case.name}_ps = {case.margin * 1e12:.3f}")
        print(f"trim_{case.name} = {case.trim:.2f}")
        print(f"order_{case.name} = {int(case.order)}")
    print(f"adjuster_range_starve = {reach_starve}")
    print(f"adjuster_range_ps = {reaches[reach_starve] * 1e12:.3f}")
    print(f"adjuster_lsb_ps = {known[reach_starve].step * 1e12:.4f}")
    print(f"adjuster_reversals = {sum(sweeps[band][chosen[band]].reversals for band in BANDS)}")
    failures, least = case_summary(cases)
    print(f"range_failures = {failures}")
    print(f"trim_margin_ps = {least * 1e12:.3f}")
    print(f"CPU {ngspice.cpu_seconds():.0f} s in all, {len(setup.runs)} runs")


if __name__ == "__main__":
    try:
        main()
    except (ChainError, ngspice.NgspiceError, measure.WaveformError) as error:
        sys.exit(f"chain: {error}")
