#!/usr/bin/env python3
# =============================================================================
# loss.py: loss of input, whole generator with the controller co-simulated
# =============================================================================
"""Loss-of-input testbench of AZUQ at one corner, run by signoff."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from azuq import deck, losscheck, measure, ngspice  # noqa: E402

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------
INPUT_HZ     = 3.2e9            # 1.6 GHz output, update clock at its slowest (50 MHz)
INPUT_DUTY   = 0.50
RAMP         = 15e-12 / 0.8     # input edges, 15 ps from 10 to 90%
REF_HZ       = 100e6

# 100 MHz divides 3.2 GHz, so a reference edge at a quarter period starts
# with an input edge. Where the two sources' breakpoints differed by rounding
# alone, ngspice repeated the time point and failed with too small a step
# (497.5 ns at tt), so the reference sits 101 ps off the input's edges.
REF_DELAY    = 0.25 / REF_HZ + 101e-12
RESET_RELEASE = 2e-9
STEP         = 2e-12            # largest time step, as the loop bench (Simulation cost, section 1.2)
SLOW_STEP    = 100e-12          # grid of the code and update-clock record

# Longer than the largest step, so d_cosim never shortens a step to place an
# output that the model gave early in it
COSIM_DELAY  = 5e-12
PERIOD_OUT   = 2 / INPUT_HZ

RUNT_DELAY   = 40e-12           # gives a last high pulse near 50 ps
RUN_CYCLES   = 16               # input cycles with the gates open before a stop is armed
STOP_CYCLES  = 324              # stop of 101.4 to 101.6 ns
DONE_CYCLES  = 16
OPEN_LIMIT   = 1280             # input cycles allowed for the gates to open or reopen
UPDATE_LIMIT = 160
RUN_LIMIT    = 1.6e-6           # the sequence ends near 1.05 us when every step succeeds
LEAST_GAP    = 50e-9
KINDS        = ("high", "low", "runt")

PROBES       = (0, 6, 12)       # adjuster values read for the lock code
PROBE_START  = 10e-9            # first slot, start-up included
PROBE_SLOT   = 4e-9

CODE_NAMES   = deck.CODE_BITS + deck.RANGE_BITS + deck.TRIM_BITS
ENABLE_NAMES = deck.ENABLE_BITS
AVERAGES     = ["avg_x", "avg_xb", "avg_i", "avg_q", "avg_ib", "avg_qb"]


class BenchError(RuntimeError):
    """A run or a build that failed."""


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# -----------------------------------------------------------------------------
# Corner and cells
# -----------------------------------------------------------------------------

class Setup:
    def __init__(self):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if name not in os.environ:
                sys.exit(f"loss: {name} is not set; run through signoff "
                         f"(signoff sim signoff/azuq.toml loss --corner tt)")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.header = (f".include {os.environ['SIGNOFF_HEADER']}\n"
                       f".include {os.environ['SIGNOFF_NETLIST']}\n"
                       f".include {ROOT / 'blocks' / 'azuq.sp'}\n")
        self.folder.mkdir(parents=True, exist_ok=True)


# -----------------------------------------------------------------------------
# Initial conditions
# -----------------------------------------------------------------------------

def initial_conditions(setup):
    """Both poles of every average at vdd/2, near their readings at 50% duty.

    The bias and the divider start from zero. The divider's own start-up
    device takes about 4 ns either way, and preset divider outputs (one
    pair high, one low) stalled it with both latches holding.
    """
    values = {}
    for name in AVERAGES:
        values[f"xazuq.{name}"] = values[f"xazuq.x{name}.mid"] = setup.vdd / 2
    return ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in values.items())


# -----------------------------------------------------------------------------
# Lock code from one open-loop run
# -----------------------------------------------------------------------------

def probe_end(slot):
    return PROBE_START + slot * PROBE_SLOT


def probe_bits(values):
    """Code bits holding each value of s for one probe slot, with 20 ps edges."""
    codes = [deck.signed_to_code(value) for value in values]
    lines = []
    for index, name in enumerate(deck.CODE_BITS):
        points = []
        for slot, code in enumerate(codes):
            level = "{vdd}" if (code >> index) & 1 else "0"
            start = 0.0 if slot == 0 else probe_end(slot - 1) + 20e-12
            points += [f"{start:.6g} {level}", f"{probe_end(slot):.6g} {level}"]
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def lock_code(setup, initial):
    """Adjuster value where XOR and XNOR of I and Q have equal means.

    The mean of each gate output over the last four output periods of a slot
    equals the settled reading of its RC average, so no settling of the
    averages is simulated. s > 0 lengthens the I-to-Q spacing, so the
    reading grows with s.
    """
    measures, names = [], []
    for slot in range(len(PROBES)):
        stop = probe_end(slot)
        for node in ("x", "xb"):
            label = f"mean_{node}_{slot}"
            names.append(label)
            measures.append(f"meas tran {label} avg v(xazuq.{node}) "
                            f"from={stop - 4 * PERIOD_OUT:.6g} to={stop:.6g}")
    text = "\n".join([
        f"AZUQ open-loop probes, s = {' '.join(str(value) for value in PROBES)}",
        setup.header,
        loop.SUPPLY,
        deck.clock_source("clkin", INPUT_HZ, INPUT_DUTY),
        deck.top_instance(),
        loop.control_sources(loop.RANGE, enables=0, park=1),
        probe_bits(PROBES),
        deck.output_loads(),
        initial,
        ".options method=trap",
        ".control",
        f"tran {STEP:g} {probe_end(len(PROBES) - 1):.6g} uic",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"
    folder = setup.folder / "probes"
    folder.mkdir(exist_ok=True)
    path = folder / "probes.sp"
    path.write_text(text)
    figures = ngspice.run(path, folder, measures=names).figures
    readings = {value: figures[f"mean_x_{slot}"] - figures[f"mean_xb_{slot}"]
                for slot, value in enumerate(PROBES)}

    # A divider that has not started reads near -vdd
    for value, reading in readings.items():
        if abs(reading) > 0.25 * setup.vdd:
            raise BenchError(f"XOR less XNOR of {reading * 1e3:.1f} mV at s = {value}: "
                             f"the divider is not running")
    return null_of(readings), readings


def null_of(readings):
    """Zero of the reading against s, between the pair that brackets it.

    Outside the probes, the two readings nearest zero are extrapolated.
    """
    values = sorted(readings)
    for low, high in zip(values, values[1:]):
        if readings[low] <= 0 < readings[high]:
            return low + (high - low) * -readings[low] / (readings[high] - readings[low])
    near, far = sorted(values, key=lambda value: abs(readings[value]))[:2]
    if readings[far] == readings[near]:
        raise BenchError(f"equal readings at s = {near} and {far}")
    return near - readings[near] * (far - near) / (readings[far] - readings[near])


# -----------------------------------------------------------------------------
# Controller and stop sequencer, one Verilator model
# -----------------------------------------------------------------------------

# Two Verilator models in one ngspice run crash it, so the sequencer that
# stops the input shares the controller's model. It reads the controller's
# en[0] and park, and holds the input through the clkin source.
COSIM_TOP = r"""`timescale 1ns / 1ps

module loss_cosim #(
    parameter int RESET_CODE_S  = 0,
    parameter int RESET_RANGE   = 3,
    parameter int RESET_TRIM_I  = 8,
    parameter int RESET_TRIM_Q  = 8,
    parameter int RESET_TRIM_IB = 8,
    parameter int RESET_TRIM_QB = 8,
    parameter int PRESET_VALID  = 1,
    parameter int RUN_CYCLES    = 16,
    parameter int STOP_CYCLES   = 324,
    parameter int DONE_CYCLES   = 16,
    parameter int OPEN_LIMIT    = 1280,
    parameter int UPDATE_LIMIT  = 160
) (
    input  logic [5:0]  din,
    output logic [7:0]  dout_high,
    output logic [31:0] dout_low,
    output logic [3:0]  stimulus
);

    azuq_cosim #(
        .RESET_CODE_S  (RESET_CODE_S),
        .RESET_RANGE   (RESET_RANGE),
        .RESET_TRIM_I  (RESET_TRIM_I),
        .RESET_TRIM_Q  (RESET_TRIM_Q),
        .RESET_TRIM_IB (RESET_TRIM_IB),
        .RESET_TRIM_QB (RESET_TRIM_QB),
        .PRESET_VALID  (PRESET_VALID)
    ) controller (
        .din       (din[5:2]),
        .dout_high (dout_high),
        .dout_low  (dout_low)
    );

    loss_sequencer #(
        .RUN_CYCLES   (RUN_CYCLES),
        .STOP_CYCLES  (STOP_CYCLES),
        .DONE_CYCLES  (DONE_CYCLES),
        .OPEN_LIMIT   (OPEN_LIMIT),
        .UPDATE_LIMIT (UPDATE_LIMIT)
    ) sequencer (
        .raw        (din[1]),
        .raw_late   (din[0]),
        .update     (din[3]),
        .open_gates (controller.en[0] && !controller.park),
        .hold_high  (stimulus[3]),
        .hold_low   (stimulus[2]),
        .done       (stimulus[1])
    );

    assign stimulus[0] = 1'b0;

endmodule

// Stops the free-running input raw high, low and after a runt, in that
// order. A stop is armed once the gates have been open for RUN_CYCLES input
// cycles and starts at the first rising edge of raw after an update-clock
// edge, so the loss counter sees its last change as late as it can. The
// input returns after STOP_CYCLES cycles, at a falling edge of raw, where
// either hold changes without an edge of its own.
module loss_sequencer #(
    parameter int RUN_CYCLES   = 16,
    parameter int STOP_CYCLES  = 324,
    parameter int DONE_CYCLES  = 16,
    parameter int OPEN_LIMIT   = 1280,
    parameter int UPDATE_LIMIT = 160
) (
    input  logic raw,
    input  logic raw_late,
    input  logic update,
    input  logic open_gates,
    output logic hold_high,
    output logic hold_low,
    output logic done
);

    typedef enum logic [1:0] {WAIT_OPEN, WAIT_UPDATE, HOLD, FINISHED} state_t;
    typedef enum logic [1:0] {STOP_HIGH, STOP_LOW, STOP_RUNT, NO_STOP} kind_t;

    state_t      state       = WAIT_OPEN;
    kind_t       kind        = STOP_HIGH;
    logic [10:0] open_count  = '0;
    logic [10:0] waited      = '0;
    logic        update_last = 1'b0;
    logic        high_kept   = 1'b0;
    logic        low_kept    = 1'b0;
    logic        cut         = 1'b0;

    logic [10:0] open_needed;
    assign open_needed = 11'(kind == NO_STOP ? DONE_CYCLES : RUN_CYCLES);

    always_ff @(posedge raw) begin
        update_last <= update;
        waited      <= waited + 11'd1;
        case (state)
            WAIT_OPEN: begin
                open_count <= open_gates ? open_count + 11'd1 : 11'd0;
                if (open_gates && open_count == open_needed) begin
                    state  <= (kind == NO_STOP) ? FINISHED : WAIT_UPDATE;
                    waited <= '0;
                end else if (waited == 11'(OPEN_LIMIT)) begin
                    state <= FINISHED;
                end
            end
            WAIT_UPDATE: begin
                if (update && !update_last) begin
                    state  <= HOLD;
                    waited <= '0;
                end else if (waited == 11'(UPDATE_LIMIT)) begin
                    state <= FINISHED;
                end
            end
            HOLD: begin
                if (waited == 11'(STOP_CYCLES)) begin
                    state      <= WAIT_OPEN;
                    kind       <= kind_t'(kind + 2'd1);
                    open_count <= '0;
                    waited     <= '0;
                end
            end
            default: ;
        endcase
    end

    logic holding_high;
    logic holding_low;
    logic holding_runt;

    assign holding_high = state == HOLD && kind == STOP_HIGH;
    assign holding_low  = state == HOLD && (kind == STOP_LOW || kind == STOP_RUNT);
    assign holding_runt = state == HOLD && kind == STOP_RUNT;

    // Every hold ends at a falling edge of raw
    always_ff @(negedge raw) begin
        high_kept <= holding_high;
        low_kept  <= holding_low;
    end

    // The runt ends RUNT_DELAY after the rising edge of raw
    always_ff @(posedge raw_late)
        cut <= holding_runt;

    assign hold_high = holding_high || high_kept;
    assign hold_low  = low_kept || cut;
    assign done      = state == FINISHED;

endmodule
"""

COSIM_INPUTS  = ["ref_clk", "rst_n", "upd_clk", "cmp", "raw", "raw_late"]
STIMULUS_BITS = ["hold_high", "hold_low", "done", "stimulus_spare"]
MODEL_PORTS   = {**deck.COSIM_PORTS, "stimulus": STIMULUS_BITS}


def model_order(outputs_h, inputs_h):
    """Output nodes in the model's port order, read from vlnggen's headers."""
    port = re.compile(r"VL_DATA\(\s*\d*\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)")
    inputs = port.findall(inputs_h)
    if inputs != [("din", str(len(COSIM_INPUTS) - 1), "0")]:
        raise BenchError(f"model inputs {inputs}, expected din[{len(COSIM_INPUTS) - 1}:0]")
    outputs = port.findall(outputs_h)
    widths = {name: (str(len(nodes) - 1), "0") for name, nodes in MODEL_PORTS.items()}
    if sorted(name for name, _, _ in outputs) != sorted(widths) or any(
            (msb, lsb) != widths[name] for name, msb, lsb in outputs):
        raise BenchError(f"model outputs {outputs}, expected {widths}")
    return [node for name, _, _ in outputs for node in MODEL_PORTS[name]]


def build_model(setup, preset):
    """Controller with the preset codes as reset values, and the sequencer."""
    folder = setup.folder / "cosim"
    folder.mkdir(exist_ok=True)
    top = folder / "loss_cosim.sv"
    top.write_text(COSIM_TOP)
    sources = [str(top), str(ROOT / "benches" / "cosim" / "azuq_cosim.sv")]
    sources += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    parameters = {"PRESET_VALID": 1, "RESET_CODE_S": preset, "RESET_RANGE": loop.RANGE,
                  "RESET_TRIM_I": loop.TRIM_MID, "RESET_TRIM_Q": loop.TRIM_MID,
                  "RESET_TRIM_IB": loop.TRIM_MID, "RESET_TRIM_QB": loop.TRIM_MID,
                  "RUN_CYCLES": RUN_CYCLES, "STOP_CYCLES": STOP_CYCLES,
                  "DONE_CYCLES": DONE_CYCLES, "OPEN_LIMIT": OPEN_LIMIT,
                  "UPDATE_LIMIT": UPDATE_LIMIT}
    command = ["ngspice", "vlnggen", "--", "--top-module", "loss_cosim",
               *[f"-G{name}={value}" for name, value in parameters.items()], *sources]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / "vlnggen.log").write_text(result.stdout)
    libraries = sorted(set(folder.glob("*.so")) | set(folder.glob(".so")))
    if result.returncode != 0 or len(libraries) != 1:
        raise BenchError(f"model build failed, see {folder / 'vlnggen.log'}")
    headers = folder / "_obj_dir"
    order = model_order((headers / "outputs.h").read_text(), (headers / "inputs.h").read_text())
    return libraries[0], order


# -----------------------------------------------------------------------------
# Loss run
# -----------------------------------------------------------------------------

FAST = ["clkin", "out_i", "out_q", "out_ib", "out_qb"] + ENABLE_NAMES
SLOW = ["upd_clk", "park", "locked"] + CODE_NAMES + ["hold_high", "hold_low", "done"]


def loss_deck(setup, library, order, initial):
    vdd = setup.vdd
    period = 1.0 / INPUT_HZ
    high = INPUT_DUTY * period - RAMP
    period_ref = 1.0 / REF_HZ
    controller = [node for node in order if node not in STIMULUS_BITS]
    spare = ["locked", "loss", "cal_done", "cal_fail", "fast_gear", "spare"] + STIMULUS_BITS
    analog_in = " ".join(COSIM_INPUTS)
    digital_in = " ".join(f"dig_{name}" for name in COSIM_INPUTS)
    return "\n".join([
        "AZUQ loss of input",
        setup.header,
        loop.SUPPLY,

        # input, held by the sequencer
        f"vraw raw 0 pulse(0 {{vdd}} 0 {RAMP:.6g} {RAMP:.6g} {high:.6g} {period:.6g})",
        f"vraw_late raw_late 0 pulse(0 {{vdd}} {RUNT_DELAY:.6g} {RAMP:.6g} {RAMP:.6g} {high:.6g} "
        f"{period:.6g})",
        "bclkin clkin_src 0 v=min(max(v(raw), v(hold_high)), v(vdd) - v(hold_low))",
        "rclkin_src clkin_src clkin 50",

        # controller and sequencer
        f"vref ref_clk 0 pulse(0 {{vdd}} {REF_DELAY:.6g} 20p 20p {period_ref / 2 - 20e-12:.6g} "
        f"{period_ref:.6g})",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 20e-12:.6g} {{vdd}})",
        deck.top_instance(),
        f"aloss_in [{analog_in}] [{digital_in}] loss_adc",
        f"aloss [{digital_in}] [{' '.join(f'dig_{name}' for name in order)}] loss_model",
        f"aloss_out [{' '.join(f'dig_{name}' for name in controller)}] [{' '.join(controller)}] "
        "loss_dac",
        f"aloss_hold [{' '.join(f'dig_{name}' for name in STIMULUS_BITS)}] "
        f"[{' '.join(STIMULUS_BITS)}] hold_dac",
        ".model loss_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f'.model loss_model d_cosim simulation="{library}" delay={COSIM_DELAY:g}',
        ".model loss_dac dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p",
        f".model hold_dac dac_bridge out_low=0 out_high={{vdd}} t_rise={RAMP:.6g} t_fall={RAMP:.6g}",
        *[f"rhold_{name} {name} 0 1meg" for name in spare],

        deck.output_loads(),
        initial,
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(FAST + SLOW)}",
        f"stop when v(done) > {vdd / 2:.4f}",
        f"tran {SLOW_STEP:g} {RUN_LIMIT:.6g} 0 {STEP:g} uic",
        f"wrdata fast.txt {' '.join(FAST)}",
        f"linearize {' '.join(SLOW)}",
        f"wrdata slow.txt {' '.join(SLOW)}",
        ".endc",
        ".end",
    ]) + "\n"


# The transient pauses when the sequencer is done, and ngspice reports the
# pause as an interrupted run. Those lines pass only after the condition.
DONE_LINE  = re.compile(r"condition met: stop\s+when v\(done\)")
PAUSE_LINE = re.compile(r"doAnalyses: pause requested|tran simulation interrupted")


def run_loss(path, folder):
    """Run the loss deck; returns the per-point and the gridded records."""
    (folder / ".spiceinit").write_text(f"osdi {ngspice.OSDI}\nset num_threads=1\n")
    for name in ("fast.txt", "slow.txt"):
        if (folder / name).exists():
            (folder / name).unlink()
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (folder / (path.stem + ".log")).write_text(log)
    tail = "\n".join(log.splitlines()[-30:])
    if result.returncode != 0:
        raise BenchError(f"{path.name}: ngspice exit {result.returncode}\n{tail}")
    finished = bool(DONE_LINE.search(log))
    errors = [line for line in log.splitlines() if ngspice.ERROR_LINE.search(line)
              and not (finished and PAUSE_LINE.search(line))]
    if errors:
        raise BenchError(f"{path.name}: {errors[0].strip()}\n{tail}")

    fast = losscheck.read_record(folder / "fast.txt", FAST)
    slow = losscheck.read_record(folder / "slow.txt", SLOW)
    end = fast["time"][-1]
    if not finished:
        if end < RUN_LIMIT * (1 - 1e-6):
            raise BenchError(f"{path.name}: transient ended at {end:.6e} s\n{tail}")
        raise BenchError(f"{path.name}: the stop sequence did not finish in {RUN_LIMIT * 1e9:.0f} ns")

    # linearize fills its grid up to the stop time of the tran command
    kept = slow["time"] <= end
    slow = {name: wave[kept] for name, wave in slow.items()}
    return fast, slow


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def check_kinds(stops):
    """The three stops in their planned order: high, low after a whole pulse, runt."""
    if len(stops) != len(KINDS):
        raise losscheck.LossError(f"{len(stops)} input stops found, {len(KINDS)} planned")
    whole = INPUT_DUTY / INPUT_HZ
    high, low, runt = stops
    if not high.rising:
        raise losscheck.LossError("the first stop does not hold the input high")
    if low.rising or not 0.8 * whole < low.last_high < 1.2 * whole:
        raise losscheck.LossError(f"the second stop does not end a whole pulse "
                                  f"({low.last_high * 1e12:.1f} ps)")
    if runt.rising or not runt.last_high < 0.6 * whole:
        raise losscheck.LossError(f"the third stop does not end on a runt "
                                  f"({runt.last_high * 1e12:.1f} ps)")


def last_before(edges, time):
    earlier = edges[edges <= time]
    return float(earlier[-1]) if len(earlier) else float("nan")


def first_after(edges, time):
    later = edges[edges > time]
    return float(later[0]) if len(later) else float("nan")


def report(setup, fast, slow):
    vdd = setup.vdd
    stops = losscheck.input_stops(fast["time"], fast["clkin"], vdd, LEAST_GAP)
    check_kinds(stops)
    ends = [stop.last_edge for stop in stops[1:]] + [float(fast["time"][-1])]
    results = [losscheck.stop_figures(fast, slow, vdd, PERIOD_OUT, stop, end,
                                      CODE_NAMES, ENABLE_NAMES)
               for stop, end in zip(stops, ends)]

    level = vdd / 2
    updates = measure.crossings(slow["time"], slow["upd_clk"], level, "rise", hysteresis=0.05 * vdd)
    parks = measure.crossings(slow["time"], slow["park"], level, "rise", hysteresis=0.05 * vdd)
    releases = measure.crossings(slow["time"], slow["park"], level, "fall", hysteresis=0.05 * vdd)

    print(f"{'stop':>5} {'last_ns':>8} {'pulse_ps':>8} {'update_ns':>9} {'park_sig_ns':>11} "
          f"{'park_ns':>8} {'codes':>5} {'late':>4} {'return_ns':>9} {'release_ns':>10} "
          f"{'reopen_ns':>9} {'short':>5} {'least_pct':>9}")
    for kind, result in zip(KINDS, results):
        stop = result.stop
        pulse = "-" if math.isnan(stop.last_high) else f"{stop.last_high * 1e12:.1f}"
        update = (stop.last_edge - last_before(updates, stop.returned)) * 1e9
        park_signal = (first_after(parks, stop.last_edge) - stop.last_edge) * 1e9
        release = (first_after(releases, stop.returned) - stop.returned) * 1e9
        park = f"{result.park * 1e9:.2f}" + ("" if result.parked else "+")
        print(f"{kind:>5} {stop.last_edge * 1e9:8.2f} {pulse:>8} {update:9.2f} {park_signal:11.2f} "
              f"{park:>8} {result.code_changes:5d} {result.late_pulses:4d} "
              f"{(stop.returned - stop.last_edge) * 1e9:9.2f} {release:10.2f} "
              f"{(result.reopen - stop.returned) * 1e9:9.2f} {result.return_short_pulses:5d} "
              f"{100 * result.least_return_pulse:9.1f}")
    for kind, result in zip(KINDS, results):
        if not result.parked:
            print(f"stop {kind}: an output was still high when the input returned, "
                  f"so park_ns is the stop length")

    for name, value in losscheck.worst(results).items():
        print(f"{name} = {value:.3f}" if name == "park_ns" else f"{name} = {value}")


def main():
    setup = Setup()
    cpu = {}

    initial = initial_conditions(setup)

    start = child_seconds()
    lock, readings = lock_code(setup, initial)
    preset = min(max(round(lock), -63), 63)
    cpu["probes"] = child_seconds() - start
    print(f"corner {setup.corner}: XOR less XNOR "
          + ", ".join(f"{reading * 1e3:+.2f} mV at s {value}" for value, reading in readings.items())
          + f"; lock code {lock:.2f}, preset at s {preset}")

    start = child_seconds()
    library, order = build_model(setup, preset)
    cpu["build"] = child_seconds() - start

    start = child_seconds()
    path = setup.folder / "loss.sp"
    path.write_text(loss_deck(setup, library, order, initial))
    fast, slow = run_loss(path, setup.folder)
    cpu["loss"] = child_seconds() - start
    print(f"loss run: {len(fast['time'])} time points over {fast['time'][-1] * 1e9:.1f} ns")

    report(setup, fast, slow)
    print("CPU " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu.items())
          + f", {sum(cpu.values()):.0f} s in all")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.NgspiceError, measure.WaveformError) as error:
        sys.exit(f"loss: {error}")
