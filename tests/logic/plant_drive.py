# =============================================================================
# plant_drive.py: controller RTL closed around a model plant
# =============================================================================

from collections import namedtuple

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, ReadOnly, Timer
from cocotb.utils import get_sim_time

from azuq.model import Gains, Plant, signed_code
from azuq_model import UpdateClock, reference_clock, read_trims, bus_idle

# Gains typed in from the tt block figures of the project's results table
# (range 3 step 0.51 ps, range 2 step 0.96 ps, XOR gain 9.07 mV/ps, trim LSB
# 0.286%, I raw duty 50.51%, 1.2 ns and 3 ns poles). Ranges 1 and 0 double
# the step of range 2, and the skew, offset and other raw duties are assumed.
VDD = 0.7
STEP_PS = {0: 4.08, 1: 2.04, 2: 0.96, 3: 0.51}

UPDATE_PHASE_PS = 3000

Row = namedtuple("Row", "s range_code trims locked fast_gear cal_done cal_fail en park")

_running_tasks = []


def sample(dut):
    return Row(signed_code(int(dut.code.value)), int(dut.range.value), tuple(read_trims(dut)),
               bool(dut.locked.value), bool(dut.fast_gear.value), bool(dut.cal_done.value),
               bool(dut.cal_fail.value), int(dut.en.value), bool(dut.park.value))


def typed_gains(input_hz, skew_ps=-7.3):
    return Gains(corner="tt", input_hz=input_hz, adjuster_step_ps=STEP_PS, skew_ps=skew_ps,
                 detector_gain_v_per_ps=9.07e-3, comparator_offset_v=0.4e-3, trim_step_pct=0.286,
                 raw_duty_pct=(50.51, 50.2, 50.9, 49.6), average_tau_s=1.2e-9, phase_tau_s=3e-9,
                 window_v=0.0288 * VDD, vdd=VDD)


class StuckPlant(Plant):
    def __init__(self, gains, level):
        super().__init__(gains)
        self.level = level

    def comparator(self, sel, swap, code, range_code, trims, time_s, controls_time_s=None):
        return self.level

# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------


class Bench:
    """The RTL closed around one plant, with its rows at each update edge."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.release_ps = None
        self.update = None
        self.times = []
        self.rows = []

    def now_s(self):
        return (get_sim_time("ps") - self.release_ps) * 1e-12

    async def start(self, upd_period_ps, upd_phase_ps=UPDATE_PHASE_PS):
        dut = self.dut
        while _running_tasks:
            _running_tasks.pop().cancel()
        await Timer(1, unit="ns")
        bus_idle(dut)
        dut.cmp.value = 0
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.upd_clk.value = 0
        self.update = UpdateClock(dut.upd_clk, upd_period_ps, upd_phase_ps)
        _running_tasks.append(cocotb.start_soon(reference_clock(dut.ref_clk)))
        _running_tasks.append(cocotb.start_soon(self.update.run()))
        await Timer(25, unit="ns")
        dut.rst_n.value = 1
        self.release_ps = get_sim_time("ps")
        _running_tasks.append(cocotb.start_soon(self.drive_comparator()))
        _running_tasks.append(cocotb.start_soon(self.record()))

    def keep(self, coroutine):
        """Run a monitor that the next start cancels."""
        task = cocotb.start_soon(coroutine)
        _running_tasks.append(task)
        return task

    async def drive_comparator(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.upd_clk)
            dut.cmp.value = self.plant.comparator(int(dut.sel.value), int(dut.swap.value),
                                                  int(dut.code.value), int(dut.range.value),
                                                  read_trims(dut), self.now_s())

    async def record(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.upd_clk)
            await ReadOnly()
            self.times.append(self.now_s())
            self.rows.append(sample(dut))

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.upd_clk)

    # Loss of input

    async def stop(self, level=0, stop_plant=False):
        """Stop the update clock at level 1 ns after its edge to that level;
        return (edge, stop) times."""
        edge = RisingEdge if level else FallingEdge
        await edge(self.dut.upd_clk)
        edge_s = self.now_s()
        await Timer(1, unit="ns")
        stop_s = self.now_s()
        self.update.stop_level = level
        self.update.running = False
        if stop_plant:
            self.plant.stop(stop_s)
        return edge_s, stop_s

    def restart(self, restart_plant=False):
        return_s = self.now_s()
        self.update.running = True
        if restart_plant:
            self.plant.restart(return_s)
        return return_s

    async def stop_and_return(self, periods):
        """Stop the update clock low for whole periods; return (stop, return) times."""
        _, stop_s = await self.stop(0)
        await Timer(periods * self.update.period_ps, unit="ps")
        return stop_s, self.restart()
