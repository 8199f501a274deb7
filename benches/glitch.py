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
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from azuq import deck, glitchcheck, measure, ngspice  # noqa: E402

SPEC = importlib.util.spec_from_file_location("chain_bench", ROOT / "benches" / "chain.py")
chain = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(chain)

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------
INPUT_HZ     = 6.4e9
INPUT_DUTY   = 0.50
INPUT_PERIOD = 1.0 / INPUT_HZ
PERIOD       = 2.0 / INPUT_HZ   # output period
RANGE        = chain.FINEST
EDGE         = 12e-12           # input 10-90 edge
SOURCE_OHM   = 50.0
FIRST_RISE   = 100e-12          # input rising edge at mid-swing
BIT_EDGE     = 20e-12           # code, trim and enable bits, as the logic bridge
STEP         = 2e-12            # largest time step (Simulation cost, section 1.2)
FRACTION     = 0.4              # shortest pulse allowed, of the period

# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------
# The divider, converters, retimer and gates start from a supply ramp after
# the operating point, which presets the bias. Every output is enabled from
# the start and is checked from CHECK_START on.
CHECK_START  = 2.0e-9
READ_PERIODS = 3                # held at each end of the code span to read the spacing

# A code step follows the last one once that has settled by the chain
# bench's settling times, and never sooner than 17/16 of an input period,
# so that the steps walk across the phase cycle instead of locking to it.
CODE_SPACING = 17 / 16 * INPUT_PERIOD

# Trims of all four phases step together. The four converters sit a quarter
# period apart, and 1.375 periods between steps walks eight phases more.
TRIM_LEVELS  = 16
TRIM_SPACING = 1.375 * PERIOD

# The enables toggle together every 5.382 periods, so the edges land over
# the whole phase cycle, and the run ends enabled. An enable edge cannot
# reach a pin within one period (two flip-flops on I come first) and has
# reached it 4.5 periods later (1.9 to 2.8 periods at tt, enable_timing
# bench). The edge count between those times is judged by transition_errors.
ENABLE_TOGGLES = 8
ENABLE_SPACING = 5.382 * PERIOD
LATENCY        = (1.0 * PERIOD, 4.5 * PERIOD)

PHASES  = ["i", "q", "ib", "qb"]
OUTPUTS = [f"out_{phase}" for phase in PHASES]
SAVED   = OUTPUTS + ["ph_i", "ph_q"]


class GlitchError(RuntimeError):
    """A run or a reading that the bench cannot use."""


# =============================================================================
# Schedule
# =============================================================================

@dataclass
class Schedule:
    code_slots: list            # chain.Slot, change times set
    trim_times: list            # (time, level)
    enable_times: list          # (time, level)
    read_low: tuple             # window at s = -63 before the sweep
    read_high: tuple            # window at s = +63
    read_end: tuple             # window at s = -63 after the sweep
    sections: list              # (name, start, stop)
    stop: float


def code_path():
    """-63 up to +63 and back, every adjacent step both ways."""
    return list(range(-chain.MAGNITUDES, chain.MAGNITUDES + 1)) + \
        list(range(chain.MAGNITUDES - 1, -chain.MAGNITUDES - 1, -1))


def schedule():
    codes = code_path()
    read = READ_PERIODS * PERIOD
    slots = [chain.Slot(codes[0], RANGE)]
    time = CHECK_START + read
    read_low = (CHECK_START, time)
    read_high = None
    wait = 0.0
    for code in codes[1:]:
        slot = chain.Slot(code, RANGE)
        slot.change = time + wait
        settle, slot.kind = chain.transition(slots[-1], slot)
        slots.append(slot)
        wait = max(CODE_SPACING, settle)
        time = slot.change
        if code == chain.MAGNITUDES:
            # hold at the top to read the spacing
            read_high = (time + wait, time + wait + read)
            wait += read
    code_stop = time + wait + read
    read_end = (time + wait, code_stop)

    trims, levels = [], list(range(1, TRIM_LEVELS)) + list(range(TRIM_LEVELS - 2, -1, -1))
    time = code_stop
    for level in levels:
        time += TRIM_SPACING
        trims.append((time, level))
    trim_stop = time + TRIM_SPACING

    enables = []
    time = trim_stop
    for toggle in range(ENABLE_TOGGLES):
        time += ENABLE_SPACING if toggle else PERIOD
        enables.append((time, toggle % 2))
    stop = time + ENABLE_SPACING + 2 * PERIOD
    sections = [("code", CHECK_START, code_stop), ("trim", code_stop, trim_stop),
                ("enable", trim_stop, stop)]
    return Schedule(slots, trims, enables, read_low, read_high, read_end, sections, stop)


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
            changes = [(time, (level >> bit) & 1) for time, level in plan.trim_times]
            lines.append(level_source(f"{name}{bit}", changes, 0, vdd))
    return "\n".join(lines)


def enable_sources(plan, vdd):
    return "\n".join(level_source(name, plan.enable_times, 1, vdd) for name in deck.ENABLE_BITS)


def glitch_deck(setup, plan, data):
    ramp = EDGE / 0.8
    parts = [f"AZUQ glitch, {INPUT_HZ / 1e9:.1f} GHz input, range {RANGE}, "
             f"{len(plan.code_slots) - 1} code steps",
             setup.header, GENERATOR, detector_loads(),
             deck.clock_source("clkin", INPUT_HZ, INPUT_DUTY, edge_s=EDGE, impedance=SOURCE_OHM,
                               delay_s=FIRST_RISE - ramp / 2),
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

def spacing(time, wave_i, wave_q, window, vdd):
    """Median I-rise to Q-rise spacing at the converters inside window."""
    hysteresis = 0.6 * vdd
    i_rises = measure.crossings(time, wave_i, vdd / 2, "rise", hysteresis)
    q_rises = measure.crossings(time, wave_q, vdd / 2, "rise", hysteresis)
    start, stop = window
    found = []
    for rise in i_rises[(i_rises >= start) & (i_rises < stop)]:
        after = q_rises[(q_rises > rise) & (q_rises < rise + PERIOD)]
        if len(after):
            found.append(after[0] - rise)
    if len(found) < READ_PERIODS - 1:
        raise GlitchError(f"only {len(found)} I-to-Q spacings in {start:.4e}..{stop:.4e} s")
    return float(np.median(found))


def gate_windows(plan, slots):
    """Settled windows (start, stop, enabled) and transition windows (start, stop, opening).

    Every boundary is moved to the slot edge nearest to it, so that no output
    edge and its slot fall on different sides.
    """
    edges = slots - INPUT_PERIOD / 2

    def snap(moment):
        return float(edges[np.argmin(np.abs(edges - moment))])

    settled, moving = [], []
    start, enabled = snap(CHECK_START), True
    for time, level in plan.enable_times:
        near, far = snap(time + LATENCY[0]), snap(time + LATENCY[1])
        settled.append((start, near, enabled))
        moving.append((near, far, bool(level)))
        start, enabled = far, bool(level)
    settled.append((start, snap(plan.stop - INPUT_PERIOD), enabled))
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
    hysteresis = 0.6 * vdd
    rises = measure.crossings(time, wave, vdd / 2, "rise", hysteresis)
    falls = measure.crossings(time, wave, vdd / 2, "fall", hysteresis)
    rises, falls = rises[rises >= CHECK_START], falls[falls >= CHECK_START]

    # slots: the input rising edges moved by this phase's own delay
    early = np.sort(np.concatenate([rises, falls]))
    early = early[early < plan.read_low[1]]
    slots = reference + glitchcheck.lag(early, reference, INPUT_PERIOD)

    settled, moving = gate_windows(plan, slots)
    glitches = glitchcheck.phase_glitches(phase, rises, falls, PERIOD, slots, settled, FRACTION)
    slot_errors = glitchcheck.slot_errors(rises, falls, slots, settled)
    moved = sum(glitchcheck.transition_errors(rises, falls, slots, start, stop, opening)
                for start, stop, opening in moving)
    checked = time >= CHECK_START
    runts = glitchcheck.runt_count(time[checked], wave[checked], 0.2 * vdd, 0.8 * vdd)
    return PhaseResult(glitches, runts, slot_errors, moved), rises, falls


def least_by_section(plan, edges_by_phase):
    """Shortest pulse of each section over all phases, as (fraction, time, phase)."""
    return {name: glitchcheck.least_pulse(edges_by_phase, start, stop, PERIOD)
            for name, start, stop in plan.sections}


def step_before(plan, moment):
    """The code step last made before moment, as 'a to b'."""
    last = None
    for old, new in zip(plan.code_slots, plan.code_slots[1:]):
        if new.change <= moment:
            last = f"s {old.code} to {new.code} ({new.kind}) at {new.change * 1e9:.3f} ns"
    return last or "none"


# =============================================================================
# Bench
# =============================================================================

def main():
    setup = Setup()
    print(f"corner {setup.corner}")
    plan = schedule()
    print(f"{len(plan.code_slots) - 1} code steps, {len(plan.trim_times)} trim steps, "
          f"{len(plan.enable_times)} enable toggles, {plan.stop * 1e9:.2f} ns")

    # run
    path = setup.folder / "glitch.sp"
    data = "glitch.txt"
    path.write_text(glitch_deck(setup, plan, data))
    before = ngspice.cpu_seconds()
    run = ngspice.run(path, setup.folder, wrdata=data, stop_time=plan.stop)
    spent = ngspice.cpu_seconds() - before
    waves = run.waves
    missing = [name for name in SAVED if f"v({name})" not in waves]
    if missing:
        raise GlitchError(f"no {', '.join(missing)} in {data}")
    time = waves["time"]
    points = len(time)
    print(f"run glitch: {plan.stop * 1e9:.1f} ns, {points} points, {spent:.0f} CPU s")

    # range in use, by the calibration rule
    low = spacing(time, waves["v(ph_i)"], waves["v(ph_q)"], plan.read_low, setup.vdd)
    high = spacing(time, waves["v(ph_i)"], waves["v(ph_q)"], plan.read_high, setup.vdd)
    back = spacing(time, waves["v(ph_i)"], waves["v(ph_q)"], plan.read_end, setup.vdd)
    step = (high - low) / (2 * chain.MAGNITUDES)
    print(f"spacing at s = -63, +63, -63 again: {low * 1e12:.2f}, {high * 1e12:.2f}, "
          f"{back * 1e12:.2f} ps; mean step {step * 1e12:.4f} ps")
    if not chain.covers(step):
        raise GlitchError(f"range {RANGE} covers {chain.MAGNITUDES * step * 1e12:.1f} ps, under "
                          f"{chain.BUDGET_PS} ps, so calibration would pick a coarser range")

    # phases
    count = math.ceil((plan.stop - FIRST_RISE) / INPUT_PERIOD) + 1
    reference = FIRST_RISE + INPUT_PERIOD * np.arange(count)
    results, edges = [], {}
    for phase, name in zip(PHASES, OUTPUTS):
        result, rises, falls = phase_result(phase, time, waves[f"v({name})"], plan, reference,
                                            setup.vdd)
        results.append(result)
        edges[phase] = (rises, falls)

    # tables
    print(f"{'phase':>5} {'edges':>6} {'short':>5} {'runts':>5} {'settled':>7} {'moving':>6} "
          f"{'least %':>7} {'at ns':>9}")
    for phase, result in zip(PHASES, results):
        rises, falls = edges[phase]
        found = result.glitches
        print(f"{phase:>5} {len(rises) + len(falls):6d} {found.short_pulses:5d} {result.runts:5d} "
              f"{result.settled_errors:7d} {result.transition_errors:6d} "
              f"{100 * found.least_fraction:7.2f} {found.least_time * 1e9:9.4f}")
    for name, (fraction, moment, phase) in least_by_section(plan, edges).items():
        line = f"least pulse in the {name} section: {100 * fraction:.2f}% on {phase} at {moment * 1e9:.4f} ns"
        if name == "code":
            line += f", after {step_before(plan, moment)}"
        print(line)

    # figures
    short = sum(result.glitches.short_pulses + result.runts for result in results)
    worst = glitchcheck.worst_phase(result.glitches for result in results)
    print(f"range = {RANGE}")
    print(f"range_step_ps = {step * 1e12:.4f}")
    print(f"code_steps = {len(plan.code_slots) - 1}")
    print(f"trim_steps = {len(plan.trim_times)}")
    print(f"enable_toggles = {len(plan.enable_times)}")
    print(f"short_pulses = {short}")
    print(f"runts = {sum(result.runts for result in results)}")
    print(f"edge_errors = {sum(result.edge_errors for result in results)}")
    print(f"least_pulse_percent = {100 * worst.least_fraction:.2f}")
    print(f"least_pulse_ns = {worst.least_time * 1e9:.4f}")
    print(f"time_points = {points}")
    print(f"cpu_s = {spent:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (GlitchError, ngspice.NgspiceError, measure.WaveformError) as error:
        sys.exit(f"glitch: {error}")
