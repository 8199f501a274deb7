#!/usr/bin/env python3
# =============================================================================
# loop.py: closed-loop lock of the whole generator, logic co-simulated
# =============================================================================
"""Closed-loop testbench of AZUQ at one corner.

Run by signoff as a command bench, or by hand with --behavioural to close the
loop on the stand-ins of benches/behavioural.
"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from azuq import deck, loopcheck, measure, ngspice  # noqa: E402

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------
INPUT_HZ = 6.4e9
INPUT_DUTY = 0.50
UPDATE_CYCLES = 16
RESET_RELEASE = 2e-9
START_UP = 8e-9                 # bias and divider from zero, before the first update edge
REF_HZ = 100e6
PRESET_OFFSET = (3.5, 4)        # LSB from the lock code
TRIM_MID = 8
RANGE = 3                       # finest starve range; reaches the tt skew table
STEP = 2e-12                    # largest time step, 78 points an input period (Simulation cost, section 1.2)
SEARCH_STOP = 10e-9             # first slot of a chain run, start-up included
SLOT = 2.5e-9                   # each later code of a chain run, 16 input periods
AVERAGE_NODES = {"avg_x": "x", "avg_xb": "xb", "avg_i": "ph_i", "avg_q": "ph_q",
                 "avg_ib": "ph_ib", "avg_qb": "ph_qb"}

# Decks start from zero with uic and a supply ramp. The dynamic nodes of the
# update divider and the converter trim banks leave the whole generator with
# no reliable operating point, and the bias starts from zero in 5 to 7 ns.
SUPPLY = "vdd vdd 0 pwl(0 0 100p {vdd})"


# -----------------------------------------------------------------------------
# Corner and cells
# -----------------------------------------------------------------------------

class Setup:
    def __init__(self, behavioural):
        self.behavioural = behavioural
        if behavioural:
            self.folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop_behavioural"))
            self.vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
            self.corner = "behavioural"
            self.header = (f".param vdd={self.vdd} rspread=1 cspread=1\n"
                           f".include {ROOT / 'benches' / 'behavioural' / 'blocks.sp'}\n")
        else:
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
                if name not in os.environ:
                    sys.exit(f"loop: {name} is not set; run through signoff (make loop C=tt)")
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            self.header = (f".include {os.environ['SIGNOFF_HEADER']}\n"
                           f".include {os.environ['SIGNOFF_NETLIST']}\n")
        self.header += f".include {ROOT / 'blocks' / 'azuq.sp'}\n"
        self.folder.mkdir(parents=True, exist_ok=True)


def control_sources(rng, trims=(TRIM_MID,) * 4, enables=0b1111, park=0, select=0, swap=0):
    """Static levels on every control port but the adjuster code."""
    parts = [deck.static_bits(deck.RANGE_BITS, rng)]
    for name, trim in zip(deck.TRIM_NAMES, trims):
        parts.append(deck.static_bits([f"{name}{bit}" for bit in range(4)], trim))
    parts += [deck.static_bits(deck.ENABLE_BITS, enables),
              deck.static_bits(["park"], park),
              deck.static_bits(deck.SELECT_BITS, select),
              deck.static_bits(["swap"], swap)]
    return "\n".join(parts)


# -----------------------------------------------------------------------------
# Lock code: open-loop chain runs with static codes
# -----------------------------------------------------------------------------

def staircase_bits(values):
    """Code bits that hold each value of s for one slot, with 20 ps edges."""
    codes = [deck.signed_to_code(value) for value in values]
    lines = []
    for index, name in enumerate(deck.CODE_BITS):
        points = []
        for slot, code in enumerate(codes):
            level = "{vdd}" if (code >> index) & 1 else "0"
            start = 0.0 if slot == 0 else slot_end(slot - 1) + 20e-12
            points.append(f"{start:.6g} {level}")
            points.append(f"{slot_end(slot):.6g} {level}")
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def slot_end(slot):
    return SEARCH_STOP + slot * SLOT


def chain_run(setup, values, number):
    """Detector readings, XOR less XNOR and every average, for each value of s.

    The first value holds through start-up, and each later one for one slot.
    Each reading is a .meas average over the last four output periods of its
    slot, which equals the settled output of the ideal RC averages.
    """
    period_out = 2.0 / INPUT_HZ
    measures, names = [], {}
    for slot, value in enumerate(values):
        stop = slot_end(slot)
        for name, node in AVERAGE_NODES.items():
            label = f"{name}_{slot}"
            names[label] = (value, name)
            measures.append(f"meas tran {label} avg v(xazuq.{node}) "
                            f"from={stop - 4 * period_out:.6g} to={stop:.6g}")
    stop = slot_end(len(values) - 1)
    text = "\n".join([
        f"AZUQ open-loop chain, s = {' '.join(str(value) for value in values)}",
        setup.header,
        SUPPLY,
        deck.clock_source("clkin", INPUT_HZ, INPUT_DUTY),
        deck.top_instance(),
        control_sources(RANGE, enables=0, park=1),
        staircase_bits(values),
        deck.output_loads(),
        ".options method=trap",
        ".control",
        f"tran {STEP:g} {stop:.6g} uic",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"
    folder = setup.folder / "chain"
    folder.mkdir(exist_ok=True)
    path = folder / f"chain_{number}.sp"
    path.write_text(text)
    run = ngspice.run(path, folder, measures=list(names))
    readings = {}
    for label, (value, name) in names.items():
        readings.setdefault(value, {})[name] = run.figures[label]
    return readings


def find_lock_code(setup, runs=4):
    """Adjacent values of s whose XOR less XNOR readings change sign.

    s > 0 lengthens the I-to-Q spacing, so the reading grows with s. The first
    run reads s = 0 and +-16, and each later run reads the two values around
    the secant estimate and both preset candidates beside them.
    """
    readings = {}

    def error(value):
        return readings[value]["avg_x"] - readings[value]["avg_xb"]

    probes = [0, 16, -16]
    for number in range(1, runs + 1):
        readings.update(chain_run(setup, probes, number))
        low = max((value for value in readings if error(value) <= 0), default=None)
        high = min((value for value in readings if error(value) > 0), default=None)
        if low is not None and high is not None and high - low == 1:
            fraction = -error(low) / (error(high) - error(low))
            return low + fraction, readings, number
        if low is not None and high is not None and low < high:
            estimate = low + (high - low) * -error(low) / (error(high) - error(low))
        else:
            near, far = sorted(readings, key=lambda value: abs(error(value)))[:2]
            if error(far) == error(near):
                raise RuntimeError(f"equal readings at s = {near} and {far}")
            estimate = near - error(near) * (far - near) / (error(far) - error(near))
        base = min(max(math.floor(estimate), -63), 62)
        probes = [value for value in (base, base + 1, base - 3, base + 4)
                  if -63 <= value <= 63 and value not in readings]
        if not probes:
            raise RuntimeError(f"lock code search stalled near s = {estimate:.2f}")
    raise RuntimeError(f"no lock code within {runs} chain runs: {sorted(readings)}")


def preset_value(lock):
    """Integer preset 3.5 to 4 LSB from the lock code.

    One of the two bands beside the lock code always holds an integer. Both
    do only for a lock code on a whole or half LSB, and then the value above
    is taken.
    """
    near, far = PRESET_OFFSET
    candidates = [value for value in (math.ceil(lock + near), math.floor(lock - near))
                  if near <= abs(value - lock) <= far and -63 <= value <= 63]
    if not candidates:
        raise RuntimeError(f"no preset {near} to {far} LSB from lock code {lock:.2f}")
    return candidates[0]


# -----------------------------------------------------------------------------
# Controller model
# -----------------------------------------------------------------------------

def build_controller(setup, preset):
    """Verilator model of the controller with the preset codes as reset values."""
    folder = setup.folder / "cosim"
    folder.mkdir(exist_ok=True)
    sources = [str(ROOT / "benches" / "cosim" / "azuq_cosim.sv")]
    sources += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    parameters = ["-GPRESET_VALID=1", f"-GRESET_CODE_S={preset}", f"-GRESET_RANGE={RANGE}"]
    parameters += [f"-GRESET_TRIM_{phase}={TRIM_MID}" for phase in ("I", "Q", "IB", "QB")]
    command = ["ngspice", "vlnggen", "--", "--top-module", "azuq_cosim", *parameters, *sources]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / "vlnggen.log").write_text(result.stdout)
    libraries = sorted(set(folder.glob("*.so")) | set(folder.glob(".so")))
    if result.returncode != 0 or len(libraries) != 1:
        raise RuntimeError(f"controller build failed, see {folder / 'vlnggen.log'}")
    headers = folder / "_obj_dir"
    order = deck.cosim_order((headers / "outputs.h").read_text(),
                             (headers / "inputs.h").read_text())
    return libraries[0], order


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------

SAVED = ["out_i", "out_q", "out_ib", "out_qb", "upd_clk", "cmp", "locked", "park",
         "swap", "s0", "s1", "s2"] + deck.CODE_BITS + ["vdd#branch"]


def loop_deck(setup, library, order, readings, stop):
    # both poles of each average start at its reading
    initial = " ".join(f"v(xazuq.{name})={value:.5f} v(xazuq.x{name}.mid)={value:.5f}"
                       for name, value in readings.items())
    period_ref = 1.0 / REF_HZ
    return "\n".join([
        "AZUQ closed loop",
        setup.header,
        SUPPLY,
        deck.clock_source("clkin", INPUT_HZ, INPUT_DUTY),
        f"vref ref_clk 0 pulse(0 {{vdd}} {period_ref / 4:.6g} 20p 20p {period_ref / 2 - 20e-12:.6g} "
        f"{period_ref:.6g})",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 20e-12:.6g} {{vdd}})",
        deck.top_instance(),
        deck.cosim_bridge(library, order),
        *[f"rhold_{name} {name} 0 1meg" for name in ("locked", "loss", "cal_done", "cal_fail",
                                                    "fast_gear", "spare")],
        deck.output_loads(),
        f".ic {initial}",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(SAVED)}",
        f"tran {STEP:g} {stop:.6g} uic",
        f"wrdata loop.txt {' '.join(SAVED)}",
        ".endc",
        ".end",
    ]) + "\n"


def report(setup, waves, lock, preset):
    vdd = setup.vdd
    time = waves["time"]
    level = vdd / 2
    updates = measure.crossings(time, waves["upd_clk"], level, "rise", hysteresis=0.05 * vdd)
    updates = updates[updates > RESET_RELEASE]
    rises = {pin: measure.crossings(time, waves[pin], level, "rise", hysteresis=0.05 * vdd)
             for pin in ("out_i", "out_q", "out_ib", "out_qb")}
    falls = {pin: measure.crossings(time, waves[pin], level, "fall", hysteresis=0.05 * vdd)
             for pin in ("out_i", "out_q", "out_ib", "out_qb")}
    if len(updates) < UPDATE_CYCLES + 1:
        raise RuntimeError(f"{len(updates)} update edges after reset, {UPDATE_CYCLES + 1} needed")

    # per update cycle
    print(f"{'update':>6} {'s':>4} {'lock':>4} {'error_ps':>9} {'worst_ps':>9} "
          f"{'duty_i':>7} {'duty_q':>7} {'duty_ib':>7} {'duty_qb':>7}")
    windows = list(zip(updates[:UPDATE_CYCLES], updates[1:UPDATE_CYCLES + 1]))
    worst_last = []
    codes = []
    rows = ["update,s,locked,iq_error_ps,worst_error_ps,duty_i,duty_q,duty_ib,duty_qb"]
    for number, (start, stop) in enumerate(windows, start=1):
        index = np.searchsorted(time, stop) - 1
        value = loopcheck.decode_code([waves[name][index] for name in deck.CODE_BITS], vdd)
        codes.append(value)
        locked_now = int(waves["locked"][index] > level)
        inside = {pin: edges[(edges >= start) & (edges < stop)] for pin, edges in rises.items()}
        try:
            result = measure.quadrature(inside["out_i"], inside["out_q"], inside["out_ib"],
                                        inside["out_qb"])
            duties = [measure.mean_duty(inside[pin],
                                        falls[pin][(falls[pin] >= start) & (falls[pin] < stop)])
                      for pin in ("out_i", "out_q", "out_ib", "out_qb")]
            line = (f"{result.iq_error * 1e12:9.2f} {result.worst_error * 1e12:9.2f} "
                    + " ".join(f"{100 * duty:7.2f}" for duty in duties))
            rows.append(f"{number},{value},{locked_now},{result.iq_error * 1e12:.3f},"
                        f"{result.worst_error * 1e12:.3f},"
                        + ",".join(f"{100 * duty:.3f}" for duty in duties))
            if number > UPDATE_CYCLES - 4:
                worst_last.append(result.worst_error)
        except measure.WaveformError as error:
            line = f"{'gated':>9} ({error})"
            rows.append(f"{number},{value},{locked_now},,,,,,")
            if number > UPDATE_CYCLES - 4:
                raise RuntimeError(f"outputs not running in update cycle {number}: {error}")
        print(f"{number:6d} {value:4d} {locked_now:4d} {line}")

    (setup.folder / "updates.csv").write_text("\n".join(rows) + "\n")

    # lock inside the 16 cycles, held, and the code moved to the chain-run null
    taken = loopcheck.lock_taken(time, waves["locked"], vdd, updates[UPDATE_CYCLES])
    converged = loopcheck.code_converged(preset, codes, lock)
    print(f"lock code from the chain runs: s = {lock:.2f}, preset s = {preset} ({preset - lock:+.2f} LSB)")
    if taken is not None:
        print(f"lock asserted in update cycle {int(np.searchsorted(updates, taken))}")
    print(f"final code s = {codes[-1]}, {'within' if converged else 'NOT within'} 1 LSB of the "
          f"lock code after a first step toward it")
    print(f"locked = {int(taken is not None and converged)}")
    print(f"residual_ps = {max(worst_last) * 1e12:.3f}")

    # supply power of every analog block over the last four update cycles
    power = loopcheck.supply_power(time, waves["vdd#branch"], vdd,
                                   updates[UPDATE_CYCLES - 4], updates[UPDATE_CYCLES])
    print(f"analog_power_mw = {power * 1e3:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true",
                        help="use the stand-ins of benches/behavioural")
    args = parser.parse_args()
    setup = Setup(args.behavioural)

    # lock code and preset
    lock, readings, runs = find_lock_code(setup)
    preset = preset_value(lock)
    if preset not in readings:
        runs += 1
        readings.update(chain_run(setup, [preset], runs))
    print(f"corner {setup.corner}: lock code {lock:.2f}, preset s = {preset} "
          f"({preset - lock:+.2f} LSB), {runs} chain runs reading {len(readings)} codes, "
          f"{ngspice.cpu_seconds():.0f} CPU s so far")

    # closed loop
    library, order = build_controller(setup, preset)
    stop = START_UP + (UPDATE_CYCLES + 1.5) * 64 / INPUT_HZ
    path = setup.folder / "loop.sp"
    path.write_text(loop_deck(setup, library, order, readings[preset], stop))
    run = ngspice.run(path, setup.folder, wrdata="loop.txt", stop_time=stop)
    report(setup, run.waves, lock, preset)
    print(f"CPU {ngspice.cpu_seconds():.0f} s in all")


if __name__ == "__main__":
    main()
