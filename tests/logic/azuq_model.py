# =============================================================================
# azuq_model.py: behavioural analog path, clocks and bus for cocotb
# =============================================================================

import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer, ReadOnly
from cocotb.utils import get_sim_time

# -----------------------------------------------------------------------------
# Analog path
# -----------------------------------------------------------------------------

# Adjuster step in ps for each range code. The starve current doubles with
# each range code, so range 3 has the finest step.
ADJUSTER_STEP_PS = {0: 2.0, 1: 1.0, 2: 0.5, 3: 0.25}
TRIM_STEP_PCT = 0.3

# Ladder taps at vdd x (0.5 +- 0.0288) read as spacing error, per output period
WINDOW_FRACTION = 0.0288 / 2
OUTPUT_PERIOD_PS = 312.5
UPDATE_DIVISION = 32


def signed_code(code):
    magnitude = code & 0x3F
    return magnitude if code & 0x40 else -magnitude


class AnalogPath:
    """Quadrature spacing and duty cycles seen by the comparator."""

    def __init__(self, spacing_error_ps=0.0, duty_pct=(50.0, 50.0, 50.0, 50.0),
                 offset_ps=0.05, offset_pct=0.02, step_ps=None, input_duty_pct=50.0,
                 lag=0.0):
        self.spacing_error_ps = spacing_error_ps
        self.lag = lag
        self.lag_ps = 0.0
        self.last_code = None
        self.duty_pct = list(duty_pct)
        self.offset_ps = offset_ps
        self.offset_pct = offset_pct
        self.step_ps = dict(step_ps or ADJUSTER_STEP_PS)
        self.input_duty_pct = input_duty_pct
        self.output_period_ps = OUTPUT_PERIOD_PS

    @property
    def window_ps(self):
        return WINDOW_FRACTION * self.output_period_ps

    @property
    def total_error_ps(self):
        """Static skew plus the input high time beyond half its period."""
        input_period_ps = self.output_period_ps / 2
        return self.spacing_error_ps + (self.input_duty_pct - 50.0) / 100.0 * input_period_ps

    def null_s(self, range_code):
        return -self.total_error_ps / self.step_ps[range_code]

    def spacing_ps(self, code, range_code):
        return self.total_error_ps + self.step_ps[range_code] * signed_code(code)

    def duty(self, index, trim):
        return self.duty_pct[index] + TRIM_STEP_PCT * (trim - 8)

    def comparator(self, sel, swap, code, range_code, trims):
        """Return cmp; trims are ordered I, Q, Ib, Qb.

        A detector with lag keeps reading that fraction of the last code step
        until the code moves again.
        """
        if code != self.last_code:
            if self.last_code is not None:
                self.lag_ps = self.lag * (self.spacing_ps(self.last_code, range_code)
                                          - self.spacing_ps(code, range_code))
            self.last_code = code
        error = self.spacing_ps(code, range_code) + self.lag_ps
        duty = [self.duty(i, trims[i]) for i in range(4)]
        offset = self.offset_ps
        if sel == 0:
            difference = error
        elif sel == 1:
            difference, offset = duty[0] - 50.0, self.offset_pct
        elif sel == 2:
            difference, offset = duty[2] - 50.0, self.offset_pct
        elif sel == 3:
            difference, offset = duty[3] - 50.0, self.offset_pct
        elif sel == 4:
            difference, offset = duty[1] - duty[0], self.offset_pct
        elif sel == 5:
            difference = error - self.window_ps
        elif sel == 6:
            difference = error + self.window_ps
        else:
            difference = 0.0
        if swap:
            difference = -difference
        return int(difference + offset > 0)


def read_trims(dut):
    return [int(dut.trim_i.value), int(dut.trim_q.value),
            int(dut.trim_ib.value), int(dut.trim_qb.value)]


async def drive_comparator(dut, path):
    """Fire the comparator on every falling edge of upd_clk."""
    while True:
        await FallingEdge(dut.upd_clk)
        controls = (dut.sel, dut.swap, dut.code, dut.range, dut.trim_i, dut.trim_q,
                    dut.trim_ib, dut.trim_qb)
        if all(signal.value.is_resolvable for signal in controls):
            dut.cmp.value = path.comparator(int(dut.sel.value), int(dut.swap.value),
                                            int(dut.code.value), int(dut.range.value),
                                            read_trims(dut))

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------


class UpdateClock:
    """Update clock that can stop high or low and start again.

    Each edge can be moved by a seeded random amount, so an edge that is
    aligned with ref_clk lands on either side of it from cycle to cycle.
    """

    def __init__(self, signal, period_ps=10000, phase_ps=0, jitter_ps=0, seed=1):
        self.signal = signal
        self.period_ps = period_ps
        self.phase_ps = phase_ps
        self.jitter_ps = jitter_ps
        self.random = random.Random(seed)
        self.running = True
        self.stop_level = 0
        self.rising_edges = 0
        self.last_rise_ps = 0

    async def _edge_at(self, ideal_ps):
        target = ideal_ps
        if self.jitter_ps:
            target += self.random.randint(-self.jitter_ps, self.jitter_ps)
        delay = target - get_sim_time("ps")
        if delay > 0:
            await Timer(delay, unit="ps")

    async def run(self):
        self.signal.value = 0
        high = self.period_ps // 2
        ideal = get_sim_time("ps") + self.phase_ps
        while True:
            await self._edge_at(ideal)
            rise = self.running or self.stop_level == 1
            if rise and int(self.signal.value) == 0:
                self.signal.value = 1
                self.rising_edges += 1
                self.last_rise_ps = get_sim_time("ps")
            await self._edge_at(ideal + high)
            if self.running or self.stop_level == 0:
                self.signal.value = 0
            ideal += self.period_ps


async def reference_clock(signal, period_ps=10000):
    high = period_ps // 2
    while True:
        signal.value = 1
        await Timer(high, unit="ps")
        signal.value = 0
        await Timer(period_ps - high, unit="ps")

# -----------------------------------------------------------------------------
# Register bus
# -----------------------------------------------------------------------------

CONTROL = 0x00
PRESET_S = 0x01
PRESET_RANGE = 0x02
PRESET_TRIM = 0x03
STATUS = 0x04
FREQUENCY = 0x05
LIVE_CODE = 0x06
LIVE_TRIM = 0x07

STATUS_LOCKED = 1 << 0
STATUS_LOSS = 1 << 1
STATUS_CAL_FAIL = 1 << 2
STATUS_CAL_DONE = 1 << 3
STATUS_FAST_GEAR = 1 << 4
STATUS_MONITOR = 1 << 5
STATUS_PARK = 1 << 6
STATUS_CAL_VALID = 1 << 7
STATUS_STICKY = 1 << 8


def bus_idle(dut):
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0


async def bus_write(dut, address, data):
    await RisingEdge(dut.ref_clk)
    dut.psel.value = 1
    dut.pwrite.value = 1
    dut.paddr.value = address
    dut.pwdata.value = data
    await RisingEdge(dut.ref_clk)
    dut.penable.value = 1
    await RisingEdge(dut.ref_clk)
    bus_idle(dut)


async def bus_read(dut, address):
    await RisingEdge(dut.ref_clk)
    dut.psel.value = 1
    dut.pwrite.value = 0
    dut.paddr.value = address
    await RisingEdge(dut.ref_clk)
    dut.penable.value = 1
    await ReadOnly()
    data = int(dut.prdata.value)
    await RisingEdge(dut.ref_clk)
    bus_idle(dut)
    return data

# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------


_running_tasks = []


async def start(dut, path, upd_period_ps=10000, upd_phase_ps=3000, upd_jitter_ps=0):
    """Reset the controller and start both clocks and the comparator.

    The update clock is the I phase divided by 32, so its period also sets
    the output period of the path.
    """
    path.output_period_ps = upd_period_ps / UPDATE_DIVISION
    while _running_tasks:
        _running_tasks.pop().cancel()
    await Timer(1, unit="ns")
    bus_idle(dut)
    dut.cmp.value = 0
    dut.rst_n.value = 0
    dut.ref_clk.value = 0
    dut.upd_clk.value = 0
    update = UpdateClock(dut.upd_clk, upd_period_ps, upd_phase_ps, upd_jitter_ps)
    _running_tasks.append(cocotb.start_soon(reference_clock(dut.ref_clk)))
    _running_tasks.append(cocotb.start_soon(update.run()))
    _running_tasks.append(cocotb.start_soon(drive_comparator(dut, path)))
    await Timer(25, unit="ns")
    dut.rst_n.value = 1
    update.rising_edges = 0
    return update


async def wait_update_cycles(dut, count):
    for _ in range(count):
        await RisingEdge(dut.upd_clk)


async def wait_for(dut, condition, update_cycles, what):
    for _ in range(update_cycles):
        await RisingEdge(dut.upd_clk)
        await ReadOnly()
        if condition():
            return
    raise AssertionError(f"{what} not reached within {update_cycles} update cycles")
