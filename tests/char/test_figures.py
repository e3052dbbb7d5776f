"""Each kind of figure the characteriser reports, at one point, against a deck written apart from the characteriser
(tests/cases/char/elINV_1_point.sp: plain .tran and .meas at 0.1 ns, 10 fF, tt) and hand
formulas: C = Q / V, P = V * I, E = V * Q - C * V^2 - leakage."""

from __future__ import annotations

import re
import shutil
import subprocess

import pytest

from conftest import CASES, FIXTURES, SMALL_GRID
from elbrix.char import project

VDD = 1.8
LOAD_F = 10e-15
TOLERANCE = 0.03  # catches a factor of 2 and a swapped edge
POINT = (1, 1)  # (0.1 ns, 0.01 pF) in SMALL_GRID


@pytest.fixture(scope="module")
def hand(tmp_path_factory) -> dict[str, float]:
    folder = tmp_path_factory.mktemp("hand")
    deck = (CASES / "elINV_1_point.sp").read_text().replace("@MODELS@", str(project.models_path()))
    (folder / "elINV_1_point.sp").write_text(deck)
    shutil.copy(FIXTURES / "elINV_1.spice", folder)
    done = subprocess.run(["ngspice", "-b", "elINV_1_point.sp"], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.M))
    return {name: float(value) for name, value in found.items()}


def near(value: float, expected: float, tolerance: float = TOLERANCE) -> bool:
    return abs(value - expected) <= tolerance * abs(expected)


def test_point_is_the_hand_decks():
    assert SMALL_GRID.slew(POINT) == 0.1 and SMALL_GRID.load(POINT) == 0.01
    assert SMALL_GRID.mid == POINT  # pin capacitance is taken at the middle point too


def test_delay(inverter, hand):
    arc = inverter["outputs"]["Y"]["timing"][0]
    i, j = POINT
    rise_ns, fall_ns = hand["rise_delay"] * 1e9, hand["fall_delay"] * 1e9
    assert rise_ns > fall_ns * 1.1  # the pull-up is the weaker side: a swap would show
    assert near(arc["cell_rise"][i][j], rise_ns)
    assert near(arc["cell_fall"][i][j], fall_ns)


def test_transition(inverter, hand):
    arc = inverter["outputs"]["Y"]["timing"][0]
    i, j = POINT
    rise_ns, fall_ns = hand["rise_transition"] * 1e9, hand["fall_transition"] * 1e9
    assert rise_ns > fall_ns * 1.1
    assert near(arc["rise_transition"][i][j], rise_ns)
    assert near(arc["fall_transition"][i][j], fall_ns)


def test_pin_capacitance(inverter, hand):
    pin = inverter["inputs"]["A"]
    rise_pf = -hand["q_a_rise"] / VDD * 1e12  # the source delivers charge on the rising ramp
    fall_pf = hand["q_a_fall"] / VDD * 1e12
    assert 0.5e-3 < rise_pf < 5e-3  # a few fF, as a 0.42 + 0.84 um gate has
    assert abs(rise_pf - fall_pf) > 0.02 * fall_pf  # the two edges differ: a swap would show
    assert near(pin["rise_capacitance_pf"], rise_pf, 0.01)
    assert near(pin["fall_capacitance_pf"], fall_pf, 0.01)


def test_leakage(inverter, hand):
    states = {s["when"]: s["power_nw"] for s in inverter["leakage"]["states"]}
    a_low = -(hand["i_vpwr_alow"] + hand["i_vpb_alow"]) * VDD * 1e9
    a_high = -(hand["i_vpwr_ahigh"] + hand["i_vpb_ahigh"]) * VDD * 1e9
    assert a_high > 10 * a_low  # with A high the pull-up leaks: a swapped state would show
    assert near(states["!A"], a_low)
    assert near(states["A"], a_high)
    assert near(inverter["leakage"]["cell_nw"], (a_low + a_high) / 2)


def test_internal_energy(inverter, hand):
    arc = inverter["outputs"]["Y"]["timing"][0]
    i, j = POINT
    a_low = -(hand["i_vpwr_alow"] + hand["i_vpb_alow"]) * VDD
    a_high = -(hand["i_vpwr_ahigh"] + hand["i_vpb_ahigh"]) * VDD
    half_ramp, window = 0.1e-9 / 0.6 / 2, 10e-9
    # Y falls (A rises at 1 ns): nothing of the load comes from the supplies
    fall = (-(hand["q_vpwr_yfall"] + hand["q_vpb_yfall"]) * VDD
            - (a_low * half_ramp + a_high * (window - half_ramp)))
    # Y rises (A falls at 11 ns): the supplies also charge the load, C * V^2
    rise = (-(hand["q_vpwr_yrise"] + hand["q_vpb_yrise"]) * VDD - LOAD_F * VDD ** 2
            - (a_high * half_ramp + a_low * (window - half_ramp)))
    assert rise * 1e12 > 2e-3 and fall < 0  # pJ; the input's coupling returns charge on a fall
    assert near(arc["rise_energy_pj"][i][j], rise * 1e12)
    assert near(arc["fall_energy_pj"][i][j], fall * 1e12)
