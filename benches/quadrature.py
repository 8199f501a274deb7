#!/usr/bin/env python3
# =============================================================================
# quadrature.py: pin quadrature and duty after trim, over mismatch seeds
# =============================================================================
"""Quadrature and duty testbench at the pins, one corner, every seed.

Run by signoff as a command bench (signoff sim signoff/azuq.toml quadrature).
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

from azuq import deck, measure, mismatch, ngspice, quadcheck, quadtrim  # noqa: E402

SPEC = importlib.util.spec_from_file_location("chain_bench", ROOT / "benches" / "chain.py")
chain = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(chain)

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------
INPUT_HZ     = 6.4e9
INPUT_DUTY   = 0.50
PERIOD       = 2 / INPUT_HZ     # output period, 312.5 ps
RANGE        = 3                # finest starve range, as the loop bench
TRIM_MID     = 8
PIN_LOAD     = 10e-15
STEP         = 2e-12            # largest time step, as the loop bench (Simulation cost, section 1.2)
BIT_EDGE     = 20e-12

# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------
# Every reading integrates the converter and XOR outputs over whole output
# periods, which is what the RC averages settle to, so no slot waits for
# the averages. The first slot of a run waits for the divider, converter
# and gate supply ramp and for the retimer to pass the enables.
START        = 1.5e-9
READ         = 3 * PERIOD
TRIM_SETTLE  = 0.5e-9
CODE_SETTLE  = 0.3e-9           # least wait after an adjuster code change
TRIM_CODES   = (0, 15)         # read besides TRIM_MID, at s = 0
PROBE_CODES  = (-12, 12)        # read besides s = 0, at mid-scale trims
ATTEMPTS     = 3                # runs around the adjuster null

# -----------------------------------------------------------------------------
# Comparator offset loop
# -----------------------------------------------------------------------------
# The comparator fires at the 100 MHz update clock and an integrator moves
# its input difference against each decision, from the first decision on.
# The slope decays with time, so the difference closes on the decision
# threshold like a slow binary search. The offset depends on the clock: one
# tt seed gave -58.3, -64.5 and -67.0 mV at 1000, 200 and 100 MHz.
CLOCK_PERIOD = 10e-9
FIRST_FIRE   = CLOCK_PERIOD + 0.2e-9   # just after the first decision
LOOP_SLOPE   = 8e-3 / 1e-9      # 280 mV of reach in all
LOOP_DECAY   = 35e-9
LOOP_STOP    = 220e-9
LOOP_WINDOW  = 60e-9            # six decisions, which need not alternate
LOOP_SWING   = 3e-3
LOOP_STEP    = 2e-12
SOURCE_OHM   = 1e3

PHASES   = quadcheck.PHASES
AVERAGES = ("x", "xb") + PHASES
PINS   = {phase: f"out_{phase}" for phase in PHASES}

CHAIN = """\
xbias          vbn vbp vdd 0 bias
xreceiver      clkin rx vdd 0 receiver
xbalun         rx bp bn vbn vdd 0 balun
xadjuster      bp bn d0 d1 d2 d3 d4 d5 d6 r0 r1 ckp ckn vbn vbp vdd 0 adjuster
xdivider       ckp ckn ip in qp qn vbp vdd_div 0 divider
xconv_i        ip in ti0 ti1 ti2 ti3 ph_i vdd_div 0 converter
xconv_q        qp qn tq0 tq1 tq2 tq3 ph_q vdd_div 0 converter
xconv_ib       in ip tib0 tib1 tib2 tib3 ph_ib vdd_div 0 converter
xconv_qb       qn qp tqb0 tqb1 tqb2 tqb3 ph_qb vdd_div 0 converter
xretimer       en0 en1 en2 en3 ph_i ph_q ph_ib ph_qb ret0 ret1 ret2 ret3 vdd_div 0 retimer
xgate_i        ph_i ret0 park out_i vdd_div 0 gate
xgate_q        ph_q ret1 park out_q vdd_div 0 gate
xgate_ib       ph_ib ret2 park out_ib vdd_div 0 gate
xgate_qb       ph_qb ret3 park out_qb vdd_div 0 gate
xupdate        ph_i upd_clk vdd_div 0 update_divider
xupdate_load_q ph_q vdd_div 0 update_load
xupdate_load_ib ph_ib vdd_div 0 update_load
xupdate_load_qb ph_qb vdd_div 0 update_load
xxor           ph_i ph_q x xb vdd_div 0 xor
xxor_dummy     ph_ib ph_qb x_dummy xb_dummy vdd_div 0 xor
xavg_x         x avg_x 0 average tau=1.2n
xavg_xb        xb avg_xb 0 average tau=1.2n
xavg_i         ph_i avg_i 0 average tau=3n
xavg_q         ph_q avg_q 0 average tau=3n
xavg_ib        ph_ib avg_ib 0 average tau=3n
xavg_qb        ph_qb avg_qb 0 average tau=3n
"""

COMPARATOR = "xcomparator cclk cinp cinn cmp vdd 0 comparator"

VECTORS = ([f"v(ph_{phase})" for phase in PHASES] + [f"v({pin})" for pin in PINS.values()]
           + ["v(x)", "v(xb)"])


class QuadratureError(RuntimeError):
    """A run or a reading that the bench cannot use."""


# =============================================================================
# Schedule and sources
# =============================================================================

@dataclass
class Slot:
    code: int                           # adjuster value s
    trims: tuple                        # I, Q, Ib, Qb
    change: float = 0.0
    start: float = 0.0                  # read window
    stop: float = 0.0


def settle_time(old, new):
    """Wait after the change from slot old to slot new."""
    wait, _ = chain.transition(chain.Slot(old.code, RANGE), chain.Slot(new.code, RANGE))
    if old.code != new.code:
        wait = max(wait, CODE_SETTLE)
    if old.trims != new.trims:
        wait = max(wait, TRIM_SETTLE)
    return wait


def plan(slots):
    """Set the change time and read window of each slot, and return the stop time."""
    slots[0].change, slots[0].start = 0.0, START
    slots[0].stop = START + READ
    for old, new in zip(slots, slots[1:]):
        new.change = old.stop
        new.start = new.change + settle_time(old, new)
        new.stop = new.start + READ
    return slots[-1].stop + 0.05e-9


def bit_source(node, slots, level):
    """PWL of one logic input, level(slot) 0 or 1, with BIT_EDGE edges."""
    values = [level(slot) for slot in slots]
    points = [f"0 {'{vdd}' if values[0] else '0'}"]
    for slot, before, after in zip(slots[1:], values, values[1:]):
        if before != after:
            points.append(f"{slot.change:.9g} {'{vdd}' if before else '0'}")
            points.append(f"{slot.change + BIT_EDGE:.9g} {'{vdd}' if after else '0'}")
    return f"v{node} {node} 0 pwl({' '.join(points)})"


def control_sources(slots):
    lines = []
    for bit, node in enumerate(deck.CODE_BITS):
        lines.append(bit_source(node, slots,
                                lambda slot, bit=bit: (deck.signed_to_code(slot.code) >> bit) & 1))
    for index, name in enumerate(deck.TRIM_NAMES):
        for bit in range(4):
            lines.append(bit_source(f"{name}{bit}", slots,
                                    lambda slot, index=index, bit=bit: (slot.trims[index] >> bit) & 1))
    lines += [deck.static_bits(deck.RANGE_BITS, RANGE),
              deck.static_bits(deck.ENABLE_BITS, 0b1111),
              deck.static_bits(["park"], 0)]
    return "\n".join(lines)


# =============================================================================
# Netlists
# =============================================================================

def split_circuit(text):
    """Subcircuit definitions, chain instance lines and the comparator line."""
    definitions, instances, comparator, inside = [], [], [], False
    for line in text.splitlines():
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            inside = True
        if inside:
            definitions.append(line)
        elif keyword.startswith("xcomparator"):
            comparator.append(line)
        elif line.strip():
            instances.append(line)
        if keyword == ".ends":
            inside = False
    if len(comparator) != 1 or not instances:
        raise QuadratureError("mismatched netlist lost its comparator or chain instances")
    return "\n".join(definitions), "\n".join(instances), comparator[0]


# =============================================================================
# Runs
# =============================================================================

@dataclass
class Reading:
    slot: Slot
    averages: dict                      # phase -> mean level over the window, V
    xor: float                          # XOR less XNOR mean, V
    spacing_ps: np.ndarray = None       # worst error of each pin spacing
    duty_pct: dict = field(default_factory=dict)

    @property
    def error_ps(self):
        return float(np.max(self.spacing_ps))

    @property
    def duty_error_pct(self):
        return max(self.duty_pct.values())


class Setup:
    def __init__(self):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                     "SIGNOFF_SIGMA_VT", "SIGNOFF_MISMATCH_SEEDS"):
            if name not in os.environ:
                sys.exit(f"quadrature: {name} is not set; run through signoff "
                         f"(signoff sim signoff/azuq.toml quadrature --corner tt)")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.sigma = float(os.environ["SIGNOFF_SIGMA_VT"])
        self.seeds = int(os.environ["SIGNOFF_MISMATCH_SEEDS"])
        self.header = f".include {os.environ['SIGNOFF_HEADER']}"
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()


def chain_run(setup, name, definitions, instances, slots):
    """One transient over the slots, with the readings and pin figures of each."""
    stop = plan(slots)
    data = f"{name}.txt"
    text = "\n".join([
        f"AZUQ quadrature {name}, {len(slots)} slots",
        setup.header,
        definitions,
        instances,
        "vsup vdd 0 {vdd}",
        "* The divider, converter and gate supply ramps up after the operating point,",
        "* which does not converge with the latches powered.",
        "vdiv vdd_div 0 pwl(0 0 50p 0 150p {vdd})",
        deck.clock_source("clkin", INPUT_HZ, INPUT_DUTY),
        control_sources(slots),
        "\n".join(f"cload_{pin} {pin} 0 {PIN_LOAD:g}" for pin in PINS.values()),
        "* Averages start at mid-supply. From zero, the current into their first",
        "* resistor loads the converters and the XOR for several ns and moved the",
        "* phase duty cycles by about 1%.",
        ".ic " + " ".join(f"v(avg_{name})={setup.vdd / 2:.4f} v(xavg_{name}.mid)={setup.vdd / 2:.4f}"
                          for name in AVERAGES),
        "* At ff the operating point of a mismatched deck went to NaN in the bias",
        "* without a leak to ground on every node.",
        ".options method=trap noopiter rshunt=1e10",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(vector[2:-1] for vector in VECTORS)}",
        f"tran {STEP:g} {stop:.9g} 0 {STEP:g}",
        f"wrdata {data} {' '.join(VECTORS)}",
        ".endc",
        ".end",
    ]) + "\n"
    path = setup.folder / f"{name}.sp"
    path.write_text(text)
    before = ngspice.cpu_seconds()
    run = ngspice.run(path, setup.folder, wrdata=data, stop_time=stop)
    print(f"run {name}: {stop * 1e9:.2f} ns, {ngspice.cpu_seconds() - before:.0f} CPU s")

    waves = run.waves
    missing = [vector for vector in VECTORS if vector not in waves]
    if missing:
        raise QuadratureError(f"{name}: no {', '.join(missing)} in {data}")
    time = waves["time"]
    hysteresis = 0.1 * setup.vdd
    rises = {phase: measure.crossings(time, waves[f"v({pin})"], setup.vdd / 2, "rise", hysteresis)
             for phase, pin in PINS.items()}
    falls = {phase: measure.crossings(time, waves[f"v({pin})"], setup.vdd / 2, "fall", hysteresis)
             for phase, pin in PINS.items()}
    toggles = {phase: measure.crossings(time, waves[f"v(ph_{phase})"], setup.vdd / 2, "rise",
                                        hysteresis)
               for phase in PHASES}
    readings = []
    for slot in slots:
        averages = {phase: measure.window_average(time, waves[f"v(ph_{phase})"],
                                                  slot.start, slot.stop)
                    for phase in PHASES}
        xor = (measure.window_average(time, waves["v(x)"], slot.start, slot.stop)
               - measure.window_average(time, waves["v(xb)"], slot.start, slot.stop))
        for phase, edges in toggles.items():
            if np.count_nonzero((edges >= slot.start) & (edges <= slot.stop)) < 2:
                raise QuadratureError(f"{name}: converter output {phase} stopped at s = "
                                      f"{slot.code}, trims {slot.trims}")
        inside = {phase: edges[(edges >= slot.start) & (edges <= slot.stop)]
                  for phase, edges in rises.items()}
        inside_falls = {phase: edges[(edges >= slot.start) & (edges <= slot.stop)]
                        for phase, edges in falls.items()}
        try:
            spacing = quadcheck.spacing_errors(inside) * 1e12
            duty = quadcheck.duty_errors(inside, inside_falls)
        except measure.WaveformError as error:
            raise QuadratureError(f"{name}: pins at s = {slot.code}, trims {slot.trims}: "
                                  f"{error}") from error
        readings.append(Reading(slot, averages, xor, spacing, duty))
    return readings


def comparator_offset(setup, name, definitions, line):
    """Input offset of the seed's comparator, held by a decision-driven integrator."""
    data = f"{name}.txt"
    slope = f"{LOOP_SLOPE:g}*exp(-(time-{FIRST_FIRE:g})/{LOOP_DECAY:g})*u(time-{FIRST_FIRE:g})"
    text = "\n".join([
        f"AZUQ quadrature {name}, comparator offset loop",
        setup.header,
        definitions,
        line,
        "vsup vdd 0 {vdd}",
        f"vclk cclk_src 0 pulse(0 {{vdd}} {CLOCK_PERIOD / 2:g} 20p 20p "
        f"{CLOCK_PERIOD / 2 - 20e-12:g} {CLOCK_PERIOD:g})",
        "rclk cclk_src cclk 50",
        "binp cinp_src 0 v={vdd}/2+v(vd)/2",
        "binn cinn_src 0 v={vdd}/2-v(vd)/2",
        f"rinp cinp_src cinp {SOURCE_OHM:g}",
        f"rinn cinn_src cinn {SOURCE_OHM:g}",
        "* A decision high pulls the difference down.",
        f"bloop 0 vd i=-1e-12*{slope}*tanh(20*(v(cmp)-{{vdd}}/2))",
        "cloop vd 0 1p",
        "cload cmp 0 1f",
        ".ic v(vd)=0",
        ".options method=trap rshunt=1e10",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save vd cmp",
        f"tran {LOOP_STEP:g} {LOOP_STOP:g} 0 {LOOP_STEP:g}",
        f"wrdata {data} v(vd) v(cmp)",
        ".endc",
        ".end",
    ]) + "\n"
    path = setup.folder / f"{name}.sp"
    path.write_text(text)
    run = ngspice.run(path, setup.folder, wrdata=data, stop_time=LOOP_STOP)
    time, level = run.waves["time"], run.waves["v(vd)"]
    start = LOOP_STOP - LOOP_WINDOW
    changes = [measure.crossings(time, run.waves["v(cmp)"], setup.vdd / 2, direction,
                                 0.2 * setup.vdd) for direction in ("rise", "fall")]
    if sum(np.count_nonzero(edges >= start) for edges in changes) < 2:
        raise QuadratureError(f"{name}: the comparator stopped changing its decision (stuck, or "
                              f"offset beyond the loop's reach)")
    offset, _ = quadtrim.settled_offset(time, level, start, LOOP_STOP, LOOP_SWING)
    return offset


# =============================================================================
# Trims
# =============================================================================

@dataclass
class Seed:
    number: int
    offset: float = math.nan            # comparator input offset, V
    trims: tuple = ()
    code: int = 0
    runs: int = 0
    before: Reading = None              # s = 0, trims at mid-scale
    after: Reading = None               # at the codes found
    duty_miss: float = 0.0              # largest phase reading off its prediction, %


def trim_codes(setup, averages, offset):
    """Duty trims as calibration finds them: I, Ib, Qb against vmid, Q against I."""
    middle = setup.vdd / 2

    def level(phase, code):
        return quadtrim.interpolate(averages[phase], code)

    found = {}
    for phase in ("i", "ib", "qb"):
        found[phase] = quadtrim.search(lambda code, phase=phase: level(phase, code) - middle,
                                       4, offset)
    target = level("i", found["i"])
    found["q"] = quadtrim.search(lambda code: level("q", code) - target, 4, offset)
    return tuple(found[phase] for phase in PHASES)


def predicted_xor(probes, averages, trims):
    """XOR less XNOR against s at the trims found, from the mid-scale readings.

    Trims move falling edges only, so a later fall of Q lengthens the XOR
    high time and shortens the XNOR one by the same amount.
    """
    shift = 2 * ((quadtrim.interpolate(averages["q"], trims[1])
                  - quadtrim.interpolate(averages["q"], TRIM_MID))
                 - (quadtrim.interpolate(averages["i"], trims[0])
                    - quadtrim.interpolate(averages["i"], TRIM_MID)))
    return lambda code: quadtrim.interpolate(probes, code) + shift


def confirmed(code, readings, offset):
    """True where the search result and the code above it were both read."""
    if code not in readings or (code != quadtrim.S_MAX and code + 1 not in readings):
        return False
    low_side = code == quadtrim.S_MIN or not quadtrim.too_high(readings[code], offset)
    high_side = code == quadtrim.S_MAX or quadtrim.too_high(readings[code + 1], offset)
    return low_side and high_side


def run_seed(setup, number):
    seed = Seed(number)
    circuit = mismatch.apply(setup.netlist + "\n" + CHAIN + COMPARATOR + "\n", number, setup.sigma)
    definitions, instances, line = split_circuit(circuit)
    seed.offset = comparator_offset(setup, f"offset_{number}", definitions, line)

    # duty and adjuster readings at mid-scale
    slots = [Slot(0, (TRIM_MID,) * 4)]
    slots += [Slot(0, (code,) * 4) for code in TRIM_CODES]
    slots += [Slot(code, (TRIM_MID,) * 4) for code in PROBE_CODES]
    readings = chain_run(setup, f"probe_{number}", definitions, instances, slots)
    seed.runs += 1
    seed.before = readings[0]
    averages = {phase: {} for phase in PHASES}
    probes = {}
    for reading in readings:
        if reading.slot.code == 0:
            for phase, code in zip(PHASES, reading.slot.trims):
                averages[phase][code] = reading.averages[phase]
        if reading.slot.trims == (TRIM_MID,) * 4:
            probes[reading.slot.code] = reading.xor

    # trims, then the adjuster code around its predicted result
    seed.trims = trim_codes(setup, averages, seed.offset)
    predict = predicted_xor(probes, averages, seed.trims)
    found = quadtrim.search(predict, 7, seed.offset, quadtrim.adjuster_value)
    read, results = {}, {}
    for attempt in range(ATTEMPTS):
        codes = [code for code in range(found - 1, found + 3)
                 if quadtrim.S_MIN <= code <= quadtrim.S_MAX and code not in read]
        if not codes:
            break
        slots = [Slot(code, seed.trims) for code in codes]
        for reading in chain_run(setup, f"trim_{number}_{attempt + 1}", definitions, instances,
                                 slots):
            read[reading.slot.code] = reading.xor
            results[reading.slot.code] = reading
        seed.runs += 1
        shift = float(np.mean([value - predict(code) for code, value in read.items()]))

        def reading_at(code):
            return read[code] if code in read else predict(code) + shift

        found = quadtrim.search(reading_at, 7, seed.offset, quadtrim.adjuster_value)
        if confirmed(found, read, seed.offset):
            break
    else:
        raise QuadratureError(f"seed {number}: the search result s = {found} is not bracketed "
                              f"by codes read after {ATTEMPTS} runs ({sorted(read)})")
    if not confirmed(found, read, seed.offset):
        raise QuadratureError(f"seed {number}: the search result s = {found} is not bracketed "
                              f"by codes read ({sorted(read)})")
    seed.code = found
    seed.after = results[found]
    seed.duty_miss = max(abs(seed.after.averages[phase]
                             - quadtrim.interpolate(averages[phase], trim)) / setup.vdd * 100
                         for phase, trim in zip(PHASES, seed.trims))
    return seed


# =============================================================================
# Bench
# =============================================================================

def main():
    setup = Setup()
    if setup.seeds < 2:
        sys.exit(f"quadrature: {setup.seeds} mismatch seeds, two or more needed")
    print(f"corner {setup.corner}, {setup.seeds} seeds, sigma_vt {setup.sigma * 1e3:g} mV")

    # A seed whose clock stops or whose run fails is listed and fails the
    # bench, and the other seeds are still run for their figures.
    seeds, failed = [], []
    for number in range(1, setup.seeds + 1):
        try:
            seeds.append(run_seed(setup, number))
        except (QuadratureError, ngspice.NgspiceError, measure.WaveformError) as error:
            failed.append(number)
            print(f"seed {number} failed: {str(error).splitlines()[0]}")
        print(f"seed {number} done, {ngspice.cpu_seconds():.0f} CPU s so far")

    # per-seed table
    print(f"{'seed':>4} {'vos_mv':>7} {'trims':>11} {'s':>4} {'runs':>4} "
          f"{'err0_ps':>8} {'err_ps':>7} {'duty0_%':>8} {'duty_%':>7} {'miss_%':>7} "
          f"{'i-q':>6} {'q-ib':>6} {'ib-qb':>6} {'qb-i':>6}")
    for seed in seeds:
        spacing = " ".join(f"{value:6.2f}" for value in seed.after.spacing_ps)
        print(f"{seed.number:4d} {seed.offset * 1e3:7.2f} "
              f"{','.join(str(trim) for trim in seed.trims):>11} {seed.code:4d} {seed.runs:4d} "
              f"{seed.before.error_ps:8.2f} {seed.after.error_ps:7.2f} "
              f"{seed.before.duty_error_pct:8.2f} {seed.after.duty_error_pct:7.2f} "
              f"{seed.duty_miss:7.3f} {spacing}")
    for seed in seeds:
        print(f"seed {seed.number} duty error by pin after trim: "
              + ", ".join(f"{phase} {value:.2f}%" for phase, value in seed.after.duty_pct.items()))

    # figures over the seeds
    names = {"error_ps": lambda seed: seed.after.error_ps,
             "pretrim_error_ps": lambda seed: seed.before.error_ps,
             "duty_error_pct": lambda seed: seed.after.duty_error_pct,
             "pretrim_duty_error_pct": lambda seed: seed.before.duty_error_pct,
             "comparator_offset_mv": lambda seed: seed.offset * 1e3}
    prefix = "running_seeds_" if failed else ""
    if len(seeds) >= 2:
        for name, value in names.items():
            print(f"{prefix}{name} = "
                  f"{quadcheck.seed_statistic([value(seed) for seed in seeds]):.3f}")
    print(f"failed_seeds = {len(failed)}")
    print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    if failed:
        sys.exit(f"quadrature: seeds {', '.join(str(number) for number in failed)} failed, "
                 f"so the rows have no figure")


if __name__ == "__main__":
    try:
        main()
    except (QuadratureError, ngspice.NgspiceError, measure.WaveformError,
            mismatch.MismatchError) as error:
        sys.exit(f"quadrature: {error}")
