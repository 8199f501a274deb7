# =============================================================================
# test_ngspice.py: batch ngspice runner tests on small decks
# =============================================================================

import math
import shutil
from pathlib import Path

import pytest

from azuq.measure import crossings
from azuq.ngspice import NgspiceError, failed_measures, parse_figures, run

CASES = Path(__file__).parent / "cases"
PS    = 1e-12
RC    = 1e3 * 10e-15     # 1k into 10 fF

# =============================================================================
# Log parsing
# =============================================================================

LOG = """\
No. of Data Rows : 420
vdd                                        0.7
delay               =  6.936949e-12 targ=  2.743695e-11 trig=  2.050000e-11
delay_ps = 6.936949e+00
Error: measure  late  when(WHEN) : out of interval
 meas tran late when v(out)=0.8 rise=1 failed!
 .meas tran early when v(out)=0.9 fall=1 failed!
swing_mv = -1.5e+02
"""


def test_parse_figures():
    figures = parse_figures(LOG)
    assert figures == {"delay": 6.936949e-12, "delay_ps": 6.936949, "swing_mv": -150.0}


def test_failed_measures():
    assert failed_measures(LOG) == {"late", "early"}


# =============================================================================
# Runs
# =============================================================================

def test_rc_step(tmp_path):
    result = run(CASES / "rc_step.sp", tmp_path, wrdata="rc_step.txt", stop_time=200 * PS,
                 measures=("delay", "delay_ps"))
    assert (tmp_path / ".spiceinit").read_text().startswith("osdi ")
    assert (tmp_path / "rc_step.log").exists()

    # 50% delay of a step into RC is RC ln 2
    assert result.figures["delay"] == pytest.approx(RC * math.log(2), abs=0.1 * PS)
    assert result.figures["delay_ps"] == pytest.approx(result.figures["delay"] / PS, rel=1e-6)

    # the same delay from the written waveforms
    waves = result.waves
    start = crossings(waves["time"], waves["v(in)"], 0.35, "rise")[0]
    end = crossings(waves["time"], waves["v(out)"], 0.35, "rise")[0]
    assert end - start == pytest.approx(result.figures["delay"], abs=0.05 * PS)


def test_asap7_inverter(tmp_path):
    result = run(CASES / "inverter.sp", tmp_path, wrdata="inverter.txt", stop_time=300 * PS,
                 measures=("tphl", "tplh"))
    waves = result.waves
    falls = crossings(waves["time"], waves["v(out)"], 0.35, "fall")
    rises = crossings(waves["time"], waves["v(out)"], 0.35, "rise")
    assert len(falls) == 2 and len(rises) == 1

    # input crosses mid-rail at 26 ps rising and 126 ps falling
    assert falls[0] - 26 * PS == pytest.approx(result.figures["tphl"], abs=0.1 * PS)
    assert rises[0] - 126 * PS == pytest.approx(result.figures["tplh"], abs=0.1 * PS)
    assert 2 * PS < result.figures["tphl"] < 40 * PS
    assert 2 * PS < result.figures["tplh"] < 40 * PS


def test_short_run_raises(tmp_path):
    with pytest.raises(NgspiceError, match="ended at"):
        run(CASES / "rc_step.sp", tmp_path, wrdata="rc_step.txt", stop_time=400 * PS)


def test_stopped_run_raises(tmp_path):
    with pytest.raises(NgspiceError):
        run(CASES / "rc_stopped.sp", tmp_path, wrdata="rc_step.txt", stop_time=200 * PS)


def test_stale_data_not_used(tmp_path):
    shutil.copy(CASES / "wrdata_rc.txt", tmp_path / "other.txt")
    with pytest.raises(NgspiceError, match="not written"):
        run(CASES / "rc_step.sp", tmp_path, wrdata="other.txt", stop_time=200 * PS)


def test_netlist_error_raises(tmp_path):
    with pytest.raises(NgspiceError, match="missing_load|exit"):
        run(CASES / "unknown_subckt.sp", tmp_path, wrdata="rc_step.txt", stop_time=200 * PS)


def test_failed_measure_raises(tmp_path):
    with pytest.raises(NgspiceError, match="measure late failed"):
        run(CASES / "rc_failed_measure.sp", tmp_path, wrdata="rc_step.txt",
            stop_time=200 * PS, measures=("delay", "late"))


def test_error_line_raises(tmp_path):
    # the failed measure is not requested, but its error line still voids the run
    with pytest.raises(NgspiceError, match="Error: measure"):
        run(CASES / "rc_failed_measure.sp", tmp_path, wrdata="rc_step.txt",
            stop_time=200 * PS, measures=("delay",))


def test_exit_status_raises(tmp_path):
    with pytest.raises(NgspiceError, match="exit 1"):
        run(CASES / "no_such_deck.sp", tmp_path)


def test_missing_measure_raises(tmp_path):
    with pytest.raises(NgspiceError, match="rise_ps missing"):
        run(CASES / "rc_step.sp", tmp_path, wrdata="rc_step.txt", stop_time=200 * PS,
            measures=("delay", "rise_ps"))
