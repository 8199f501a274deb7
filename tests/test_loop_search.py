# =============================================================================
# test_loop_search.py: lock-code search and preset of the loop bench
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

GAIN_V = 4.6e-3       # XOR less XNOR per LSB, near the tt figure


# -----------------------------------------------------------------------------
# Chain runs stood in by an error curve
# -----------------------------------------------------------------------------

class Chain:
    def __init__(self, error):
        self.error = error
        self.runs = []

    def __call__(self, setup, values, number):
        self.runs.append(list(values))
        readings = {}
        for value in values:
            difference = self.error(value)
            readings[value] = {"avg_x": 0.35 + difference / 2, "avg_xb": 0.35 - difference / 2,
                               "avg_i": 0.35, "avg_q": 0.35, "avg_ib": 0.35, "avg_qb": 0.35}
        return readings


def search(monkeypatch, error, runs=4):
    chain = Chain(error)
    monkeypatch.setattr(loop, "chain_run", chain)
    lock, readings, used = loop.find_lock_code(None, runs=runs)
    return lock, readings, used, chain


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_linear_null_found_in_two_runs(monkeypatch):
    lock, readings, used, chain = search(monkeypatch, lambda s: GAIN_V * (s - 5.7))
    assert lock == pytest.approx(5.7, abs=1e-9)
    assert used == 2
    assert chain.runs[0] == [0, 16, -16]
    assert {5, 6, 2, 9} <= set(readings)


def test_negative_null(monkeypatch):
    lock, _, _, _ = search(monkeypatch, lambda s: GAIN_V * (s + 20.25))
    assert lock == pytest.approx(-20.25, abs=1e-9)


def test_bent_curve_needs_a_third_run(monkeypatch):
    # Shallow below s = 4, so the first secant lands three codes low
    def error(s):
        return GAIN_V * ((s - 7.1) if s >= 4 else (4 - 7.1) + 0.2 * (s - 4))
    lock, _, used, chain = search(monkeypatch, error)
    assert lock == pytest.approx(7.1, abs=1e-9)
    assert used == 3
    assert chain.runs[1] == [4, 5, 1, 8]


def test_falling_curve_fails(monkeypatch):
    # A reading that falls with s has its sign swapped, so no adjacent pair
    # rises through zero and the search must stop.
    with pytest.raises(RuntimeError):
        search(monkeypatch, lambda s: -GAIN_V * (s - 5.7))


def test_flat_curve_fails(monkeypatch):
    with pytest.raises(RuntimeError):
        search(monkeypatch, lambda s: 1e-3)


# -----------------------------------------------------------------------------
# Preset
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("lock, preset", [(5.70, 2), (5.30, 9), (7.10, 11), (-20.25, -24),
                                          (-20.75, -17), (5.00, 9), (5.50, 9)])
def test_preset_between_three_and_a_half_and_four_lsb(lock, preset):
    assert loop.preset_value(lock) == preset
    assert 3.5 <= abs(preset - lock) <= 4


def test_preset_beyond_the_code_range_fails():
    with pytest.raises(RuntimeError):
        loop.preset_value(70.0)


# -----------------------------------------------------------------------------
# Code staircase
# -----------------------------------------------------------------------------

def staircase_value(text, time):
    """Signed value of s that the staircase sources hold at time."""
    code = 0
    for line in text.splitlines():
        name, _, _, wave = line.split(" ", 3)
        numbers = wave[len("pwl("):-1].replace("{vdd}", "1").split()
        times, levels = [float(x) for x in numbers[0::2]], [float(x) for x in numbers[1::2]]
        level = next(level for start, level in zip(reversed(times), reversed(levels))
                     if start <= time)
        code |= int(level) << int(name[len("vd"):])
    magnitude = code & 0x3F
    return magnitude if code & 0x40 else -magnitude


def test_staircase_holds_each_value_for_its_slot():
    values = [0, 16, -16, 37, -1]
    text = loop.staircase_bits(values)
    assert len(text.splitlines()) == 7
    for slot, value in enumerate(values):
        end = loop.slot_end(slot)
        assert staircase_value(text, end - 1e-12) == value
        assert staircase_value(text, end - loop.SLOT / 2 if slot else 1e-9) == value
