# =============================================================================
# test_gates.py: gates shut while calibration or a preset moves codes
# =============================================================================

import cocotb
from cocotb.triggers import ReadOnly, ReadWrite, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from azuq.model import Plant, signed_code
from azuq_model import bus_read, bus_write, CONTROL, PRESET_S, PRESET_RANGE, PRESET_TRIM
from plant_drive import Bench, sample, typed_gains

INPUT_100_MHZ   = 6.4e9            # input clock of a 100 MHz update clock
INPUT_50_MHZ    = 3.2e9

CALIBRATE       = 1 << 0
PRESET_VALID    = 1 << 1
GATE_ENABLE     = 1 << 4

# The retimer passes en to the gates 1.9 to 2.8 output cycles after it
# changes, on the phases, which stand still while the input is stopped.
RETIMER_CYCLES  = 2.8
UPDATE_DIVISION = 32

# Update edges land 50 ps before a reference edge, and the first capture of
# the shut resolves late there, the slowest way to the gates.
UPDATE_PHASE_PS = 9950
CAPTURE_WINDOW  = 100              # ps before a reference edge

CONTROLS        = ("code", "range", "trim_i", "trim_q", "trim_ib", "trim_qb")
PRESET_CODE     = -62
PRESET_TRIMS    = (6, 9, 7, 10)    # I, Q, Ib, Qb

CAL_LIMIT       = 1000             # update cycles to cal_done
OPEN_LIMIT      = 40               # update cycles to lock with the gates open
ARRIVAL_LIMIT   = 20               # update cycles from a write to the codes it moves
LOSS_PERIODS    = 20
LEAST_MOVES     = 20               # code changes that a calibration makes at least

# -----------------------------------------------------------------------------
# Enables at the gates
# -----------------------------------------------------------------------------


def describe(name, old, new):
    if name == "code":
        return f"s {signed_code(old)} to {signed_code(new)}"
    return f"{name} {old} to {new}"


class GateWatch:
    """Every code change, judged against en and its retimed copy.

    Time on the phases runs only while the input runs. A retimed copy is
    taken as open for the whole 2.8 output cycles after any open en, which
    covers the shortest latency too.
    """

    def __init__(self, bench):
        self.bench = bench
        self.output_ps = bench.update.period_ps / UPDATE_DIVISION
        self.stopped_ps = 0.0
        self.stop_ps = None
        dut = bench.dut
        now = get_sim_time("ps")
        self.enables = [(self.phase_ps(now), int(dut.en.value))]
        self.moves = []
        bench.keep(self.follow_enables())
        for name in CONTROLS:
            bench.keep(self.follow(name, getattr(dut, name)))

    def phase_ps(self, time_ps):
        stopped = self.stopped_ps
        if self.stop_ps is not None:
            stopped += time_ps - self.stop_ps
        return time_ps - stopped

    def input_stopped(self):
        self.stop_ps = get_sim_time("ps")

    def input_started(self):
        self.stopped_ps += get_sim_time("ps") - self.stop_ps
        self.stop_ps = None

    async def follow_enables(self):
        while True:
            await ValueChange(self.bench.dut.en)
            self.enables.append((self.phase_ps(get_sim_time("ps")), int(self.bench.dut.en.value)))

    async def follow(self, name, signal):
        value = int(signal.value)
        while True:
            await ValueChange(signal)
            now = get_sim_time("ps")
            self.moves.append((now, self.phase_ps(now), name, value, int(signal.value)))
            value = int(signal.value)

    def open_enables(self, phase_ps):
        """Values of en seen by the gates at phase_ps, open ones only."""
        earliest = phase_ps - RETIMER_CYCLES * self.output_ps
        before = [value for at_ps, value in self.enables if at_ps <= earliest]
        within = [value for at_ps, value in self.enables if earliest < at_ps <= phase_ps]
        return [value for value in before[-1:] + within if value]

    def moves_between(self, start_ps, end_ps):
        return [move for move in self.moves if start_ps <= move[0] <= end_ps]

    def check(self, start_ps, end_ps, what):
        """No code change in the span while an enable can reach a gate."""
        moves = self.moves_between(start_ps, end_ps)
        for time_ps, phase_ps, _, _, _ in moves:
            open_values = self.open_enables(phase_ps)
            if open_values:
                changes = ", ".join(describe(name, old, new) for at_ps, _, name, old, new in moves
                                    if at_ps == time_ps)
                raise AssertionError(f"{what}: {changes} at {time_ps / 1000:.1f} ns with the enables "
                                     f"open (en or its retimed copy 0x{max(open_values):X})")
        return moves



class LateCapture:
    """The first flop of the shut's synchroniser, resolving late.

    A change of gate_shut within CAPTURE_WINDOW before a reference edge is
    put back to its old value in shut_meta, so it is taken one cycle later.
    A design without that synchroniser gets no late captures, which the
    cases count at their end.
    """

    def __init__(self, bench):
        self.late = 0
        try:
            self.source = bench.dut.sequencer.gate_shut
            self.flop = bench.dut.shut_meta
        except AttributeError:
            return
        self.clock = bench.dut.ref_clk
        self.changes = [(get_sim_time("ps"), int(self.source.value))]
        bench.keep(self.follow())
        bench.keep(self.capture())

    def value_at(self, time_ps):
        value = self.changes[0][1]
        for changed_ps, level in self.changes:
            if changed_ps > time_ps:
                break
            value = level
        return value

    async def follow(self):
        while True:
            await ValueChange(self.source)
            self.changes.append((get_sim_time("ps"), int(self.source.value)))
            del self.changes[:-8]

    async def capture(self):
        while True:
            await RisingEdge(self.clock)
            edge_ps = get_sim_time("ps")
            await ReadWrite()
            before = self.value_at(edge_ps - CAPTURE_WINDOW)
            if int(self.flop.value) != before:
                self.flop.value = before
                self.late += 1

    def check(self):
        assert self.late > 0, "the shut was never captured late"

# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------


async def wait_row(bench, condition, limit, what):
    for _ in range(limit):
        await RisingEdge(bench.dut.upd_clk)
        await ReadOnly()
        row = sample(bench.dut)
        if condition(row):
            return row
    raise AssertionError(f"{what} not reached within {limit} update cycles")


async def locked_and_open(input_hz):
    """Calibration from reset, then lock with the gates open."""
    gains = typed_gains(input_hz)
    bench = Bench(cocotb.top, Plant(gains, from_zero=True))
    await bench.start(round(gains.update_period_s * 1e12), UPDATE_PHASE_PS)
    late = LateCapture(bench)
    await wait_row(bench, lambda row: row.cal_done, CAL_LIMIT, "cal_done")
    await wait_row(bench, lambda row: row.locked and row.en == 0xF and not row.park, OPEN_LIMIT,
                   "lock with the gates open")
    await Timer(1, unit="ns")
    return bench, GateWatch(bench), late


async def write_control(dut, bits):
    control = await bus_read(dut, CONTROL) & ~(CALIBRATE | PRESET_VALID | GATE_ENABLE)
    await bus_write(dut, CONTROL, control | bits)


async def calibration_request(input_hz, gate_enable):
    bench, watch, late = await locked_and_open(input_hz)
    dut = bench.dut
    gate = GATE_ENABLE if gate_enable else 0
    if gate_enable:
        await write_control(dut, gate)
        await bench.cycles(4)
    before = sample(dut)

    start_ps = get_sim_time("ps")
    await write_control(dut, CALIBRATE | gate)
    await wait_row(bench, lambda row: not row.cal_done, ARRIVAL_LIMIT, "calibration start")
    row = await wait_row(bench, lambda row: row.cal_done, CAL_LIMIT, "cal_done after the request")
    done_ps = get_sim_time("ps")
    moves = watch.check(start_ps, done_ps, "calibration request")
    assert len(moves) >= LEAST_MOVES, f"calibration made only {len(moves)} code changes"
    assert not row.cal_fail, f"cal_fail after the request, row {row}"

    # The gates open again as after any calibration
    await wait_row(bench, lambda row: row.en == 0xF, OPEN_LIMIT, "gates open after calibration")
    late.check()
    dut._log.info("calibration request with gate enable %d: s %d to %d over %d code changes, "
                  "none with an enable open; gates open again after cal_done",
                  gate_enable, before.s, row.s, len(moves))


async def preset_write(input_hz, gate_enable):
    bench, watch, late = await locked_and_open(input_hz)
    dut = bench.dut
    gate = GATE_ENABLE if gate_enable else 0
    if gate_enable:
        await write_control(dut, gate)
        await bench.cycles(4)
    before = sample(dut)
    trims = PRESET_TRIMS
    assert before.s - PRESET_CODE > 60, f"s = {before.s} is too near the preset"

    start_ps = get_sim_time("ps")
    await bus_write(dut, PRESET_S, PRESET_CODE & 0x7F)
    await bus_write(dut, PRESET_RANGE, before.range_code)
    await bus_write(dut, PRESET_TRIM, sum(trim << 4 * index for index, trim in enumerate(trims)))
    await write_control(dut, PRESET_VALID | gate)
    await wait_row(bench, lambda row: row.s == PRESET_CODE and row.trims == trims, ARRIVAL_LIMIT,
                   "preset codes")
    load_ps = get_sim_time("ps")
    moves = watch.check(start_ps, load_ps, "preset write")
    assert moves, "the preset moved no code"

    await wait_row(bench, lambda row: row.en == 0xF, OPEN_LIMIT, "gates open after the preset")
    late.check()
    dut._log.info("preset write with gate enable %d: s %d to %d in %d code changes, none with an "
                  "enable open; gates open again", gate_enable, before.s, PRESET_CODE, len(moves))

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------


@cocotb.test()
async def calibration_request_with_gate_enable_at_100_mhz(dut):
    await calibration_request(INPUT_100_MHZ, True)


@cocotb.test()
async def calibration_request_with_gate_enable_at_50_mhz(dut):
    await calibration_request(INPUT_50_MHZ, True)


@cocotb.test()
async def calibration_request_at_100_mhz(dut):
    await calibration_request(INPUT_100_MHZ, False)


@cocotb.test()
async def calibration_request_at_50_mhz(dut):
    await calibration_request(INPUT_50_MHZ, False)


@cocotb.test()
async def preset_write_at_100_mhz(dut):
    await preset_write(INPUT_100_MHZ, False)


@cocotb.test()
async def preset_write_at_50_mhz(dut):
    await preset_write(INPUT_50_MHZ, False)


@cocotb.test()
async def preset_write_with_gate_enable_at_100_mhz(dut):
    await preset_write(INPUT_100_MHZ, True)


@cocotb.test()
async def loss_while_the_gates_shut(dut):
    # The input stops two update cycles after a calibration request with the
    # gate enable set, before the shut enables can reach the gates. The
    # retimer then holds them open until the phases run again.
    bench, watch, late = await locked_and_open(INPUT_100_MHZ)
    await write_control(dut, GATE_ENABLE)
    await bench.cycles(4)

    start_ps = get_sim_time("ps")
    await write_control(dut, CALIBRATE | GATE_ENABLE)
    await wait_row(bench, lambda row: not row.cal_done, ARRIVAL_LIMIT, "calibration start")
    await bench.cycles(1)
    await bench.stop(0)
    watch.input_stopped()
    await Timer(LOSS_PERIODS * bench.update.period_ps, unit="ps")
    bench.restart()
    watch.input_started()
    assert int(dut.loss.value) == 1, "loss not taken while the input was stopped"

    row = await wait_row(bench, lambda row: row.cal_done, CAL_LIMIT, "cal_done after the loss")
    moves = watch.check(start_ps, get_sim_time("ps"), "loss while the gates shut")
    assert len(moves) >= LEAST_MOVES, f"calibration made only {len(moves)} code changes"
    assert not row.cal_fail, f"cal_fail after the loss, row {row}"
    late.check()
    dut._log.info("loss during the shut: calibration ended at s = %d after %d code changes, none "
                  "with an enable open", row.s, len(moves))

