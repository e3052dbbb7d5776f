"""mux2b_boost figures on planted waveforms (python/elbrix/bench/boost.py)."""

import subprocess
import sys
from pathlib import Path

import pytest

from elbrix.bench.__main__ import main
from elbrix.bench.boost import WaveError, figures, read_waves
from elbrix.bench.histories import MUX2B, History, deck, default_history, mux2b_deck

VDD = 1.8
ROOT = Path(__file__).resolve().parents[2]
PROBES = MUX2B.probes()     # S A0 A1 X xdut.g0 xdut.g1 xdut.m xdut.r xref.g0 xref.g1


def pwl(points, t):
    """Value of a piecewise-linear wave [(ns, V), ...] at t ns."""
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def write_waves(path, history, signals, step_ns=0.005):
    """A wave file as the deck writes it; signals maps a probe to its PWL, others sit at 0."""
    end = history.end_ns() + 0.01
    rows = ["time " + " ".join(f"v({p.lower()})" for p in PROBES)]
    t = 0.0
    while t <= end:
        rows.append(f"{t * 1e-9:.6e} " + " ".join(f"{pwl(signals.get(p, [(0, 0.0)]), t):.6f}" for p in PROBES))
        t += step_ns
    path.write_text("\n".join(rows) + "\n")


def one_rise(gate_rise, twin=None, restorer_fall_ns=3.3, trimmer_pull=None, pre=1.7):
    """A1 rises at 3 ns and falls at 6 ns with S = 1. gate_rise: the pass gate's rise while A1 ramps
    (3.0 to 3.08 ns); trimmer_pull: a later rise to this level once R has fallen."""
    h = History(MUX2B, {"S": 1, "A0": 0, "A1": 0})
    h.change("A1", 1, "a1_rise")
    h.change("A1", 0, "a1_fall")
    gate = [(0, pre), (3.0, pre), (3.08, pre + gate_rise), (restorer_fall_ns, pre + gate_rise)]
    if trimmer_pull is not None:
        gate += [(restorer_fall_ns + 0.3, trimmer_pull)]
    gate += [(6.0, gate[-1][1]), (6.08, VDD), (9.1, VDD)]
    signals = {
        "S": [(0, VDD)],
        "A1": [(0, 0), (3.0, 0), (3.0833, VDD), (6.0, VDD), (6.0833, 0)],
        "X": [(0, 0), (3.1, 0), (3.2, VDD), (6.1, VDD), (6.2, 0)],
        "xdut.m": [(0, 0), (3.05, 0), (3.15, VDD), (6.05, VDD), (6.15, 0)],
        "xdut.r": [(0, VDD), (restorer_fall_ns - 0.1, VDD), (restorer_fall_ns + 0.1, 0), (6.1, 0), (6.2, VDD)],
        "xdut.g1": gate,
        "xref.g1": twin or [(0, pre)],
    }
    return h, signals


def run(tmp_path, history, signals):
    path = tmp_path / "wave.dat"
    write_waves(path, history, signals)
    return figures(MUX2B, history, read_waves(path, PROBES), VDD)


# ---------------------------------------------------------------- boost window
def test_boost_is_the_rise_while_the_trimmer_is_off(tmp_path):
    h, s = one_rise(0.45)
    assert run(tmp_path, h, s).boost_v == pytest.approx(0.45, abs=0.005)


def test_window_end_between_samples_counts(tmp_path):
    # the gate climbs 0.5 V over 0.4 ns; R has fallen 10 % at 3.2 + 0.1 * 0.2 = 3.22 ns, between samples
    h, s = one_rise(0.0, restorer_fall_ns=3.3)
    s["xdut.g1"] = [(0, 1.7), (3.0, 1.7), (3.4, 2.2), (6.0, 2.2), (6.08, VDD)]
    path = tmp_path / "wave.dat"
    write_waves(path, h, s, step_ns=0.1)
    fig = figures(MUX2B, h, read_waves(path, PROBES), VDD)
    assert fig.boost_v == pytest.approx(0.5 * 0.22 / 0.4, abs=0.005)


@pytest.mark.parametrize("restorer_pre, counted", [(VDD * 0.9 - 0.005, False), (VDD * 0.9 + 0.005, True)])
def test_edge_that_finds_the_trimmer_on_is_counted_apart(tmp_path, restorer_pre, counted):
    # a weak rise (0.05 V) on an edge whose restorer output starts just either side of 90 % of VDD
    h, s = one_rise(0.05)
    s["xdut.r"] = [(0, restorer_pre), (3.2, restorer_pre), (3.4, 0), (6.1, 0), (6.2, VDD)]
    path = tmp_path / "wave.dat"
    write_waves(path, h, s)
    if counted:
        fig = figures(MUX2B, h, read_waves(path, PROBES), VDD)
        assert fig.boost_v == pytest.approx(0.05, abs=0.005) and fig.trimmer_on_edges == 0
    else:
        with pytest.raises(WaveError):      # the only rising edge found the Trimmer on
            figures(MUX2B, h, read_waves(path, PROBES), VDD)


def test_trimmer_on_edge_does_not_set_the_least(tmp_path):
    h, s = two_rises(0.4, 0.05)
    s["xdut.r"] = [(0, VDD), (3.2, VDD), (3.4, 0), (6.1, 0), (6.2, VDD), (8.9, VDD), (9.0, 0.5),
                   (12.1, 0.5), (12.2, VDD)]
    fig = run(tmp_path, h, s)
    assert fig.boost_v == pytest.approx(0.4, abs=0.005)
    assert (fig.boost_edges, fig.trimmer_on_edges) == (1, 1)


def test_trimmer_pull_up_alone_is_no_boost(tmp_path):
    # gate at 1.1 V, 0.05 V of coupling, then the Trimmer pulls it to 1.8 V: the whole edge rises
    # 0.75 V, the boost is 0.05 V
    h, s = one_rise(0.05, pre=1.1, trimmer_pull=VDD, twin=[(0, 1.1)])
    fig = run(tmp_path, h, s)
    assert fig.boost_v == pytest.approx(0.05, abs=0.005)
    assert fig.boost_v < 0.2


def test_isolator_charge_seen_by_the_twin_is_no_boost(tmp_path):
    # both gates climb 0.3 V on the Isolator's charge; only 0.1 V more is the data edge's
    ramp = [(0, 0.9), (3.0, 0.9), (3.3, 1.2)]
    h, s = one_rise(0.0, twin=ramp, pre=0.9)
    s["xdut.g1"] = [(0, 0.9), (3.0, 0.9), (3.08, 1.08), (3.3, 1.3), (6.0, 1.3), (6.08, VDD)]
    assert run(tmp_path, h, s).boost_v == pytest.approx(0.1, abs=0.01)


@pytest.mark.parametrize("rise, passes", [(0.199, False), (0.201, True)])
def test_boost_just_either_side_of_its_row(tmp_path, rise, passes):
    h, s = one_rise(rise)
    assert (run(tmp_path, h, s).boost_v >= 0.2) is passes


# ---------------------------------------------------------------- least and worst over histories
def two_rises(first, second, pre_first=1.7, pre_second=1.9):
    h = History(MUX2B, {"S": 1, "A0": 0, "A1": 0})
    for name in ("one", "two"):
        h.change("A1", 1, f"{name}_rise")
        h.change("A1", 0, f"{name}_fall")
    gate, twin = [(0, pre_first)], [(0, pre_first)]
    for start, pre, rise in ((3.0, pre_first, first), (9.0, pre_second, second)):
        gate += [(start - 0.5, pre), (start, pre), (start + 0.08, pre + rise), (start + 3.0, pre + rise),
                 (start + 3.08, VDD)]
        twin += [(start - 0.5, pre), (start + 3.0, pre)]
    signals = {
        "S": [(0, VDD)],
        "A1": [(0, 0), (3, 0), (3.0833, VDD), (6, VDD), (6.0833, 0), (9, 0), (9.0833, VDD), (12, VDD), (12.0833, 0)],
        "X": [(0, 0), (3.1, 0), (3.2, VDD), (6.1, VDD), (6.2, 0), (9.1, 0), (9.2, VDD), (12.1, VDD), (12.2, 0)],
        "xdut.m": [(0, 0), (3.1, 0), (3.2, VDD), (6.1, VDD), (6.2, 0), (9.1, 0), (9.2, VDD), (12.1, VDD), (12.2, 0)],
        "xdut.r": [(0, VDD), (3.2, VDD), (3.4, 0), (6.1, 0), (6.2, VDD), (9.2, VDD), (9.4, 0), (12.1, 0), (12.2, VDD)],
        "xdut.g1": gate,
        "xref.g1": twin,
    }
    return h, signals


@pytest.mark.parametrize("first, second", [(0.3, 0.25), (0.25, 0.3)])
def test_least_boost_in_both_orders(tmp_path, first, second):
    h, s = two_rises(first, second)
    assert run(tmp_path, h, s).boost_v == pytest.approx(0.25, abs=0.005)


@pytest.mark.parametrize("pres", [(1.0, 1.9), (1.9, 1.0)])
def test_floor_and_peak_in_both_orders(tmp_path, pres):
    h, s = two_rises(0.4, 0.4, *pres)
    fig = run(tmp_path, h, s)
    assert fig.floor_v == pytest.approx(1.0, abs=0.005)
    assert fig.peak_v == pytest.approx(2.3, abs=0.005)
    assert fig.peak_above_floor_v == pytest.approx(1.4 - 1.0, abs=0.01)
    assert fig.peak_below_ceiling_v == pytest.approx(VDD + 1.0 - 2.3, abs=0.01)


@pytest.mark.parametrize("peak_over, passes", [(0.005, False), (-0.005, True)])
def test_ceiling_just_either_side(tmp_path, peak_over, passes):
    # floor 1.0 V sets the ceiling at 2VDD - VP = 2.8 V
    h, s = two_rises(0.4, 0.9 + peak_over, 1.0, 1.9)
    assert (run(tmp_path, h, s).peak_below_ceiling_v >= 0) is passes


# ---------------------------------------------------------------- oxide
@pytest.mark.parametrize("gate_top, passes", [(1.951, False), (1.949, True)])
def test_oxide_just_either_side(tmp_path, gate_top, passes):
    # the gate sits at gate_top with both terminals at 0 after the fall
    h, s = one_rise(0.3)
    s["xdut.g1"] = s["xdut.g1"][:-2] + [(6.08, gate_top), (9.1, gate_top)]
    assert (run(tmp_path, h, s).max_oxide_v <= 1.95) is passes


# ---------------------------------------------------------------- swing
def degraded_select(low_after_select):
    """S rises with A1 high (R settles at low_after_select), A1 falls, then a boosted A1 rise takes R
    to 0 V."""
    h = History(MUX2B, {"S": 0, "A0": 0, "A1": 1})
    h.change("S", 1, "s_rise_new_high")
    h.change("A1", 0, "a1_fall")
    h.change("A1", 1, "a1_rise")
    r = low_after_select
    signals = {
        "S": [(0, 0), (3.0, 0), (3.0833, VDD)],
        "A1": [(0, VDD), (6.0, VDD), (6.0833, 0), (9.0, 0), (9.0833, VDD)],
        "X": [(0, 0), (3.2, 0), (3.3, VDD), (6.1, VDD), (6.2, 0), (9.1, 0), (9.2, VDD)],
        "xdut.m": [(0, 0), (3.2, 0), (3.3, VDD), (6.1, VDD), (6.2, 0), (9.1, 0), (9.2, VDD)],
        "xdut.r": [(0, VDD), (3.2, VDD), (3.3, r), (6.1, r), (6.2, VDD), (9.1, VDD), (9.2, 0)],
        "xdut.g1": [(0, 0), (3.0, 0), (3.2, 1.1), (6.0, 1.1), (9.0, 1.8), (9.08, 2.3), (12.1, 2.3)],
        "xref.g1": [(0, 0), (3.0, 0), (3.2, 1.1), (6.0, 1.1), (9.0, 1.8), (12.1, 1.8)],
    }
    return h, signals


def test_degraded_select_edge_beside_a_good_data_edge_fails_the_swing(tmp_path):
    fig = run(tmp_path, *degraded_select(0.15))
    assert fig.restorer_swing_pct == pytest.approx((VDD - 0.15) / VDD * 100, abs=0.1)
    assert fig.restorer_swing_pct < 98


@pytest.mark.parametrize("low, passes", [(0.037, False), (0.035, True)])
def test_swing_just_either_side(tmp_path, low, passes):
    # 98 % of 1.8 V leaves 0.036 V
    assert (run(tmp_path, *degraded_select(low)).restorer_swing_pct >= 98) is passes


def test_wrong_settled_level_counts_as_it_lies(tmp_path):
    # R stays high after the select edge that should pull it low
    assert run(tmp_path, *degraded_select(VDD)).restorer_swing_pct <= 0


# ---------------------------------------------------------------- missing and garbled input
def test_missing_wave_fails(tmp_path):
    with pytest.raises(WaveError):
        read_waves(tmp_path / "none.dat", PROBES)
    assert main(["figures", "1.8", str(tmp_path / "none.dat")]) == 1


@pytest.mark.parametrize("garble", ["header", "field", "number", "nan", "back", "short", "empty"])
def test_garbled_wave_fails(tmp_path, garble):
    h, s = one_rise(0.4)
    path = tmp_path / "wave.dat"
    write_waves(path, h, s)
    lines = path.read_text().splitlines()
    if garble == "header":
        lines[0] = lines[0].replace("v(xdut.r)", "v(xdut.q)")
    elif garble == "field":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif garble == "number":
        lines[5] = lines[5].replace(lines[5].split()[2], "1.2.3", 1)
    elif garble == "nan":
        lines[5] = lines[5].replace(lines[5].split()[2], "nan", 1)
    elif garble == "back":
        lines[6], lines[5] = lines[5], lines[6]
    elif garble == "short":
        lines = lines[: len(lines) // 2]
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        figures(MUX2B, h, read_waves(path, PROBES), VDD)
    assert main(["figures", "1.8", str(path)]) == 1


def test_post_script_needs_its_run_folder():
    env = {"PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mux2b_boost.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1


# ---------------------------------------------------------------- the deck
def test_committed_deck_is_the_generated_one():
    assert (ROOT / "benches" / "mux2b_boost.sp").read_text() == mux2b_deck()


def test_twin_holds_back_each_measured_rise_one_step():
    h = History(MUX2B, {"S": 1, "A0": 0, "A1": 0})
    h.change("A1", 1, "rise")
    h.change("S", 0, "select")
    text = deck(h, "title")
    dut = next(line for line in text.splitlines() if line.startswith("va1 "))
    twin = next(line for line in text.splitlines() if line.startswith("va1_ref "))
    assert "3.0000n 0 3.0833n {vdd}" in dut
    assert "3.0000n" not in twin and "6.0000n 0 6.0833n {vdd}" in twin


def test_history_covers_every_case_of_the_readme():
    names = {s.name for s in default_history().steps if s.name}
    for side in ("a0", "a1"):
        for case in ("rise_after_fall", "fall_after_rise", "rise_after_long_low", "fall_after_long_high",
                     "rise_slow", "fall_slow"):
            assert f"{side}_{case}" in names
    for after in ("0p1", "0p3", "1"):
        for data in ("rise", "fall"):
            for other in ("high", "low"):
                assert f"a1_{data}_{after}ns_after_s_rise_other_{other}" in names
                assert f"a0_{data}_{after}ns_after_s_fall_other_{other}" in names
    for sense in ("rise", "fall"):
        for new in ("high", "low"):
            assert any(n.startswith(f"s_{sense}_new_{new}") for n in names)
