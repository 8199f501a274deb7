# =============================================================================
# logicbench.py: builds and runs the controller's cocotb benches on Icarus
# =============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tests" / "logic"
BUILD = ROOT / "build" / "logic"

# Written by the reset bench: one line per unknown output bit seen
UNKNOWNS = "reset_unknowns.txt"

# The gate netlist of azuq_ctrl from Yosys, simulated on cells whose flops
# change in random order
NETLIST_TOP = "azuq_ctrl_netlist"
NETLIST = "azuq_ctrl_netlist.v"
SKEWED_CELLS = LOGIC / "skewed_cells.v"

PRESET = {"PRESET_VALID": 1, "RESET_CODE_S": 6, "RESET_RANGE": 3}
WRAPPER = {"PRESET_VALID": 1, "RESET_CODE_S": -4, "RESET_RANGE": 2, "RESET_TRIM_I": 1,
           "RESET_TRIM_Q": 2, "RESET_TRIM_IB": 3, "RESET_TRIM_QB": 4}

# -----------------------------------------------------------------------------
# Benches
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
    ("loops",         "test_loops",         "azuq_ctrl",  {}),
    ("gates",         "test_gates",         "azuq_ctrl",  {}),
    ("netlist",       "test_netlist",       NETLIST_TOP,  {}),
    ("cosim_wrapper", "test_cosim_wrapper", "azuq_cosim", WRAPPER),
]


def synthesise(build_dir):
    """Flattened gate netlist of azuq_ctrl with its default parameters."""
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    netlist = build_dir / NETLIST
    netlist.unlink(missing_ok=True)
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = (f"read_slang {sources} --top azuq_ctrl; synth -top azuq_ctrl -flatten; dffunmap; "
              f"rename azuq_ctrl {NETLIST_TOP}; write_verilog -noattr -noexpr {netlist}")
    result = subprocess.run(["yosys", "-q", "-l", str(build_dir / "yosys.log"), "-p", script],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not netlist.exists():
        raise RuntimeError(f"Yosys did not write {netlist}, see {build_dir / 'yosys.log'}")
    return netlist


class BenchResult:
    def __init__(self, name, cases, failures, build_dir):
        self.name = name
        self.cases = cases
        self.failures = failures
        self.build_dir = build_dir


def run(name, module, top, parameters, build_root=BUILD):
    """Build one bench in Icarus, run its cases, and count them from results.xml."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    if str(LOGIC) not in sys.path:
        sys.path.insert(0, str(LOGIC))
    build_dir = Path(build_root) / name
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if top == "azuq_cosim":
        sources.append(ROOT / "benches" / "cosim" / "azuq_cosim.sv")
    if top == NETLIST_TOP:
        sources = [synthesise(build_dir), SKEWED_CELLS]
    runner.build(
        sources=sources,
        hdl_toplevel=top,
        parameters=parameters,
        build_dir=build_dir,
        timescale=("1ns", "1ps"),
        always=True,
    )
    results = build_dir / "results.xml"
    for stale in (results, *build_dir.glob("*.txt")):
        stale.unlink(missing_ok=True)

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
    if not results.exists():
        raise RuntimeError(f"{name}: no results.xml, the simulator did not finish")
    cases, failures = get_results(results)
    return BenchResult(name, cases, failures, build_dir)


def reset_unknowns(build_dir):
    """Unknown output bits recorded by the reset bench; the record must exist."""
    record = Path(build_dir) / UNKNOWNS
    if not record.exists():
        raise RuntimeError(f"{record} missing: the reset bench wrote no record")
    return len([line for line in record.read_text().splitlines() if line.strip()])
