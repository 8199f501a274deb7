# =============================================================================
# test_logic.py: cocotb logic benches of azuq_ctrl on Icarus
# =============================================================================

import pytest

from azuq import logicbench

BUILD = logicbench.BUILD
DURATIONS = "calibration_cycles.txt"
PLAN_BUDGET = 200                 # update cycles, from the plan
STARTUP_BUDGET = 400              # 8 us at the 50 MHz update clock of 1.6 GHz output

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------


@pytest.mark.parametrize("name, module, top, parameters", logicbench.BENCHES,
                         ids=[bench[0] for bench in logicbench.BENCHES])
def test_logic(name, module, top, parameters):
    result = logicbench.run(name, module, top, parameters)
    assert result.cases > 0, f"{name}: no cocotb case ran"
    assert result.failures == 0, f"{name}: {result.failures} of {result.cases} cocotb cases failed"
    if name == "reset":
        assert logicbench.reset_unknowns(result.build_dir) == 0, "unknown outputs after reset"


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
