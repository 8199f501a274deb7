# =============================================================================
# test_mismatch.py: seeded delvtrand netlists and the seed statistic
# =============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from azuq import mismatch
from azuq.mismatch import MismatchError
from azuq.ngspice import run

CASES  = Path(__file__).parent / "cases"
SIGMA  = 0.010
MODELS = "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"


def case(name):
    return (CASES / name).read_text()


# =============================================================================
# Draws
# =============================================================================

def test_two_instances_draw_their_own_values():
    draws = mismatch.draws(mismatch.apply(case("mismatch_pair.sp"), 7, SIGMA))
    assert set(draws) == {"xa.nleg", "xb.nleg"}
    assert draws["xa.nleg"] != draws["xb.nleg"]


def test_two_equal_devices_differ_in_ngspice(tmp_path):
    circuit = mismatch.apply(case("mismatch_pair.sp"), 7, SIGMA)
    deck = tmp_path / "pair.sp"
    deck.write_text("\n".join([
        "per-instance mismatch",
        f".include {MODELS}",
        "vg g 0 0.35",
        "vda da 0 0.7",
        "vdb db 0 0.7",
        circuit,
        ".control",
        "op",
        "let ia_ua = -1e6*i(vda)",
        "let ib_ua = -1e6*i(vdb)",
        "print ia_ua ib_ua",
        ".endc",
        ".end",
    ]) + "\n")
    figures = run(deck, tmp_path, measures=("ia_ua", "ib_ua")).figures

    # 10 mV on one fin moves its current by several percent
    assert abs(figures["ia_ua"] - figures["ib_ua"]) > 0.02 * figures["ia_ua"]

    # the larger draw gives the larger current on this kit
    draws = mismatch.draws(circuit)
    assert (figures["ia_ua"] > figures["ib_ua"]) == (draws["xa.nleg"] > draws["xb.nleg"])


def test_same_seed_same_netlist():
    text = case("mismatch_layout.sp")
    assert mismatch.apply(text, 3, SIGMA) == mismatch.apply(text, 3, SIGMA)


def test_different_seeds_differ():
    text = case("mismatch_layout.sp")
    first = mismatch.draws(mismatch.apply(text, 3, SIGMA))
    second = mismatch.draws(mismatch.apply(text, 4, SIGMA))
    assert first.keys() == second.keys()
    assert all(first[name] != second[name] for name in first)


def test_sigma_scales_with_fin_count():
    lines = []
    for index in range(2000):
        lines.append(f"Na{index} d g 0 0 nmos_lvt l=20n nfin=1")
        lines.append(f"Nb{index} d g 0 0 nmos_lvt l=20n nfin=4")
        lines.append(f"Nc{index} d g 0 0 nmos_lvt l=20n nfin=4 nf=16")
    draws = mismatch.draws(mismatch.apply("\n".join(lines), 11, SIGMA))
    one = np.std([value for name, value in draws.items() if name.startswith("na")])
    four = np.std([value for name, value in draws.items() if name.startswith("nb")])
    sixty_four = np.std([value for name, value in draws.items() if name.startswith("nc")])
    assert one == pytest.approx(SIGMA, rel=0.06)
    assert four / one == pytest.approx(0.5, rel=0.08)
    assert sixty_four / one == pytest.approx(0.125, rel=0.08)


def test_continuation_lines_comments_and_fingers():
    text = mismatch.apply(case("mismatch_layout.sp"), 5, SIGMA)
    assert "$" not in text

    # the continued device becomes one line with its fins, fingers and draw
    split = [line for line in text.splitlines() if line.startswith("Nsplit")]
    assert len(split) == 1
    assert re.search(r"nfin=4 nf=16 delvtrand=\S+$", split[0])
    assert not any(line.startswith(("+", "*")) for line in text.splitlines())

    # every device carries exactly one draw, scaled by its own area
    assert mismatch.device_sigma("Nsingle b a vss vss nmos_lvt l=20n", SIGMA) == SIGMA
    assert mismatch.device_sigma("Nwide b a vdd vdd pmos_lvt l=20n nfin=4", SIGMA) == SIGMA / 2
    assert mismatch.device_sigma("Nsplit b a vss vss nmos_slvt l=20n nfin=4 nf=16",
                                 SIGMA) == SIGMA / 8
    assert mismatch.device_sigma("Nspaced b a vss vss nmos_lvt nfin=2 nf=2", SIGMA) == SIGMA / 2
    assert sorted(mismatch.draws(text)) == ["ntop", "xone.nsingle", "xone.nspaced",
                                            "xone.nsplit", "xone.nwide"]
    assert all(line.count("delvtrand=") == 1
               for line in text.splitlines() if line.startswith("N"))


def test_instances_keep_their_names_and_nodes():
    text = mismatch.apply(case("mismatch_layout.sp"), 5, SIGMA)
    instance = [line for line in text.splitlines() if line.startswith("xone")]
    assert instance == ["xone a b vdd 0 cell__mm1"]
    assert ".subckt cell__mm1 a b vdd vss cw=0.15f" in text
    assert ".subckt cell " not in text


def test_nested_instances_draw_apart():
    text = "\n".join([
        ".subckt leaf d g vss",
        "Nleaf d g vss vss nmos_lvt l=20n nfin=1",
        ".ends leaf",
        ".subckt pair d1 d2 g vss",
        "x1 d1 g vss leaf",
        "x2 d2 g vss leaf",
        ".ends pair",
        "xp a b g 0 pair",
        "xq c d g 0 pair",
    ])
    draws = mismatch.draws(mismatch.apply(text, 2, SIGMA))
    assert len(set(draws.values())) == 4
    assert sorted(draws) == ["xp.x1.nleaf", "xp.x2.nleaf", "xq.x1.nleaf", "xq.x2.nleaf"]


@pytest.mark.parametrize("text", [
    case("mismatch_no_device.sp"),
    "",
    ".subckt leg d g vss\nNleg d g vss vss nmos_lvt nfin=1\n.ends leg\n",
])
def test_netlist_with_no_device_fails(text):
    with pytest.raises(MismatchError):
        mismatch.apply(text, 1, SIGMA)


@pytest.mark.parametrize("text", [
    "Nbad d g 0 0 nmos_lvt l=20n nfin={fins}",
    "Nbad d g 0 0 nmos_lvt l=20n nfin=0",
    "Nbad d g 0 0 nmos_lvt l=20n nfin=2.5",
    "Nbad d g 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.01",
    "Nbad d g 0 0 nmos_lvt l=20n nfin=2 m=2",
    "xbad a b missing",
    ".include other.sp\nNok d g 0 0 nmos_lvt",
    ".subckt open a\nNok a a 0 0 nmos_lvt\nxopen a open",
    "+ nfin=2\nNok d g 0 0 nmos_lvt",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(MismatchError):
        mismatch.apply(text, 1, SIGMA)


@pytest.mark.parametrize("sigma", [0.0, -0.01, math.nan])
def test_sigma_must_be_positive(sigma):
    with pytest.raises(MismatchError):
        mismatch.apply(case("mismatch_pair.sp"), 1, sigma)


# =============================================================================
# Statistic
# =============================================================================

def test_statistic_mean_plus_three_sigma():
    # six seeds: mean 1, sample sigma sqrt(6)
    values = [0, 0, 0, 0, 0, 6]
    expected = 1 + 3 * math.sqrt(6)
    assert mismatch.statistic(values, "max") == pytest.approx(expected)
    assert mismatch.statistic(values[::-1], "max") == pytest.approx(expected)
    assert mismatch.statistic([-value for value in values], "min") == pytest.approx(-expected)


def test_statistic_worst_seed():
    # eleven seeds: mean + 3 sigma is 0.995, under the worst seed
    values = [0.0] * 10 + [1.0]
    assert mismatch.statistic(values, "max") == 1.0
    assert mismatch.statistic(values[::-1], "max") == 1.0
    assert mismatch.statistic([-value for value in values], "min") == -1.0
    assert mismatch.statistic([-value for value in values[::-1]], "min") == -1.0


def test_statistic_direction_picks_the_worse_side():
    values = [2.0, 4.0]
    assert mismatch.statistic(values, "max") > 4.0
    assert mismatch.statistic(values, "min") < 2.0


@pytest.mark.parametrize("values, direction", [
    ([1.0], "max"),
    ([], "max"),
    ([1.0, math.nan], "max"),
    ([1.0, math.inf], "min"),
    ([[1.0, 2.0]], "max"),
    ([1.0, 2.0], "worst"),
])
def test_statistic_refuses_garbled_input(values, direction):
    with pytest.raises(MismatchError):
        mismatch.statistic(values, direction)
