# =============================================================================
# settling.py: settling run of the model check, decks and figures
# =============================================================================

import math
import re
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from azuq import deck, model
from azuq.loopcheck import decode_code
from azuq.measure import (WaveformError, check_waves, crossings, duty_cycles, quadrature,
                           read_wrdata, window_average)
from azuq.ngspice import ERROR_LINE, NgspiceError, parse_figures

ROOT = Path(__file__).resolve().parents[1]
CHAIN = ROOT / "benches" / "behavioural" / "chain.sp"
COSIM_SOURCE = ROOT / "benches" / "cosim" / "settling_cosim.sv"

# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------
DUTY_BEFORE          = 0.50
DUTY_AFTER           = 0.54
FRAME_CYCLES         = model.FRAME_CYCLES
SETTLE_CYCLES        = FRAME_CYCLES + 3   # in-band states that stop the run
START_LIMIT          = 40                 # update edges allowed before the step
RUN_LIMIT            = 80                 # update edges allowed after the step
INPUT_EDGE           = 15e-12             # 10-90% edge of the input clock
INPUT_IMPEDANCE      = 50.0
PHASE_LOAD           = 3e-15              # gate, retimer and update divider on each phase
PHASE_RESISTANCE     = 1e3                # first guess, fitted to the converter's edge
LOGIC_RESISTANCE     = 1e3                # output of the logic's drivers
REF_HZ               = 100e6
RESET_RELEASE        = 2e-9

# stand-in fit tolerances
STEP_TOLERANCE       = 0.02               # relative
SKEW_TOLERANCE       = 0.05e-12
DUTY_TOLERANCE       = 0.0002             # fraction of the period
TRIM_TOLERANCE       = 0.05               # relative
EDGE_TOLERANCE       = 0.25               # relative
STEP_SHIFT_TOLERANCE = 0.1e-12            # input duty step seen as spacing error
INPUT_DUTY_TOLERANCE = 0.0005

# Model outputs by port, the controller's as the loop bench bridges them and
# the duty step's after them
TRIGGER = ["step", "done"]
PORTS = {**deck.COSIM_PORTS, "trigger": TRIGGER}

# Model outputs that drive no transistor in the settling deck
UNLOADED = (deck.CODE_BITS + deck.RANGE_BITS + deck.TRIM_BITS + deck.ENABLE_BITS
            + ["park", "locked", "loss", "cal_done", "cal_fail", "fast_gear", "spare"] + TRIGGER)

# Lines that ngspice prints when "stop when" ends a run, in order
STOP_LINES = ("condition met: stop", "doAnalyses: pause requested", "simulation interrupted")


class SettlingError(RuntimeError):
    """A settling-run figure that cannot be given."""


# =============================================================================
# Behavioural chain
# =============================================================================

@dataclass(frozen=True)
class Chain:
    input_hz: float
    step_s: float                 # I-to-Q spacing per code LSB
    skew_s: float                 # I-to-Q spacing error at s = 0, 50% input duty
    duties: tuple                 # I, Q, Ib, Qb at trim 8, fractions
    trim_step: float              # duty per trim LSB, fraction
    update_division: int
    phase_resistance: float = PHASE_RESISTANCE
    phase_load: float = PHASE_LOAD

    @property
    def input_period(self):
        return 1.0 / self.input_hz

    @property
    def output_period(self):
        return 2.0 / self.input_hz

    def param_lines(self):
        """The chain's fitted values as .param lines of the deck."""
        values = [("adjuster_step", self.step_s),
                  ("adjuster_skew", self.skew_s),
                  ("output_period", self.output_period),
                  ("converter_trim_step", self.trim_step),
                  ("update_division", self.update_division),
                  ("phase_resistance", self.phase_resistance),
                  ("phase_load", self.phase_load)]
        return "\n".join(f".param {name:<20} = {value:.9g}" for name, value in values)


def initial_chain(gains, range_code):
    """Chain values taken straight from the gains, before the stand-ins are fitted."""
    return Chain(input_hz=gains.input_hz,
                 step_s=gains.step_ps(range_code) * 1e-12,
                 skew_s=gains.skew_ps * 1e-12,
                 duties=tuple(duty / 100 for duty in gains.raw_duty_pct),
                 trim_step=gains.trim_step_pct / 100,
                 update_division=int(gains.update_division))


@dataclass
class ChainReading:
    """What the stand-ins gave in one fit run."""
    step_s: float
    skew_s: float
    duty_shift_s: float           # spacing error added by the input duty step
    duties: tuple
    trim_step: float
    edge_s: float                 # mean 20-80% edge of the four phases
    input_error: float            # largest input duty error of a slot, fraction


def rising_line(codes, values, least, name, label):
    """Slope and offset of a least-squares line through values read at codes s,
    which must rise with s; least is the number of distinct codes needed."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape or codes.ndim != 1 or len(set(codes)) < least:
        raise WaveformError(f"{name} needs {least} distinct codes, one reading each")
    if not np.isfinite(values).all():
        raise WaveformError(f"{label} must be finite")
    slope, offset = np.polyfit(codes, values, 1)
    if not slope > 0:
        raise SettlingError(f"{label} do not rise with s: {dict(zip(codes, values))}")
    return float(slope), float(offset)


def fit_spacing(codes, errors):
    """Step and skew from spacing errors (s) read at codes s, by least squares."""
    return rising_line(codes, errors, 3, "a spacing fit", "spacing errors")


def corrected_chain(chain, reading, target, edge_s):
    """Chain values moved so that the stand-ins give the target's figures.

    The step and trim step scale, the skew and duties shift, and the output
    resistance scales with the phase edge against the converter's edge_s.
    """
    duties = tuple(value + wanted - got
                   for value, wanted, got in zip(chain.duties, target.duties, reading.duties, strict=True))
    return replace(chain,
                   step_s=chain.step_s * target.step_s / reading.step_s,
                   skew_s=chain.skew_s + target.skew_s - reading.skew_s,
                   duties=duties,
                   trim_step=chain.trim_step * target.trim_step / reading.trim_step,
                   phase_resistance=chain.phase_resistance * edge_s / reading.edge_s)


def chain_misfits(reading, target, edge_s):
    """Every figure of a fit run that misses its tolerance, as text."""
    misses = []
    if abs(reading.step_s / target.step_s - 1) > STEP_TOLERANCE:
        misses.append(f"step {reading.step_s * 1e12:.4f} ps, fitted {target.step_s * 1e12:.4f} ps")
    if abs(reading.skew_s - target.skew_s) > SKEW_TOLERANCE:
        misses.append(f"skew {reading.skew_s * 1e12:.3f} ps, fitted {target.skew_s * 1e12:.3f} ps")
    shift = (DUTY_AFTER - DUTY_BEFORE) * target.input_period
    if abs(reading.duty_shift_s - shift) > STEP_SHIFT_TOLERANCE:
        misses.append(f"duty step moves the spacing {reading.duty_shift_s * 1e12:.3f} ps, "
                      f"{shift * 1e12:.3f} ps expected")
    for name, got, wanted in zip(("I", "Q", "Ib", "Qb"), reading.duties, target.duties, strict=True):
        if abs(got - wanted) > DUTY_TOLERANCE:
            misses.append(f"{name} duty {got * 100:.3f}%, fitted {wanted * 100:.3f}%")
    if abs(reading.trim_step / target.trim_step - 1) > TRIM_TOLERANCE:
        misses.append(f"trim step {reading.trim_step * 100:.4f}%, fitted {target.trim_step * 100:.4f}%")
    if reading.input_error > INPUT_DUTY_TOLERANCE:
        misses.append(f"input duty off by {reading.input_error * 100:.4f}%")
    if abs(reading.edge_s / edge_s - 1) > EDGE_TOLERANCE:
        misses.append(f"phase edge {reading.edge_s * 1e12:.2f} ps, converter {edge_s * 1e12:.2f} ps")
    return misses


def duty_offset(duty):
    """Offset of the sine under the input clock's tanh that gives this duty."""
    if not 0 < duty < 1:
        raise ValueError(f"duty {duty} is not a fraction")
    return math.sin(math.pi * (duty - 0.5))


def clock_source(chain, control, vdd):
    """Input clock whose duty moves from DUTY_BEFORE to DUTY_AFTER with control.

    A sine under a tanh has no corners, so no edge falls between time points,
    and its threshold crossings give the duty exactly. control runs from 0 to
    vdd.
    """
    omega = 2 * math.pi * chain.input_hz
    sharpness = 2 * math.atanh(0.8) / (INPUT_EDGE * omega)
    before, after = duty_offset(DUTY_BEFORE), duty_offset(DUTY_AFTER)
    return (f"bclock clock_source 0 v = {vdd:g}*0.5*(1 + tanh({sharpness:.6g}*(sin({omega:.9g}*time)"
            f" + {before:.9g} + {after - before:.9g}*v({control})/{vdd:g})))\n"
            f"rclock clock_source clkin {INPUT_IMPEDANCE:g}")


def chain_instances(chain):
    lines = [
        "xreceiver clkin rx vdd 0 receiver_behavioural",
        "xbalun    rx bp bn vdd 0 balun_behavioural",
        "xadjuster bp bn " + " ".join(deck.CODE_BITS) + " ckp ckn vdd 0 adjuster_behavioural",
        "xdivider  ckp ckn ip in qp qn vdd 0 divider_behavioural",
    ]
    pins = {"i": "ip in", "q": "qp qn", "ib": "in ip", "qb": "qn qp"}
    for (phase, inputs), name, duty in zip(pins.items(), deck.TRIM_NAMES, chain.duties, strict=True):
        bits = " ".join(f"{name}{bit}" for bit in range(4))
        lines.append(f"xconv_{phase} {inputs} {bits} ph_{phase} vdd 0 converter_behavioural "
                     f"duty={duty:.9g}")
    return "\n".join(lines)


def detector_instances(comparator=True):
    """Detector blocks on transistors, wired as the top level wires them."""
    lines = [
        "xxor       ph_i  ph_q  x       xb       vdd 0 xor",
        "xxor_dummy ph_ib ph_qb x_dummy xb_dummy vdd 0 xor",
        "xavg_x  x     avg_x  0 average tau=1.2n",
        "xavg_xb xb    avg_xb 0 average tau=1.2n",
        "xavg_i  ph_i  avg_i  0 average tau=3n",
        "xavg_q  ph_q  avg_q  0 average tau=3n",
        "xavg_ib ph_ib avg_ib 0 average tau=3n",
        "xavg_qb ph_qb avg_qb 0 average tau=3n",
    ]
    if comparator:
        # The logic's select and swap reach the mux through a driver's output
        # resistance. Straight from the bridge, the run stopped at the first
        # reference clock fall with a time step too small on a bridge output.
        lines += [
            "xladder vmid vhi vlo vdd 0 ladder",
            "xmux avg_x avg_xb avg_i avg_q avg_ib avg_qb vmid vhi vlo s0_mux s1_mux s2_mux swap_mux",
            "+ cmp_p cmp_n vdd 0 mux",
            "xcomparator upd_clk cmp_p cmp_n cmp vdd 0 comparator",
            *[f"rdrive_{name} {name} {name}_mux {LOGIC_RESISTANCE:g}" for name in ("s0", "s1", "s2", "swap")],
        ]
    return "\n".join(lines)


def stand_in_notes(target, range_code, edge_s):
    """Comment lines that say what each stand-in of the deck reproduces."""
    duties = ", ".join(f"{100 * duty:.3f}%" for duty in target.duties)
    return "\n".join([
        "* Clock chain stand-ins of benches/behavioural/chain.sp, whose .param values",
        "* below were fitted to reproduce the model bench's figures at this corner:",
        "*   receiver, balun  input clock to complementary levels, equal delay on both edges",
        f"*   adjuster         {target.step_s * 1e12:.4f} ps of I-to-Q spacing per LSB (range {range_code}),"
        f" {target.skew_s * 1e12:.3f} ps at s = 0",
        "*   divider          I on each ckp rise, Q on each ckn rise",
        f"*   converters       duty {duties} (I, Q, Ib, Qb) at trim 8,"
        f" {100 * target.trim_step:.4f}% per trim LSB, {edge_s * 1e12:.2f} ps 20-80% edges",
        f"*   update divider   I divided by {target.update_division}",
        "* The detector (XOR with its dummy on Ib and Qb, averages, ladder, mux and",
        "* comparator) is on transistors, and the controller is co-simulated.",
    ])


def average_presets(chain, vdd):
    """.ic of both poles of every average at its settled level near lock."""
    levels = {"avg_x": vdd / 2, "avg_xb": vdd / 2}
    levels.update({f"avg_{phase}": vdd * duty
                   for phase, duty in zip(("i", "q", "ib", "qb"), chain.duties, strict=True)})
    return ".ic " + " ".join(f"v({node})={level:.5f} v(x{node}.mid)={level:.5f}"
                             for node, level in levels.items())


# =============================================================================
# Fit runs: stand-ins and open-loop lock codes
# =============================================================================

@dataclass(frozen=True)
class Slot:
    s: int
    duty: float
    trim: int
    end: float


FIRST_SLOT = 3e-9                 # chain start and the first code
SLOT = 2.5e-9                     # each later code, 8 output periods at 3.2 GHz
READ_PERIODS = 4
TRIM_PROBE = 12
FAR_CODES = 8


def fit_slots(near_before, near_after):
    """Codes of a fit run: four near each lock code, two far ones, one trim probe.

    The far codes and the trim probe come last, because they pull the XOR
    averages away from the levels at which the lock codes are read.
    """
    plan = [(s, DUTY_BEFORE, model.TRIM_MID) for s in near_before]
    plan += [(s, DUTY_AFTER, model.TRIM_MID) for s in near_after]
    centre = near_before[1]
    plan += [(max(centre - FAR_CODES, model.S_MIN), DUTY_BEFORE, model.TRIM_MID),
             (min(centre + FAR_CODES, model.S_MAX), DUTY_BEFORE, model.TRIM_MID),
             (centre, DUTY_BEFORE, TRIM_PROBE)]
    return [Slot(s, duty, trim, FIRST_SLOT + index * SLOT)
            for index, (s, duty, trim) in enumerate(plan)]


def near_codes(lock_code):
    base = math.floor(lock_code)
    return [min(max(value, model.S_MIN), model.S_MAX) for value in (base - 1, base, base + 1, base + 2)]


def slot_sources(slots, vdd):
    """PWL code, trim and duty-control sources that hold each slot's values."""
    def pwl(levels):
        points = []
        for index, (slot, level) in enumerate(zip(slots, levels)):
            start = 0.0 if index == 0 else slots[index - 1].end + 20e-12
            points += [f"{start:.6g} {level:g}", f"{slot.end:.6g} {level:g}"]
        return f"pwl({' '.join(points)})"

    lines = []
    codes = [deck.signed_to_code(slot.s) for slot in slots]
    for bit, name in enumerate(deck.CODE_BITS):
        lines.append(f"v{name} {name} 0 " + pwl([vdd * ((code >> bit) & 1) for code in codes]))
    for name in deck.TRIM_NAMES:
        for bit in range(4):
            lines.append(f"v{name}{bit} {name}{bit} 0 "
                         + pwl([vdd * ((slot.trim >> bit) & 1) for slot in slots]))
    lines.append("vcontrol control 0 " + pwl([vdd * (slot.duty == DUTY_AFTER) for slot in slots]))
    return "\n".join(lines)


def fit_deck(title, header, chain, notes, slots, vdd, step, data):
    return "\n".join([
        title,
        notes,
        header,
        chain.param_lines(),
        f".include {CHAIN}",
        "vdd vdd 0 pwl(0 0 100p {vdd})",
        clock_source(chain, "control", vdd),
        chain_instances(chain),
        detector_instances(comparator=False),
        slot_sources(slots, vdd),
        average_presets(chain, vdd),
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save clkin ph_i ph_q ph_ib ph_qb x xb",
        f"tran {step:g} {slots[-1].end:.6g} uic",
        f"wrdata {data} clkin ph_i ph_q ph_ib ph_qb x xb",
        ".endc",
        ".end",
    ]) + "\n"


def edge_times(time, wave, vdd, start, stop):
    """Mean 20-80% rise and fall times of the edges inside [start, stop]."""
    low, high = 0.2 * vdd, 0.8 * vdd
    times = []
    for direction, first, second in (("rise", low, high), ("fall", high, low)):
        begin = crossings(time, wave, first, direction)
        end = crossings(time, wave, second, direction)
        pairs = [(edge, end[end > edge][0]) for edge in begin
                 if start <= edge and np.any(end > edge) and end[end > edge][0] < stop]
        if not pairs:
            raise WaveformError(f"no whole {direction} between {start:.4g} and {stop:.4g} s")
        times.append(float(np.mean([finish - edge for edge, finish in pairs])))
    return tuple(times)


@dataclass
class SlotReading:
    slot: Slot
    spacing_error: float          # I-to-Q spacing less T_out/4
    duties: tuple
    difference: float             # XOR less XNOR mean
    input_duty: float
    edges: tuple                  # mean 20-80% rise and fall of the phases


def read_slot(waves, slot, chain, vdd):
    time = waves["time"]
    period = chain.output_period
    start, stop = slot.end - READ_PERIODS * period, slot.end
    level, band = vdd / 2, 0.05 * vdd

    def edges(name, direction):
        found = crossings(time, waves[name], level, direction, hysteresis=band)
        return found[(found >= start) & (found < stop)]

    rises = {name: edges(name, "rise") for name in ("ph_i", "ph_q", "ph_ib", "ph_qb")}
    falls = {name: edges(name, "fall") for name in ("ph_i", "ph_q", "ph_ib", "ph_qb")}
    spacing = quadrature(rises["ph_i"], rises["ph_q"], rises["ph_ib"], rises["ph_qb"]).iq_error
    duties = tuple(float(np.mean(duty_cycles(rises[name], falls[name]))) for name in rises)
    input_duty = float(np.mean(duty_cycles(edges("clkin", "rise"), edges("clkin", "fall"))))
    difference = window_average(time, waves["x"], start, stop) - window_average(time, waves["xb"], start, stop)
    phase_edges = np.mean([edge_times(time, waves[name], vdd, start, stop) for name in rises], axis=0)
    return SlotReading(slot, spacing, duties, difference, input_duty, tuple(phase_edges))


def chain_reading(readings):
    """Stand-in figures of one fit run, from its slot readings."""
    at_mid = [reading for reading in readings if reading.slot.trim == model.TRIM_MID]
    before = [reading for reading in at_mid if reading.slot.duty == DUTY_BEFORE]
    after = [reading for reading in at_mid if reading.slot.duty == DUTY_AFTER]
    probes = [reading for reading in readings if reading.slot.trim != model.TRIM_MID]
    if len(before) < 3 or not after or not probes:
        raise WaveformError("a fit run needs three codes at each duty's base, one after the step "
                            "and a trim probe")
    step, skew = fit_spacing([reading.slot.s for reading in before],
                             [reading.spacing_error for reading in before])
    shift = float(np.mean([reading.spacing_error - skew - step * reading.slot.s for reading in after]))
    duties = tuple(np.mean([reading.duties for reading in at_mid], axis=0))

    # trim probe against the trim-8 duty at the same code
    probe = probes[0]
    base = [reading for reading in before if reading.slot.s == probe.slot.s]
    if not base:
        raise WaveformError(f"no trim-8 reading at s = {probe.slot.s} beside the trim probe")
    trim = float(np.mean(np.subtract(probe.duties, base[0].duties)) / (probe.slot.trim - model.TRIM_MID))
    edge = float(np.mean([reading.edges for reading in readings]))
    input_error = max(abs(reading.input_duty - reading.slot.duty) for reading in readings)
    return ChainReading(step, skew, shift, duties, trim, edge, input_error)


def zero_crossing(codes, differences):
    """Value of s at which XOR less XNOR crosses zero, on a line through the readings."""
    slope, offset = rising_line(codes, differences, 2, "a lock code", "detector readings")
    return -offset / slope


def bracketed(codes, crossing):
    """True when the crossing lies within half an LSB of the codes read."""
    return bool(min(codes) - 0.5 <= crossing <= max(codes) + 0.5)


# =============================================================================
# Settling run
# =============================================================================

def step_monitor_select(gains, range_code):
    """Monitor select of the frame that closes at the model's duty step.

    This follows the start of azuq.model.duty_step in the slow gear: lock at
    a frame start, one frame held, then the step.
    """
    controller = model.locked_start(gains, range_code, DUTY_BEFORE, model.GEAR_AUTO)

    def frame_start_in_lock():
        state = controller.sequencer.state
        return state.locked and not state.fast_gear and state.frame_pair == 0 and state.slot == 0

    controller.run_until(frame_start_in_lock, model.EDGE_LIMIT, "lock in the slow gear")
    held_until = controller.update_edges + FRAME_CYCLES
    controller.run_until(lambda: controller.update_edges >= held_until, model.EDGE_LIMIT, "held frame")
    state = controller.sequencer.state
    if not (state.frame_pair == 0 and state.slot == 0):
        raise SettlingError("the model's step does not fall at a frame start")
    # The edge that closes a frame toggles monitor_high, so the frame before
    # the step read the other threshold.
    return model.SEL_LOW if state.monitor_high else model.SEL_HIGH


def settle_band(target):
    """Lowest and highest s within 1 LSB of target, as s + 64."""
    low, high = math.ceil(target - 1), math.floor(target + 1)
    if low > high:
        raise ValueError(f"no code within 1 LSB of {target}")
    return low + 64, high + 64


def build_model(folder, top, sources, parameters):
    """Verilator model for d_cosim, built by ngspice vlnggen in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["ngspice", "vlnggen", "--", "--top-module", top, *parameters, *map(str, sources)]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / "vlnggen.log").write_text(result.stdout)
    libraries = sorted(set(folder.glob("*.so")) | set(folder.glob(".so")))
    if result.returncode != 0 or len(libraries) != 1:
        raise SettlingError(f"{top} build failed, see {folder / 'vlnggen.log'}")
    headers = folder / "_obj_dir"
    return libraries[0], (headers / "inputs.h").read_text(), (headers / "outputs.h").read_text()


def model_order(outputs_h, inputs_h):
    """Output nodes in the settling model's port order, from vlnggen's headers.

    Fails unless the ports are exactly din[3:0] in and the controller's two
    ports and the trigger out, at the widths that the netlist expects.
    """
    port = re.compile(r"VL_DATA\(\s*\d*\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)")
    inputs = port.findall(inputs_h)
    if inputs != [("din", str(len(deck.COSIM_INPUTS) - 1), "0")]:
        raise ValueError(f"settling model inputs {inputs}, expected din[3:0]")
    outputs = port.findall(outputs_h)
    widths = {name: (str(len(nodes) - 1), "0") for name, nodes in PORTS.items()}
    if sorted(name for name, _, _ in outputs) != sorted(widths) or any(
            (msb, lsb) != widths[name] for name, msb, lsb in outputs):
        raise ValueError(f"settling model outputs {outputs}, expected {widths}")
    return [node for name, _, _ in outputs for node in PORTS[name]]


SETTLING_SAVED = (["upd_clk", "step", "done", "locked", "fast_gear", "s0", "s1", "s2", "swap"]
                  + deck.CODE_BITS + deck.RANGE_BITS)
GRID = 50e-12                     # written data, linearised


def settling_stop(chain):
    """Hard end of the settling run, past both edge limits."""
    return RESET_RELEASE + (START_LIMIT + RUN_LIMIT + 4) * chain.update_division * chain.output_period


def settling_deck(header, chain, notes, library, order, vdd, step, data):
    period_ref = 1.0 / REF_HZ
    stop = settling_stop(chain)
    return "\n".join([
        "AZUQ settling run, behavioural clock chain, detector on transistors, logic co-simulated",
        notes,
        header,
        chain.param_lines(),
        f".include {CHAIN}",
        "vdd vdd 0 pwl(0 0 100p {vdd})",
        clock_source(chain, "step", vdd),
        chain_instances(chain),
        "xupdate ph_i upd_clk vdd 0 update_divider_behavioural",
        detector_instances(),
        f"vref ref_clk 0 pulse(0 {{vdd}} {period_ref / 4:.6g} 20p 20p {period_ref / 2 - 20e-12:.6g} "
        f"{period_ref:.6g})",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 20e-12:.6g} {{vdd}})",
        deck.cosim_bridge(library, order),
        *[f"rhold_{name} {name} 0 1meg" for name in UNLOADED],
        average_presets(chain, vdd),
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(SETTLING_SAVED)}",
        f"stop when v(done) > {vdd / 2:.6g}",
        f"tran {GRID:g} {stop:.6g} 0 {step:g} uic",
        "let run_end = time[length(time) - 1]",
        "print run_end",
        "linearize",
        f"wrdata {data} {' '.join(SETTLING_SAVED)}",
        ".endc",
        ".end",
    ]) + "\n"


def stop_errors(log):
    """Error lines of a log, less the three that a met stop condition prints.

    Those lines pass only after the condition line, in order, and once.
    """
    lines = log.splitlines()
    allowed = set()
    position = 0
    for index, line in enumerate(lines):
        if position < len(STOP_LINES) and STOP_LINES[position] in line:
            allowed.add(index)
            position += 1
    if position not in (0, len(STOP_LINES)):
        allowed = set()
    return [line for index, line in enumerate(lines) if ERROR_LINE.search(line) and index not in allowed]


STOP_CONDITION = re.compile(r"condition met: stop\s+when v\(done\)")


def run_until_done(path, folder, data, names=None):
    """Run a settling deck that ends on its own done signal.

    The run counts only if ngspice exits 0, prints no error besides those of
    the stop, and stopped on done. The data is linearised over the whole
    planned run, so it is cut at the time the deck prints as run_end.
    """
    folder = Path(folder)
    name = Path(path).name
    (folder / ".spiceinit").write_text("osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n"
                                       "set num_threads=1\n")
    written = folder / data
    if written.exists():
        written.unlink()
    result = subprocess.run(["ngspice", "-b", str(Path(path).resolve())], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (folder / (Path(path).stem + ".log")).write_text(log)
    tail = "\n".join(log.splitlines()[-30:])

    # exit, errors and the stop
    if result.returncode != 0:
        raise NgspiceError(f"{name}: ngspice exit {result.returncode}\n{tail}")
    errors = stop_errors(log)
    if errors:
        raise NgspiceError(f"{name}: {errors[0].strip()}\n{tail}")
    if not STOP_CONDITION.search(log):
        raise NgspiceError(f"{name}: the run ended without its done signal\n{tail}")
    end = parse_figures(log).get("run_end")
    if end is None:
        raise NgspiceError(f"{name}: run_end was not printed\n{tail}")

    # data up to the stop
    if not written.exists():
        raise NgspiceError(f"{name}: {data} was not written\n{tail}")
    waves = read_wrdata(written, SETTLING_SAVED if names is None else names)
    kept = waves["time"] <= end
    if kept.sum() < 2 or waves["time"][-1] < end:
        raise NgspiceError(f"{name}: data ends at {waves['time'][-1]:.4e} s, before the stop "
                           f"at {end:.4e} s")
    return {vector: values[kept] for vector, values in waves.items()}


# =============================================================================
# Trajectory
# =============================================================================

@dataclass
class Records:
    """State after each update edge, read just before the next one."""
    times: np.ndarray
    codes: np.ndarray
    locked: np.ndarray
    fast_gear: np.ndarray
    sel: np.ndarray
    swap: np.ndarray
    ranges: np.ndarray


READ_BEFORE = 0.2e-9              # state read this long before the next edge


RECORDED = ["upd_clk", "locked", "fast_gear", "s0", "s1", "s2", "swap"] + deck.CODE_BITS + deck.RANGE_BITS


def update_records(waves, vdd):
    """Decode the controller's outputs after every update edge that has a successor."""
    check_waves(waves, RECORDED, "settling run")
    time = waves["time"]
    level = vdd / 2
    edges = crossings(time, waves["upd_clk"], level, "rise", hysteresis=0.1 * vdd)
    if len(edges) < 2:
        raise WaveformError(f"{len(edges)} update edges, at least 2 needed")
    reads = edges[1:] - READ_BEFORE
    if np.any(reads <= edges[:-1]):
        raise WaveformError("update edges closer than the read offset")

    def bit(name):
        return np.interp(reads, time, waves[name]) > level

    def bits(names):
        return np.column_stack([np.interp(reads, time, waves[name]) for name in names])

    codes = np.array([decode_code(row, vdd) for row in bits(deck.CODE_BITS)])
    sel = bit("s0").astype(int) + 2 * bit("s1") + 4 * bit("s2")
    ranges = bit("r0").astype(int) + 2 * bit("r1")
    return Records(edges[:-1], codes, bit("locked"), bit("fast_gear"), sel, bit("swap"), ranges)


def step_edge(records, step_time, update_period):
    """Index of the update edge that took the step, no later than a tenth of a period before it."""
    before = np.flatnonzero(records.times <= step_time)
    if len(before) == 0 or step_time - records.times[before[-1]] > 0.1 * update_period:
        raise SettlingError(f"the step at {step_time * 1e9:.3f} ns follows no update edge")
    return int(before[-1])


def grid_times(times, index, period, tolerance=0.01):
    """Update edge times from edge index, as whole update periods.

    The model's times are whole periods, so the run's are put on the same
    grid. Every edge must lie within tolerance of a period of its place, or
    an edge is missing or doubled.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not 0 <= index < len(times) or not np.isfinite(times).all():
        raise WaveformError(f"edge {index} is not among {len(times)} finite update edges")
    cycles = np.arange(len(times)) - index
    drift = (times - times[index]) / period - cycles
    if np.any(np.abs(drift) > tolerance):
        worst = int(np.argmax(np.abs(drift)))
        raise WaveformError(f"update edge {worst} lies {drift[worst]:+.3f} periods off its place")
    return cycles * period


def closes_frame(records, index, monitor_sel):
    """True when the state before edge index was the second half of that monitor pair."""
    if index < 1:
        return False
    return bool(records.sel[index - 1] == monitor_sel and records.swap[index - 1])


def lock_hold(records, index, lock_code_value, frame_cycles=FRAME_CYCLES):
    """Lock held and s within 1 LSB of the lock code over the frame that ends at edge index.

    The frame is the frame_cycles states before the edge and the state the
    edge itself left, as the model judges it.
    """
    if index < frame_cycles:
        return False
    window = slice(index - frame_cycles, index + 1)
    return bool(np.all(records.locked[window])
                and np.all(np.abs(records.codes[window] - lock_code_value) <= 1))


def settling_error_pct(model_s, run_s):
    """Model against run, as a percentage of the run's settling time."""
    for name, value in (("model", model_s), ("run", run_s)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} settling time {value!r} must be a positive number")
    return 100 * abs(model_s - run_s) / run_s
