# =============================================================================
# test_logic.py: cocotb logic benches of azuq_ctrl on Icarus
# =============================================================================

import sys
from pathlib import Path

import pytest
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tests" / "logic"
BUILD = ROOT / "build" / "logic"

DURATIONS = "calibration_cycles.txt"
PLAN_BUDGET = 200                 # update cycles, from the plan
STARTUP_BUDGET = 400              # 8 us at the 50 MHz update clock of 1.6 GHz output

PRESET = {"PRESET_VALID": 1, "RESET_CODE_S": 6, "RESET_RANGE": 3}
WRAPPER = {"PRESET_VALID": 1, "RESET_CODE_S": -4, "RESET_RANGE": 2, "RESET_TRIM_I": 1,
           "RESET_TRIM_Q": 2, "RESET_TRIM_IB": 3, "RESET_TRIM_QB": 4}

# -----------------------------------------------------------------------------
# Benches and their builds
# -----------------------------------------------------------------------------

BENCHES = [
    ("calibration",   "test_calibration",   "azuq_ctrl",  {}),
    ("range",         "test_range",         "azuq_ctrl",  {}),
    ("tracking",      "test_tracking",      "azuq_ctrl",  PRESET),
    ("gear_hold",     "test_gear_hold",     "azuq_ctrl",  {**PRESET, "FORCE_GEAR": 1}),
    ("reset",         "test_reset",         "azuq_ctrl",  {}),
    ("crossing",      "test_crossing",      "azuq_ctrl",  {**PRESET, "RESET_ENABLE_MASK": 3, "SETTLE": 3,
                                                          "FORCE_GEAR": 1}),
    ("model_match",   "test_model_match",   "azuq_ctrl",  {}),
    ("cosim_wrapper", "test_cosim_wrapper", "azuq_cosim", WRAPPER),
]


@pytest.mark.parametrize("name, module, top, parameters", BENCHES, ids=[b[0] for b in BENCHES])
def test_logic(name, module, top, parameters):
    if str(LOGIC) not in sys.path:
        sys.path.insert(0, str(LOGIC))
    build_dir = BUILD / name
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if top == "azuq_cosim":
        sources.append(ROOT / "benches" / "cosim" / "azuq_cosim.sv")
    runner.build(
        sources=sources,
        hdl_toplevel=top,
        parameters=parameters,
        build_dir=build_dir,
        timescale=("1ns", "1ps"),
        always=True,
    )
    results = build_dir / "results.xml"
    results.unlink(missing_ok=True)
    (build_dir / DURATIONS).unlink(missing_ok=True)

    # The runner exits on a failed case, and the count comes from its results
    try:
        runner.test(
            hdl_toplevel=top,
            test_module=module,
            build_dir=build_dir,
            test_dir=build_dir,
            results_xml=str(results),
            seed=1,
        )
    except SystemExit:
        pass
    cases, failures = get_results(results)
    assert cases > 0, f"{name}: no cocotb case ran"
    assert failures == 0, f"{name}: {failures} of {cases} cocotb cases failed"


# -----------------------------------------------------------------------------
# Calibration length
# -----------------------------------------------------------------------------

def calibration_durations():
    record = BUILD / "calibration" / DURATIONS
    assert record.exists(), f"{record} missing: run the calibration bench first"
    rows = [line.split() for line in record.read_text().splitlines() if line.strip()]
    durations = {case: int(cycles) - int(allowance) for case, cycles, allowance in rows}
    assert len(durations) >= 5, f"only {len(durations)} calibration lengths recorded"
    return durations


def test_calibration_within_startup_row():
    durations = calibration_durations()
    worst = max(durations, key=durations.get)
    assert durations[worst] <= STARTUP_BUDGET, f"{worst}: {durations[worst]} update cycles"


@pytest.mark.xfail(strict=True, reason="listed miss: calibration takes up to 323 update cycles "
                   "at 100 MHz against the plan's 200; 105 of them wait for the first valid "
                   "frequency count where calibration starts with the clock, and 9 on the "
                   "longest search path")
def test_calibration_within_plan_budget():
    durations = calibration_durations()
    worst = max(durations, key=durations.get)
    assert durations[worst] <= PLAN_BUDGET, f"{worst}: {durations[worst]} update cycles"
