# =============================================================================
# test_model_match.py: controller RTL against the Python model, edge by edge
# =============================================================================

from dataclasses import replace

import cocotb
from cocotb.triggers import Timer

from azuq.model import Controller, Plant, GEAR_FAST
from azuq_model import bus_read, bus_write, CONTROL, PRESET_S, PRESET_RANGE, PRESET_TRIM
from plant_drive import Bench, StuckPlant, typed_gains as gains

REF_PHASE_S = 5e-9                 # first reference edge after reset release
LOSS_PERIODS = 20


def row_of(record):
    return (record.s, record.range_code, record.trims, record.locked, record.fast_gear,
            record.cal_done, record.cal_fail, record.en, record.park)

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


async def relock_matches(dut, plant_gains):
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
async def loss_and_relock(dut):
    await relock_matches(dut, gains(6.4e9))


@cocotb.test()
async def double_loss_and_relock(dut):
    # The second stop comes as park is released
    plant_gains = gains(6.4e9)
    bench = Bench(dut, Plant(plant_gains))
    await bench.start(round(plant_gains.update_period_s * 1e12))
    await bench.cycles(400)
    first_stop_s, first_return_s = await bench.stop_and_return(LOSS_PERIODS)
    while bench.rows[-1][8] or bench.times[-1] < first_return_s:
        await bench.cycles(1)
    assert not bench.rows[-1][3], "the RTL relocked before the second stop"
    second_stop_s, second_return_s = await bench.stop_and_return(LOSS_PERIODS)
    await bench.cycles(60)
    assert bench.rows[-1][3] and bench.rows[-1][7] == 0xF, "the RTL did not relock"

    controller = model_for(bench, Plant(plant_gains))
    for stop_s, return_s in ((first_stop_s, first_return_s), (second_stop_s, second_return_s)):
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
async def relock_inside_a_dead_zone(dut):
    # 5 mV hides 1.08 LSB either side of the null, so first lock after
    # calibration and relock after a loss both search through the holds.
    await relock_matches(dut, replace(gains(6.4e9), comparator_offset_v=5e-3))


@cocotb.test()
async def stuck_comparator(dut):
    plant_gains = gains(6.4e9)
    bench = Bench(dut, StuckPlant(plant_gains, 1))
    await bench.start(round(plant_gains.update_period_s * 1e12))
    await bench.cycles(420)
    assert not any(row[3] for row in bench.rows), "the RTL locked on a stuck comparator"
    compare(dut, bench, model_for(bench, StuckPlant(plant_gains, 1)))
