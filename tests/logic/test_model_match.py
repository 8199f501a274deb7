# =============================================================================
# test_model_match.py: controller RTL against the Python model, edge by edge
# =============================================================================

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, ReadOnly, Timer
from cocotb.utils import get_sim_time

from azuq.model import Controller, Gains, Plant, GEAR_FAST, signed_code
from azuq_model import (UpdateClock, reference_clock, read_trims, bus_idle, bus_read, bus_write,
                        CONTROL, PRESET_S, PRESET_RANGE, PRESET_TRIM)

# Gains typed in from the tt block figures of the project's results table
# (range 3 step 0.51 ps, XOR gain 9.07 mV/ps, trim LSB 0.286%, raw duty
# 50.51%, 1.2 ns and 3 ns poles), with an assumed skew and offset.
VDD = 0.7
STEP_PS = {0: 4.08, 1: 2.04, 2: 0.96, 3: 0.51}

REF_PHASE_S = 5e-9                 # first reference edge after reset release
UPDATE_PHASE_PS = 3000
LOSS_PERIODS = 20

_running_tasks = []


def gains(input_hz, skew_ps=-7.3):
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


def row_of(record):
    return (record.s, record.range_code, record.trims, record.locked, record.fast_gear,
            record.cal_done, record.cal_fail, record.en, record.park)

# -----------------------------------------------------------------------------
# RTL side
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

    async def start(self, upd_period_ps):
        dut = self.dut
        while _running_tasks:
            _running_tasks.pop().cancel()
        await Timer(1, unit="ns")
        bus_idle(dut)
        dut.cmp.value = 0
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.upd_clk.value = 0
        self.update = UpdateClock(dut.upd_clk, upd_period_ps, UPDATE_PHASE_PS)
        _running_tasks.append(cocotb.start_soon(reference_clock(dut.ref_clk)))
        _running_tasks.append(cocotb.start_soon(self.update.run()))
        await Timer(25, unit="ns")
        dut.rst_n.value = 1
        self.release_ps = get_sim_time("ps")
        _running_tasks.append(cocotb.start_soon(self.drive_comparator()))
        _running_tasks.append(cocotb.start_soon(self.record()))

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
            self.rows.append((signed_code(int(dut.code.value)), int(dut.range.value),
                              tuple(read_trims(dut)), bool(dut.locked.value),
                              bool(dut.fast_gear.value), bool(dut.cal_done.value),
                              bool(dut.cal_fail.value), int(dut.en.value), bool(dut.park.value)))

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.upd_clk)

    async def stop_and_return(self, periods):
        """Stop the update clock low for whole periods; return (stop, return) times."""
        await FallingEdge(self.dut.upd_clk)
        await Timer(1, unit="ns")
        stop_s = self.now_s()
        self.update.stop_level = 0
        self.update.running = False
        await Timer(periods * self.update.period_ps, unit="ps")
        self.update.running = True
        return stop_s, self.now_s()

# -----------------------------------------------------------------------------
# Model side and comparison
# -----------------------------------------------------------------------------


def model_for(bench, plant):
    return Controller(plant, ref_phase_s=REF_PHASE_S, first_update_s=bench.times[0])


def compare(dut, bench, controller):
    controller.run(bench.times[-1] + 1e-12)
    model = controller.records[:len(bench.rows)]
    assert len(model) == len(bench.rows), f"model {len(model)} update edges, RTL {len(bench.rows)}"
    for index, (time_s, row, record) in enumerate(zip(bench.times, bench.rows, model)):
        assert abs(record.time_s - time_s) < 1e-12, f"edge {index}: model at {record.time_s}, RTL at {time_s}"
        assert row_of(record) == row, (f"edge {index} at {time_s * 1e9:.1f} ns: "
                                       f"model {row_of(record)}, RTL {row}")
    dut._log.info("%d update edges equal, last row %s", len(bench.rows), bench.rows[-1])


async def calibrate_and_track(dut, input_hz, cycles):
    plant_gains = gains(input_hz)
    bench = Bench(dut, Plant(plant_gains))
    await bench.start(round(plant_gains.update_period_s * 1e12))
    await bench.cycles(cycles)
    assert any(row[3] for row in bench.rows), "the RTL never locked"
    compare(dut, bench, model_for(bench, Plant(plant_gains)))

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------


@cocotb.test()
async def calibration_and_tracking_at_3g2(dut):
    await calibrate_and_track(dut, 6.4e9, 500)


@cocotb.test()
async def calibration_and_tracking_at_1g6(dut):
    await calibrate_and_track(dut, 3.2e9, 300)


@cocotb.test()
async def loss_and_relock(dut):
    plant_gains = gains(6.4e9)
    bench = Bench(dut, Plant(plant_gains))
    await bench.start(round(plant_gains.update_period_s * 1e12))
    await bench.cycles(400)
    stop_s, return_s = await bench.stop_and_return(LOSS_PERIODS)
    await bench.cycles(60)
    assert bench.rows[-1][3] and bench.rows[-1][7] == 0xF, "the RTL did not relock"

    controller = model_for(bench, Plant(plant_gains))
    controller.stop_input(stop_s)
    controller.start_input(return_s)
    compare(dut, bench, controller)


@cocotb.test()
async def duty_step_in_slow_gear(dut):
    plant_gains = gains(6.4e9)
    bench = Bench(dut, Plant(plant_gains))
    await bench.start(round(plant_gains.update_period_s * 1e12))
    await bench.cycles(400)
    await Timer(2, unit="ns")
    step_s = bench.now_s()
    bench.plant.set_input_duty(0.54, step_s)
    await bench.cycles(150)

    controller = model_for(bench, Plant(plant_gains))
    controller.set_input_duty(0.54, step_s)
    compare(dut, bench, controller)


@cocotb.test()
async def calibration_request(dut):
    plant_gains = gains(6.4e9)
    bench = Bench(dut, Plant(plant_gains))
    await bench.start(round(plant_gains.update_period_s * 1e12))
    await bench.cycles(350)
    control = await bus_read(dut, CONTROL)
    await bus_write(dut, CONTROL, control | 0x1)
    write_s = bench.now_s()
    await bench.cycles(320)

    controller = model_for(bench, Plant(plant_gains))
    controller.run(write_s + 1e-12)
    controller.write_control(calibrate=True)
    compare(dut, bench, controller)


@cocotb.test()
async def preset_load_in_forced_fast_gear(dut):
    plant_gains = gains(6.4e9)
    bench = Bench(dut, Plant(plant_gains))
    await bench.start(round(plant_gains.update_period_s * 1e12))
    await bench.cycles(350)
    await bus_write(dut, PRESET_S, (-20) & 0x7F)
    await bus_write(dut, PRESET_RANGE, 2)
    await bus_write(dut, PRESET_TRIM, 0x3579)
    control = await bus_read(dut, CONTROL)
    await bus_write(dut, CONTROL, control | 0x2 | 0x4)
    write_s = bench.now_s()
    await bench.cycles(120)

    controller = model_for(bench, Plant(plant_gains))
    controller.run(write_s + 1e-12)
    controller.write_presets(-20, 2, (9, 7, 5, 3))
    controller.write_control(preset_valid=True, gear_force=GEAR_FAST)
    compare(dut, bench, controller)


@cocotb.test()
async def stuck_comparator(dut):
    plant_gains = gains(6.4e9)
    bench = Bench(dut, StuckPlant(plant_gains, 1))
    await bench.start(round(plant_gains.update_period_s * 1e12))
    await bench.cycles(420)
    assert not any(row[3] for row in bench.rows), "the RTL locked on a stuck comparator"
    compare(dut, bench, model_for(bench, StuckPlant(plant_gains, 1)))
