#!/usr/bin/env python3
# =============================================================================
# monitor.py: monitor window decisions over mismatch seeds
# =============================================================================
"""Monitor window testbench of the detector alone, one corner, every seed.

Run by signoff as a command bench (signoff sim signoff/azuq.toml monitor).
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from azuq import mismatch, ngspice  # noqa: E402

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------
PERIOD     = 312.5e-12          # 3.2 GHz output
EDGE       = 10e-12
SOURCE_OHM = 1e3                # converter output impedance
PAIR       = 20e-9              # one chopped pair, 64 output periods
FIRST      = 5e-9               # first select change, an update rising edge
LOGIC      = 0.1e-9             # select and swap after the rising edge
SETTLE     = 0.5e-9             # second decision latched, predecessor select applied
LEAD       = 1.25e-9            # error steps this long after the predecessor starts
STEP       = 2e-12              # 5 ps and above end on 'timestep too small' at ASAP7 edges
TAP        = 0.0288             # ladder taps at 0.5 +- TAP of vdd, 4.5 ps
HIGH, LOW  = 5, 6

# The controller's frame runs a duty pair ahead of every monitor pair: the
# I duty select (1) before the high threshold and Ib (2) before the low one,
# as in its first two frames after lock. The duty pair ends with swap high.
# Only its last 4.5 ns are run, after the second decision of the case
# before, so what that case left on the ladder is still settling.
PREDECESSOR = {HIGH: 1, LOW: 2}

# Cases in run order, so that the error steps 3 ps at most. A select is
# judged at the error that comes nearest its threshold from either side
# and at zero. The detector is monotonic in the error, so the far side of
# the window (-3 ps against vhi, +3 ps against vlo) would only repeat the
# zero case with more margin.
CASES = [(HIGH, 6.0), (HIGH, 3.0), (HIGH, 0.0), (LOW, 0.0), (LOW, -3.0), (LOW, -6.0)]

DETECTOR = """\
xxor        ph_i ph_q x xb vdd 0 xor
xavg_x      x     avg_x  0 average tau=1.2n
xavg_xb     xb    avg_xb 0 average tau=1.2n
xavg_i      ph_i  avg_i  0 average tau=3n
xavg_q      ph_q  avg_q  0 average tau=3n
xavg_ib     ph_ib avg_ib 0 average tau=3n
xavg_qb     ph_qb avg_qb 0 average tau=3n
xladder     vmid vhi vlo vdd 0 ladder
xmux        avg_x avg_xb avg_i avg_q avg_ib avg_qb vmid vhi vlo s0 s1 s2 swap cmp_p cmp_n
+           vdd 0 mux
xcomparator upd_clk cmp_p cmp_n cmp vdd 0 comparator
"""


class MonitorError(ValueError):
    """A decision or level that the bench cannot read."""


# -----------------------------------------------------------------------------
# Decisions, flags and margins
# -----------------------------------------------------------------------------

def decision(level, vdd):
    """Comparator output level as 1 (inp above inn) or 0.

    A level between 20% and 80% of vdd is no decision and fails.
    """
    if not math.isfinite(level) or not math.isfinite(vdd) or vdd <= 0:
        raise MonitorError(f"comparator level {level!r} at vdd {vdd!r}")
    if level > 0.8 * vdd:
        return 1
    if level < 0.2 * vdd:
        return 0
    raise MonitorError(f"comparator output {level:.3f} V is not a logic level")


def pair_flag(select, first, second):
    """Flag of a chopped monitor pair, as the controller reads it.

    The first decision is taken with swap low and the second with swap
    high, so each sample is cmp XOR swap. Select 5 flags when both samples
    put the XOR average above vhi, select 6 when both put it below vlo.
    """
    if first not in (0, 1) or second not in (0, 1):
        raise MonitorError(f"decisions must be 0 or 1, got {first!r}, {second!r}")
    samples = (first, 1 - second)
    if select == HIGH:
        return samples == (1, 1)
    if select == LOW:
        return samples == (0, 0)
    raise MonitorError(f"select {select!r} is not a monitor threshold")


def expected_flag(select, error_ps):
    """True where the row needs a flag, False where it forbids one.

    A flag is due at 6 ps and beyond on the side of the threshold, and
    forbidden at 3 ps and below, and on the other side of the window. The
    band in between is not judged and gives None.
    """
    if not math.isfinite(error_ps):
        raise MonitorError(f"error {error_ps!r}")
    if select not in (HIGH, LOW):
        raise MonitorError(f"select {select!r} is not a monitor threshold")
    toward = error_ps if select == HIGH else -error_ps
    if toward >= 6.0:
        return True
    if toward <= 3.0:
        return False
    return None


def margin_ps(select, error_ps, difference, vdd, period=PERIOD):
    """Input margin of one decision in ps of spacing error.

    difference is the XOR average less the threshold at the comparator
    input, in volts. The XOR average moves 2 vdd / T per unit of spacing
    error, and the margin is signed so that it is positive on the side that
    the row asks for. The comparator's own offset is not in it, so a wrong
    decision can still show a positive margin (see against_margin).
    """
    due = expected_flag(select, error_ps)
    if due is None:
        raise MonitorError(f"error {error_ps} ps lies between the judged limits")
    if not math.isfinite(difference) or not vdd > 0 or not period > 0:
        raise MonitorError(f"difference {difference!r}, vdd {vdd!r}, period {period!r}")
    gain = 2 * vdd / period * 1e-12
    above = difference / gain
    return above if (select == HIGH) == due else -above


def against_margin(case):
    """Decisions of a case that disagree with the sign of their input margin.

    Each sample reads 1 when it puts the XOR average above the threshold.
    A sample against its margin was set by the comparator's offset or
    kickback, not by the input.
    """
    due = expected_flag(case.select, case.error_ps)
    if due is None:
        raise MonitorError(f"error {case.error_ps} ps lies between the judged limits")
    if len(case.margins) != 2 or not all(math.isfinite(value) for value in case.margins):
        raise MonitorError(f"case needs two finite margins, got {case.margins!r}")
    if case.first not in (0, 1) or case.second not in (0, 1):
        raise MonitorError(f"decisions must be 0 or 1, got {case.first!r}, {case.second!r}")
    count = 0
    for sample, margin in zip((case.first, 1 - case.second), case.margins):
        above = margin if (case.select == HIGH) == due else -margin
        if margin != 0 and sample != int(above > 0):
            count += 1
    return count


@dataclass
class Case:
    select: int
    error_ps: float
    first: int
    second: int
    margins: tuple


def tally(cases):
    """False flags, missed flags and the least margin over the cases."""
    if not cases:
        raise MonitorError("no monitor case was read")
    false_flags = missed_flags = 0
    least = math.inf
    for case in cases:
        due = expected_flag(case.select, case.error_ps)
        flag = pair_flag(case.select, case.first, case.second)
        if due is None:
            raise MonitorError(f"error {case.error_ps} ps lies between the judged limits")
        if flag and not due:
            false_flags += 1
        if due and not flag:
            missed_flags += 1
        if len(case.margins) != 2 or not all(math.isfinite(value) for value in case.margins):
            raise MonitorError(f"case needs two finite margins, got {case.margins!r}")
        least = min(least, *case.margins)
    return false_flags, missed_flags, least


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def switch_time(index):
    return FIRST + index * PAIR


def fire_times(index):
    start = switch_time(index)
    return start + PAIR / 4, start + 3 * PAIR / 4


def level_source(name, node, segments):
    """PWL of a logic level, one (start, bit) per segment, 20 ps edges."""
    points = []
    for start, bit in segments:
        level = "{vdd}" if bit else "0"
        if points:
            points.append(f"{start:.6g} {points[-1].split()[1]}")
            points.append(f"{start + 20e-12:.6g} {level}")
        else:
            points.append(f"0 {level}")
    return f"{name} {node} 0 pwl({' '.join(points)})"


def control_sources():
    """Select and swap levels through every predecessor and monitor pair."""
    selects, swaps = [(0.0, PREDECESSOR[CASES[0][0]])], [(0.0, 1)]
    for index, (select, _) in enumerate(CASES):
        start = switch_time(index) + LOGIC
        selects.append((start, select))
        swaps += [(start, 0), (start + PAIR / 2, 1)]
        if index + 1 < len(CASES):
            selects.append((fire_times(index)[1] + SETTLE, PREDECESSOR[CASES[index + 1][0]]))
    lines = []
    for bit in range(3):
        lines.append(level_source(f"vs{bit}", f"s{bit}",
                                  [(start, (select >> bit) & 1) for start, select in selects]))
    lines.append(level_source("vswap", "swap", swaps))
    return "\n".join(lines)


def phase_sources():
    """I, Q, Ib, Qb through the converter impedance, Q in one burst per case.

    Each burst is a pulse train of its own delay after I, and the bursts sit
    in series. The error steps LEAD after the predecessor select, so the
    averages have 8 ns to settle before the first decision.
    """
    high = PERIOD / 2 - EDGE
    lines = [f"vi isrc 0 pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {high:.6g} {PERIOD:g})"]
    previous = "0"
    for index, (_, error_ps) in enumerate(CASES):
        start = 0.0 if index == 0 else fire_times(index - 1)[1] + SETTLE + LEAD
        periods = round((fire_times(index)[1] + SETTLE + LEAD - start) / PERIOD)
        if index == len(CASES) - 1:
            periods += 32
        start = round(start / PERIOD) * PERIOD
        node = "qsrc" if index == len(CASES) - 1 else f"q{index}"
        delay = start + PERIOD / 4 + error_ps * 1e-12
        lines.append(f"vq{index} {node} {previous} pulse(0 {{vdd}} {delay:.12g} {EDGE:g} {EDGE:g} "
                     f"{high:.6g} {PERIOD:g} {periods})")
        previous = node
    lines += ["eib ibsrc 0 vdd isrc 1",
              "eqb qbsrc 0 vdd qsrc 1"]
    for phase in ("i", "q", "ib", "qb"):
        lines.append(f"r{phase} {phase}src ph_{phase} {SOURCE_OHM:g}")
    return "\n".join(lines)


def measures():
    """Measure lines and their names, per case and decision.

    The taps are read at the operating point. Later they carry what the
    comparator input left on the ladder at each select change.
    """
    lines, names = [], []
    for tap in ("vhi", "vlo"):
        lines.append(f"meas tran {tap}_dc find v({tap}) at=0")
        names.append(f"{tap}_dc")
    for index, (select, _) in enumerate(CASES):
        start = switch_time(index)
        points = [(f"from_{index}", "cmp_n", start)]
        for number, fire in enumerate(fire_times(index), start=1):
            points += [(f"p{number}_{index}", "cmp_p", fire - 10e-12),
                       (f"n{number}_{index}", "cmp_n", fire - 10e-12),
                       (f"out{number}_{index}", "cmp", fire + PAIR / 4 - 0.1e-9)]
        for name, node, time in points:
            lines.append(f"meas tran {name} find v({node}) at={time:.6g}")
            names.append(name)
    return lines, names


def deck_text(header, circuit, vdd):
    """The deck of one seed.

    At ff (-40 C) the operating point went to nan on some seeds, with or
    without the preset, and a leak to ground on every node brings it back.
    rshunt at 10 Gohm moves the ladder taps by about 20 uV (0.004 ps).
    """
    first_error = CASES[0][1] * 1e-12
    level_x = vdd * (0.5 + 2 * first_error / PERIOD)
    level_xb = vdd * (0.5 - 2 * first_error / PERIOD)
    stop = fire_times(len(CASES) - 1)[1] + PAIR / 4
    lines, _ = measures()
    clock_high = PAIR / 4 - 20e-12
    return "\n".join([
        "monitor: chopped threshold pairs after a duty pair",
        header,
        circuit,
        "vsup vdd 0 {vdd}",
        phase_sources(),
        f"vupd updsrc 0 pulse({{vdd}} 0 0 20p 20p {clock_high:.6g} {PAIR / 2:.6g})",
        "rupd updsrc upd_clk 50",
        control_sources(),
        "cload cmp 0 1f",
        "",
        "* averages preset to the first case",
        f".ic v(xavg_x.mid)={level_x:.6f} v(avg_x)={level_x:.6f}",
        f".ic v(xavg_xb.mid)={level_xb:.6f} v(avg_xb)={level_xb:.6f}",
        *[f".ic v(xavg_{name}.mid)={vdd / 2:.6f} v(avg_{name})={vdd / 2:.6f}"
          for name in ("i", "q", "ib", "qb")],
        ".options method=trap rshunt=1e10",
        ".control",
        "save v(cmp) v(cmp_p) v(cmp_n) v(vhi) v(vlo)",
        f"tran 1p {stop:.6g} 0 {STEP:g}",
        *lines,
        "rusage traniter tranpoints",
        ".endc",
        ".end",
    ]) + "\n"


# -----------------------------------------------------------------------------
# Seeds
# -----------------------------------------------------------------------------

def read_cases(figures, vdd):
    """Cases, and the tap residue at each first decision, from one run."""
    _, names = measures()
    missing = [name for name in names if name not in figures]
    if missing:
        raise MonitorError(f"figures missing from the run: {' '.join(missing)}")
    cases, residues = [], []
    for name, level in (("vhi_dc", 0.5 + TAP), ("vlo_dc", 0.5 - TAP)):
        if abs(figures[name] - level * vdd) > 1e-3:
            raise MonitorError(f"{name} at {figures[name]:.4f} V, not {level:.4f} of vdd")
    for index, (select, error_ps) in enumerate(CASES):
        tap = figures["vhi_dc" if select == HIGH else "vlo_dc"]
        differences = (figures[f"p1_{index}"] - figures[f"n1_{index}"],
                       figures[f"n2_{index}"] - figures[f"p2_{index}"])
        cases.append(Case(select, error_ps,
                          decision(figures[f"out1_{index}"], vdd),
                          decision(figures[f"out2_{index}"], vdd),
                          tuple(margin_ps(select, error_ps, difference, vdd)
                                for difference in differences)))
        residues.append((figures[f"n1_{index}"] - tap, tap - figures[f"from_{index}"]))
    return cases, residues


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_SIGMA_VT", "SIGNOFF_MISMATCH_SEEDS"):
        if name not in os.environ:
            sys.exit(f"monitor: {name} is not set; run through signoff (make bench B=monitor)")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    sigma = float(os.environ["SIGNOFF_SIGMA_VT"])
    seeds = int(os.environ["SIGNOFF_MISMATCH_SEEDS"])
    if seeds < 2:
        sys.exit(f"monitor: {seeds} mismatch seeds, two or more needed")
    header = f".include {os.environ['SIGNOFF_HEADER']}"
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    _, names = measures()

    false_total = missed_total = against_total = 0
    margins, residues_mv = [], []
    print(f"{'seed':>4} {'sel':>3} {'error_ps':>8} {'flag':>4} {'due':>4} "
          f"{'margin1_ps':>10} {'margin2_ps':>10} {'step_mv':>8} {'residue_mv':>10}")
    for seed in range(1, seeds + 1):
        circuit = mismatch.apply(netlist + DETECTOR, seed, sigma)
        path = folder / f"monitor_{seed}.sp"
        path.write_text(deck_text(header, circuit, vdd))
        run = ngspice.run(path, folder / f"seed_{seed}", measures=names)
        cases, residues = read_cases(run.figures, vdd)
        false_flags, missed_flags, least = tally(cases)
        false_total += false_flags
        missed_total += missed_flags
        against_total += sum(against_margin(case) for case in cases)
        margins.append(least)
        residues_mv.append(max(abs(residue) for residue, _ in residues) * 1e3)
        for case, (residue, step) in zip(cases, residues):
            flag = pair_flag(case.select, case.first, case.second)
            print(f"{seed:4d} {case.select:3d} {case.error_ps:8.1f} {int(flag):4d} "
                  f"{int(expected_flag(case.select, case.error_ps)):4d} "
                  f"{case.margins[0]:10.3f} {case.margins[1]:10.3f} "
                  f"{step * 1e3:8.2f} {residue * 1e3:10.3f}")

    # figures over the seeds
    # worst_margin_ps is the mismatch statistic of each seed's least input
    # margin, so with six seeds it can lie below every margin in the table.
    print(f"false_flags = {false_total}")
    print(f"missed_flags = {missed_total}")
    print(f"decisions_against_margin = {against_total}")
    print(f"least_margin_ps = {min(margins):.3f}")
    print(f"worst_margin_ps = {mismatch.statistic(margins, 'min'):.3f}")
    print(f"tap_residue_mv = {mismatch.statistic(residues_mv, 'max'):.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
