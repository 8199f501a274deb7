#!/usr/bin/env python3
# =============================================================================
# glitch.py: output pulses and edges through code, trim and enable steps
# =============================================================================
"""Glitch testbench of AZUQ at one corner (specification row 4).

Run by signoff as a command bench (signoff sim signoff/azuq.toml glitch --corner tt).
"""

import importlib.util
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from azuq import deck, glitchcheck, measure, ngspice  # noqa: E402

SPEC = importlib.util.spec_from_file_location("chain_bench", ROOT / "benches" / "chain.py")
chain = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(chain)

# -----------------------------------------------------------------------------
# Operating points
# -----------------------------------------------------------------------------
INPUT_DUTY   = 0.50
RANGE        = chain.FINEST     # calibration takes range 3 at both band ends (read back below)
EDGE         = 12e-12           # input 10-90 edge
SOURCE_OHM   = 50.0
FIRST_RISE   = 100e-12          # input rising edge at mid-swing, origin of the phases
BIT_EDGE     = 20e-12           # code, trim and enable bits, as the logic bridge
FRACTION     = 0.4              # shortest pulse allowed, of the period

STEP         = 2e-12            # largest time step (Simulation cost, section 1.2)

# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------
# The divider, converters, retimer and gates start from a supply ramp after
# the operating point, which presets the bias. Every output is enabled from
# the start and is checked from CHECK_START on.
CHECK_START  = 2.0e-9
READ_PERIODS = 3                # held at s = -31 and +31 to read the spacing

# Each major carry is made on every eighth of the output period in each
# direction: the d5 carry of both banks and the side change at s = 0. The
# code moves between the three places while the gates are shut, as a
# preset write does. Minor carries switch at most about half the bank
# capacitance of a d5 carry and are not walked.
START_CODE   = -31
SWEEPS       = {"carry_p": (-32, -31), "side": (1, 0), "carry_n": (32, 31)}
SIDE_CODE    = 0
PHASE_COUNT  = 8

# A code step follows the last one once that has settled by the chain
# bench's settling times, and never within an input period of it. The chain
# bench allows 2.2 ns for bit 5 turning off, which covers a side change
# releasing a whole bank. After a borrow from 32 to 31 units on one bank,
# no clock edge from 1.75 ns on was more than 0.01 ps from its settled time
# (ckp bank at tt, ss and ff, ckn bank at ff, 3.2 and 6.4 GHz input).
SPACING      = 1.0              # input periods
BORROW_WAIT  = 1.8e-9

# The ckp bank moves only I and Ib and the ckn bank only Q and Qb, so the
# other two converters walk their trims while a bank's carry is swept. Each
# trim steps through every level both ways, at least 0.42 ns apart, and a
# whole number of periods and an odd number of eighths between steps walks
# the eight phases.
TRIM_LEVELS  = 16
TRIM_WAIT    = 0.42e-9
TRIMS_BESIDE = {"carry_p": ("tq", "tqb"), "carry_n": ("ti", "tib")}

# An enable edge cannot reach a pin within one period (two flip-flops on I
# come first) and has reached it 4.5 periods later (1.9 to 2.8 periods at
# tt, enable_timing bench). The edge count between those times is judged by
# transition_errors. The eight toggles land on the eight phases, and the
# run ends enabled.
ENABLE_TOGGLES = 8
LATENCY        = (1.0, 4.5)     # output periods

PHASES  = ["i", "q", "ib", "qb"]
OUTPUTS = [f"out_{phase}" for phase in PHASES]
SAVED   = OUTPUTS + ["ph_i", "ph_q"]


class GlitchError(RuntimeError):
    """A run or a reading that the bench cannot use."""


# =============================================================================
# Band ends
# =============================================================================

@dataclass(frozen=True)
class Band:
    name: str
    input_hz: float

    @property
    def input_period(self):
        return 1.0 / self.input_hz

    @property
    def period(self):
        return 2.0 / self.input_hz

    @property
    def trim_spacing(self):
        eighths = PHASE_COUNT + 1
        while eighths * self.period / PHASE_COUNT < TRIM_WAIT:
            eighths += 2
        return eighths * self.period / PHASE_COUNT


BANDS = [Band("6g4", 6.4e9), Band("3g2", 3.2e9)]


# =============================================================================
# Schedule
# =============================================================================

@dataclass
class Event:
    time: float                 # code change
    section: str
    old: int
    new: int
    phase: int                  # eighths of the output period after FIRST_RISE


@dataclass
class Schedule:
    band: Band
    code_slots: list            # chain.Slot, change times set
    trim_times: dict            # trim name -> [(time, level)]
    enable_times: list          # (time, level)
    events: list                # Event of each swept step
    read_low: tuple             # window at s = START_CODE
    read_high: tuple            # window at s = -START_CODE
    sections: list              # (name, start, stop)
    stop: float

    @property
    def anchor(self):
        """Edges before this time set each output's delay behind the input."""
        return self.read_low[1]


def settling(old, new):
    """Settling time and kind of the change from slot old to slot new."""
    settle, kind = chain.transition(old, new)
    if abs(old.code) == 32 and new.code == old.code - np.sign(old.code):
        return BORROW_WAIT, "borrow5"
    return settle, kind


def aligned(earliest, phases, period):
    """Soonest time at or after earliest on one of phases, as (time, phase).

    A phase is a whole number of eighths of the output period after FIRST_RISE.
    """
    best = None
    for phase in sorted(phases):
        offset = FIRST_RISE + phase * period / PHASE_COUNT
        turns = math.ceil((earliest - offset) / period - 1e-9)
        moment = offset + turns * period
        if best is None or moment < best[0]:
            best = (moment, phase)
    if best is None:
        raise GlitchError("no phase left to align to")
    return best


class Planner:
    """Builds one band end's schedule, event by event."""

    def __init__(self, band):
        self.band = band
        self.slots = [chain.Slot(START_CODE, RANGE)]
        self.trims = {name: [] for name in deck.TRIM_NAMES}
        self.enables, self.events, self.sections = [], [], []
        self.free = CHECK_START + READ_PERIODS * band.period
        self.settled = 0.0
        self.enable_phases = set(range(PHASE_COUNT))

    @property
    def code(self):
        return self.slots[-1].code

    def begin(self, name):
        start = CHECK_START
        if self.sections:
            last, begun, _ = self.sections[-1]
            self.sections[-1] = (last, begun, self.free)
            start = self.free
        self.sections.append((name, start, None))

    def change(self, code, moment):
        slot = chain.Slot(code, RANGE)
        slot.change = moment
        settle, slot.kind = settling(self.slots[-1], slot)
        self.slots.append(slot)
        self.settled = moment + settle
        self.free = moment + max(settle, SPACING * self.band.input_period)
        return slot

    def toggle(self, level, earliest):
        if self.enables:
            earliest = max(earliest, self.enables[-1][0] + LATENCY[1] * self.band.period)
        moment, phase = aligned(earliest, self.enable_phases, self.band.period)
        self.enable_phases.remove(phase)
        self.enables.append((moment, level))
        return moment

    def trim_walk(self, names, start):
        """Step the named trims through every level both ways from start; returns the end."""
        levels = list(range(1, TRIM_LEVELS)) + list(range(TRIM_LEVELS - 2, -1, -1))
        moment, _ = aligned(start, {0}, self.band.period)
        for level in levels:
            for name in names:
                self.trims[name].append((moment, level))
            moment += self.band.trim_spacing
        return moment

    # -------------------------------------------------------------------------
    # Parts
    # -------------------------------------------------------------------------

    def sweep(self, name):
        """Round the section's cycle PHASE_COUNT times, each step kind once on every phase."""
        self.begin(name)
        trims_done = self.free
        if name in TRIMS_BESIDE:
            trims_done = self.trim_walk(TRIMS_BESIDE[name], self.free)
        pools = {}
        for _ in range(PHASE_COUNT):
            for code in SWEEPS[name]:
                old = self.code
                if abs(code - old) != 1:
                    raise GlitchError(f"s {old} to {code} is not an adjacent step")
                pool = pools.setdefault((old, code), set(range(PHASE_COUNT)))
                moment, phase = aligned(self.free, pool, self.band.period)
                pool.remove(phase)
                self.change(code, moment)
                self.events.append(Event(moment, name, old, code, phase))
        self.free = max(self.free, trims_done)

    def jump(self, name, target):
        """Shut the gates, move the code once the shut enables have passed the retimer, reopen."""
        self.begin(name)
        period = self.band.period
        shut = self.toggle(0, max(self.free, self.settled))
        self.change(target, shut + LATENCY[1] * period)
        opened = self.toggle(1, self.settled)
        self.free = opened + LATENCY[1] * period

    def enable_cycle(self, name):
        self.begin(name)
        while len(self.enables) < ENABLE_TOGGLES:
            self.toggle(len(self.enables) % 2, self.free)
        self.free = self.enables[-1][0] + (LATENCY[1] + 1.0) * self.band.period


def schedule(band):
    plan = Planner(band)
    read_low = (CHECK_START, plan.free)

    plan.sweep("carry_p")
    plan.jump("to_side", SIDE_CODE)
    plan.sweep("side")
    plan.jump("to_n", -START_CODE)
    plan.sweep("carry_n")
    read_high = (plan.settled, plan.settled + READ_PERIODS * band.period)
    plan.enable_cycle("enable")

    stop = max(plan.free, read_high[1])
    name, start, _ = plan.sections[-1]
    plan.sections[-1] = (name, start, stop)
    return Schedule(band, plan.slots, plan.trims, plan.enables, plan.events, read_low,
                    read_high, plan.sections, stop)


# =============================================================================
# Deck
# =============================================================================

class Setup:
    def __init__(self):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if name not in os.environ:
                sys.exit(f"glitch: {name} is not set; run through signoff "
                         f"(signoff sim signoff/azuq.toml glitch --corner tt)")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.header = (f".include {os.environ['SIGNOFF_HEADER']}\n"
                       f".include {os.environ['SIGNOFF_NETLIST']}\n")


# The clock path and the gates as in blocks/azuq.sp. The detector is idle, so
# each phase carries the gate load of its XOR input (8 PMOS and 6 NMOS fins)
# and its RC average, and the update divider is replaced by its clock-input
# dummy on all four phases.
GENERATOR = """\
vsup  vdd     0 {vdd}
* The divider and everything after it start from a supply ramp after the
* operating point, which does not converge with the latches powered.
vdiv  vdd_div 0 pwl(0 0 50p 0 150p {vdd})
xbias     vbn vbp vdd 0 bias
xreceiver clkin rx vdd 0 receiver
xbalun    rx bp bn vbn vdd 0 balun
xadjuster bp bn d0 d1 d2 d3 d4 d5 d6 r0 r1 ckp ckn vbn vbp vdd 0 adjuster
xdivider  ckp ckn ip in qp qn vbp vdd_div 0 divider

xconv_i  ip in ti0 ti1 ti2 ti3 ph_i  vdd_div 0 converter
xconv_q  qp qn tq0 tq1 tq2 tq3 ph_q  vdd_div 0 converter
xconv_ib in ip tib0 tib1 tib2 tib3 ph_ib vdd_div 0 converter
xconv_qb qn qp tqb0 tqb1 tqb2 tqb3 ph_qb vdd_div 0 converter

xretimer en0 en1 en2 en3 ph_i ph_q ph_ib ph_qb ret0 ret1 ret2 ret3 vdd_div 0 retimer
xgate_i  ph_i  ret0 park out_i  vdd_div 0 gate
xgate_q  ph_q  ret1 park out_q  vdd_div 0 gate
xgate_ib ph_ib ret2 park out_ib vdd_div 0 gate
xgate_qb ph_qb ret3 park out_qb vdd_div 0 gate
vpark park 0 0

.subckt xor_input in vdd vss cw=0.15f
Npgate vdd in vdd vdd pmos_lvt l=20n nfin=8
Nngate vss in vss vss nmos_lvt l=20n nfin=6
Cwin   in  vss {cw}
.ends xor_input
"""


def detector_loads():
    lines = []
    for phase in PHASES:
        lines.append(f"xupdate_load_{phase} ph_{phase} vdd 0 update_load")
        lines.append(f"xxor_load_{phase} ph_{phase} vdd 0 xor_input")
        lines.append(f"xavg_{phase} ph_{phase} avg_{phase} 0 average tau=3n")
    return "\n".join(lines)


def level_source(name, changes, start, vdd):
    """PWL source of one logic bit, changes as (time, 0 or 1) in order."""
    points = [f"0 {start * vdd:g}"]
    level = start
    for time, new in changes:
        if new != level:
            points.append(f"{time:.9g} {level * vdd:g}")
            points.append(f"{time + BIT_EDGE:.9g} {new * vdd:g}")
            level = new
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def trim_sources(plan, vdd):
    lines = []
    for name in deck.TRIM_NAMES:
        for bit in range(4):
            changes = [(time, (level >> bit) & 1) for time, level in plan.trim_times[name]]
            lines.append(level_source(f"{name}{bit}", changes, 0, vdd))
    return "\n".join(lines)


def enable_sources(plan, vdd):
    return "\n".join(level_source(name, plan.enable_times, 1, vdd) for name in deck.ENABLE_BITS)


def glitch_deck(setup, plan, data):
    band = plan.band
    ramp = EDGE / 0.8
    parts = [f"AZUQ glitch, {band.input_hz / 1e9:.1f} GHz input, range {RANGE}, "
             f"{len(plan.code_slots) - 1} code steps",
             setup.header, GENERATOR, detector_loads(),
             deck.clock_source("clkin", band.input_hz, INPUT_DUTY, edge_s=EDGE,
                               impedance=SOURCE_OHM, delay_s=FIRST_RISE - ramp / 2),
             chain.bit_sources(plan.code_slots, setup.vdd),
             trim_sources(plan, setup.vdd),
             enable_sources(plan, setup.vdd),
             deck.output_loads(),
             ".options method=trap noopiter",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"save {' '.join(SAVED)}",
             f"tran {STEP:g} {plan.stop:.9g} 0 {STEP:g}",
             f"wrdata {data} {' '.join(f'v({name})' for name in SAVED)}",
             ".endc",
             ".end"]
    return "\n".join(parts) + "\n"


# =============================================================================
# Readings
# =============================================================================

def spacing(time, wave_i, wave_q, window, vdd, period):
    """Median I-rise to Q-rise spacing at the converters inside window."""
    hysteresis = 0.6 * vdd
    i_rises = measure.crossings(time, wave_i, vdd / 2, "rise", hysteresis)
    q_rises = measure.crossings(time, wave_q, vdd / 2, "rise", hysteresis)
    start, stop = window
    found = []
    for rise in i_rises[(i_rises >= start) & (i_rises < stop)]:
        after = q_rises[(q_rises > rise) & (q_rises < rise + period)]
        if len(after):
            found.append(after[0] - rise)
    if len(found) < READ_PERIODS - 1:
        raise GlitchError(f"only {len(found)} I-to-Q spacings in {start:.4e}..{stop:.4e} s")
    # A divider that has dropped or gained a toggle reads half a period more.
    # Its edges are counted as errors, and the spacing is still read.
    return float(np.median(np.asarray(found) % (period / 2)))


def gate_windows(plan, slots):
    """Settled windows (start, stop, enabled) and transition windows (start, stop, opening).

    Every boundary is moved to the slot edge nearest to it, so that no output
    edge and its slot fall on different sides.
    """
    period = plan.band.period
    edges = slots - plan.band.input_period / 2

    def snap(moment):
        return float(edges[np.argmin(np.abs(edges - moment))])

    settled, moving = [], []
    start, enabled = snap(CHECK_START), True
    for time, level in plan.enable_times:
        near, far = snap(time + LATENCY[0] * period), snap(time + LATENCY[1] * period)
        settled.append((start, near, enabled))
        moving.append((near, far, bool(level)))
        start, enabled = far, bool(level)
    settled.append((start, snap(plan.stop - plan.band.input_period), enabled))
    return settled, moving


@dataclass
class PhaseResult:
    glitches: glitchcheck.PhaseGlitches
    runts: int
    settled_errors: int
    transition_errors: int

    @property
    def edge_errors(self):
        return self.settled_errors + self.transition_errors


def phase_result(phase, time, wave, plan, reference, vdd):
    band = plan.band
    hysteresis = 0.6 * vdd
    rises = measure.crossings(time, wave, vdd / 2, "rise", hysteresis)
    falls = measure.crossings(time, wave, vdd / 2, "fall", hysteresis)
    rises, falls = rises[rises >= CHECK_START], falls[falls >= CHECK_START]

    # slots: the input rising edges moved by this phase's own delay
    early = np.sort(np.concatenate([rises, falls]))
    early = early[early < plan.anchor]
    slots = reference + glitchcheck.lag(early, reference, band.input_period)

    settled, moving = gate_windows(plan, slots)
    glitches = glitchcheck.phase_glitches(phase, rises, falls, band.period, slots, settled,
                                          FRACTION)
    slot_errors = glitchcheck.slot_errors(rises, falls, slots, settled)
    moved = sum(glitchcheck.transition_errors(rises, falls, slots, start, stop, opening)
                for start, stop, opening in moving)
    checked = time >= CHECK_START
    runts = glitchcheck.runt_count(time[checked], wave[checked], 0.2 * vdd, 0.8 * vdd)
    return PhaseResult(glitches, runts, slot_errors, moved), rises, falls


def event_windows(plan):
    """Each swept step with the time up to the next code change or the end of its section."""
    changes = sorted(slot.change for slot in plan.code_slots[1:])
    ends = {name: stop for name, _, stop in plan.sections}
    windows = []
    for event in plan.events:
        later = [moment for moment in changes if moment > event.time]
        stop = min(later[0], ends[event.section]) if later else ends[event.section]
        windows.append((event, event.time, stop))
    return windows


def least_after(edges, start, stop, period):
    """Shortest pulse ending in [start, stop) as (fraction, phase), over the phases that have one.

    A step that has swallowed an edge can leave a phase without a pulse in a
    short window. Its edges are counted as errors, so the table still prints.
    """
    best = (math.nan, "")
    for phase, pair in edges.items():
        try:
            fraction, _, _ = glitchcheck.least_pulse({phase: pair}, start, stop, period,
                                                     by_end=True)
        except measure.WaveformError:
            continue
        if not fraction >= best[0]:
            best = (fraction, phase)
    return best


def trim_steps(plan):
    return sum(len(steps) for steps in plan.trim_times.values())


def launch_phase(event, i_rises, period):
    """Fraction of the output period from the last I rise at the converter to the code change."""
    before = i_rises[i_rises <= event.time]
    if len(before) == 0:
        raise GlitchError(f"no I rise before the step at {event.time:.4e} s")
    return float((event.time - before[-1]) / period)


# =============================================================================
# Judgement of one run
# =============================================================================

@dataclass
class Judged:
    """Counts of one run, which add into the bench's figures."""
    name: str
    results: list               # PhaseResult in PHASES order
    sections: dict              # section -> (fraction, time, phase)
    events: list = field(default_factory=list)      # (Event, launch phase, fraction, phase)

    @property
    def short_pulses(self):
        return sum(result.glitches.short_pulses + result.runts for result in self.results)

    @property
    def runts(self):
        return sum(result.runts for result in self.results)

    @property
    def edge_errors(self):
        return sum(result.edge_errors for result in self.results)

    @property
    def least(self):
        return min(self.sections.values(), key=lambda found: found[0])


def judge(name, plan, waves, vdd):
    """Short pulses, runts and slot-by-slot edge errors of one run.

    Only the band, stop time, anchor, code changes, enable toggles, sections
    and events of plan are read, so a run driven by the co-simulated
    controller is judged the same way once those come from its own record.
    """
    band = plan.band
    time = waves["time"]
    count = math.ceil((plan.stop - FIRST_RISE) / band.input_period) + 1
    reference = FIRST_RISE + band.input_period * np.arange(count)
    results, edges = [], {}
    for phase, output in zip(PHASES, OUTPUTS):
        result, rises, falls = phase_result(phase, time, waves[f"v({output})"], plan, reference,
                                            vdd)
        results.append(result)
        edges[phase] = (rises, falls)

    sections = {section: glitchcheck.least_pulse(edges, start, stop, band.period, by_end=True)
                for section, start, stop in plan.sections}
    i_rises = measure.crossings(time, waves["v(ph_i)"], vdd / 2, "rise", 0.6 * vdd)
    events = []
    for event, start, stop in event_windows(plan):
        fraction, phase = least_after(edges, start, stop, band.period)
        events.append((event, launch_phase(event, i_rises, band.period), fraction, phase))
    return Judged(name, results, sections, events)


def total(judged):
    """Figures over every run: counts add, the least pulse is the least of all."""
    judged = list(judged)
    if not judged:
        raise GlitchError("no run to total")
    least = min((run.least for run in judged), key=lambda found: found[0])
    return {"short_pulses": sum(run.short_pulses for run in judged),
            "runts": sum(run.runts for run in judged),
            "edge_errors": sum(run.edge_errors for run in judged),
            "least_pulse_percent": 100 * least[0]}


# =============================================================================
# Bench
# =============================================================================

def run_band(setup, band):
    plan = schedule(band)
    period = band.period
    print(f"{band.name}: {band.input_hz / 1e9:.1f} GHz input, {len(plan.code_slots) - 1} code "
          f"steps ({len(plan.events)} swept), {trim_steps(plan)} trim steps, "
          f"{len(plan.enable_times)} enable toggles, {plan.stop * 1e9:.2f} ns")

    # run
    path = setup.folder / f"glitch_{band.name}.sp"
    data = f"glitch_{band.name}.txt"
    path.write_text(glitch_deck(setup, plan, data))
    before = ngspice.cpu_seconds()
    run = ngspice.run(path, setup.folder, wrdata=data, stop_time=plan.stop)
    spent = ngspice.cpu_seconds() - before
    waves = run.waves
    missing = [name for name in SAVED if f"v({name})" not in waves]
    if missing:
        raise GlitchError(f"no {', '.join(missing)} in {data}")
    points = len(waves["time"])
    print(f"run {band.name}: {plan.stop * 1e9:.1f} ns, {points} points, {spent:.0f} CPU s")

    # range in use, by the calibration rule
    time = waves["time"]
    low = spacing(time, waves["v(ph_i)"], waves["v(ph_q)"], plan.read_low, setup.vdd, period)
    high = spacing(time, waves["v(ph_i)"], waves["v(ph_q)"], plan.read_high, setup.vdd, period)
    step = (high - low) / (2 * abs(START_CODE))
    print(f"spacing at s = {START_CODE}, {-START_CODE}: {low * 1e12:.2f}, {high * 1e12:.2f} ps; "
          f"mean step {step * 1e12:.4f} ps")
    if not chain.covers(step):
        raise GlitchError(f"{band.name}: range {RANGE} covers {chain.MAGNITUDES * step * 1e12:.1f} "
                          f"ps, under {chain.BUDGET_PS} ps, so calibration would pick a coarser "
                          f"range")

    judged = judge(band.name, plan, waves, setup.vdd)

    # tables
    print(f"{'phase':>5} {'short':>5} {'runts':>5} {'settled':>7} {'moving':>6} {'least %':>7} "
          f"{'at ns':>9}")
    for phase, result in zip(PHASES, judged.results):
        found = result.glitches
        print(f"{phase:>5} {found.short_pulses:5d} {result.runts:5d} {result.settled_errors:7d} "
              f"{result.transition_errors:6d} {100 * found.least_fraction:7.2f} "
              f"{found.least_time * 1e9:9.4f}")
    print(f"{'section':>8} {'start ns':>9} {'stop ns':>9} {'least %':>7} {'phase':>5} {'at ns':>9}")
    for name, start, stop in plan.sections:
        fraction, moment, phase = judged.sections[name]
        print(f"{name:>8} {start * 1e9:9.3f} {stop * 1e9:9.3f} {100 * fraction:7.2f} {phase:>5} "
              f"{moment * 1e9:9.4f}")
    print(f"{'section':>8} {'step':>9} {'at ns':>9} {'eighth':>6} {'after I':>7} {'least %':>7} "
          f"{'phase':>5}")
    for event, launch, fraction, phase in judged.events:
        print(f"{event.section:>8} {event.old:4d}>{event.new:<4d} {event.time * 1e9:9.4f} "
              f"{event.phase:6d} {launch:7.3f} {100 * fraction:7.2f} {phase:>5}")

    # figures of this band end
    prefix = band.name
    print(f"range_{prefix} = {RANGE}")
    print(f"range_step_{prefix}_ps = {step * 1e12:.4f}")
    print(f"code_steps_{prefix} = {len(plan.code_slots) - 1}")
    print(f"swept_steps_{prefix} = {len(plan.events)}")
    print(f"trim_steps_{prefix} = {trim_steps(plan)}")
    print(f"enable_toggles_{prefix} = {len(plan.enable_times)}")
    print(f"short_pulses_{prefix} = {judged.short_pulses}")
    print(f"runts_{prefix} = {judged.runts}")
    print(f"edge_errors_{prefix} = {judged.edge_errors}")
    print(f"least_pulse_{prefix}_percent = {100 * judged.least[0]:.2f}")
    for name, (fraction, _, _) in judged.sections.items():
        print(f"least_pulse_{prefix}_{name}_percent = {100 * fraction:.2f}")
    print(f"time_points_{prefix} = {points}")
    print(f"cpu_{prefix}_s = {spent:.0f}")
    return judged, spent


def main():
    setup = Setup()
    print(f"corner {setup.corner}")
    judged, spent = [], 0.0
    for band in BANDS:
        found, seconds = run_band(setup, band)
        judged.append(found)
        spent += seconds

    for name, value in total(judged).items():
        print(f"{name} = {value:.2f}" if name.endswith("percent") else f"{name} = {value}")
    print(f"cpu_s = {spent:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (GlitchError, ngspice.NgspiceError, measure.WaveformError) as error:
        sys.exit(f"glitch: {error}")
