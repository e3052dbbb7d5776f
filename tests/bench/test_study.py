import pytest

from elbrix.bench import boost, study
from elbrix.bench.histories import MUX2B, default_history

PASS_FINGERS = {"XMN0A", "XMN0B", "XMN1A", "XMN1B"}


def names(text):
    return [line.split()[0] for line in text.splitlines() if line.startswith("X")]


def device_line(text, name):
    return next(line for line in text.splitlines() if line.split()[0] == name)


def test_chosen_is_the_two_finger_schematic_with_wiring_estimates():
    text = study.subckt("chosen")
    assert names(text) == ["XMNS", "XMPS", "XMI0", "XMI1", "XMT0", "XMT1", "XMN0A", "XMN0B", "XMN1A", "XMN1B",
                           "XMQ0", "XMQ1", "XMNR", "XMPR", "XMNO", "XMPO"]
    assert "CWG1 G1 VGND 0.2000f" in text and "CWM M VGND 0.4000f" in text


def test_one_finger_drops_only_the_second_fingers():
    chosen, one = study.subckt("chosen"), study.subckt(study.ONE_FINGER)
    assert set(names(chosen)) - set(names(one)) == {"XMN0B", "XMN1B"}
    assert set(names(one)) <= set(names(chosen))
    for name in ("XMN0A", "XMN1A"):
        assert device_line(one, name) == device_line(chosen, name)


@pytest.mark.parametrize("circuit", [c for c in study.CIRCUITS if c != study.ONE_FINGER])
def test_every_other_circuit_keeps_both_pass_fingers(circuit):
    assert PASS_FINGERS <= set(names(study.subckt(circuit)))


def test_labels_say_how_many_fingers():
    for circuit, (words, _) in study.CIRCUITS.items():
        if circuit == study.ONE_FINGER:
            assert words.startswith("one finger") and "two-finger pass" not in words
        else:
            assert "two-finger" in words and "one finger" not in words


def test_no_edit_adds_a_third_pass_finger():
    for circuit in study.CIRCUITS:
        fingers = [n for n in names(study.subckt(circuit)) if n.startswith(("XMN0", "XMN1"))]
        assert len(fingers) <= 4


def test_thesis_drops_only_the_pfet_halves():
    assert set(names(study.subckt("chosen"))) - set(names(study.subckt("thesis"))) == {"XMQ0", "XMQ1"}


def test_keeper_is_added_on_the_mux_node():
    line = next(line for line in study.subckt("thesis+keeper").splitlines() if line.startswith("XMK "))
    assert line.split()[1:5] == ["M", "R", "VPWR", "VPB"] and "l=0.63" in line


def test_resize_keeps_diffusion_with_width():
    line = next(line for line in study.subckt("thesis+low-restorer").splitlines() if line.startswith("XMPR "))
    assert "w=0.42 " in line and "ad=0.1176" in line and "ps=1.400" in line


def test_second_finger_on_the_same_nets():
    text = study.subckt("wide-isolator")
    assert device_line(text, "XMI1").split()[1:] == device_line(text, "XMI1B").split()[1:]


def test_doubled_case_adds_to_both_pass_gates_only():
    text = study.subckt("chosen", extra_gate_ff=0.8)
    assert "CWG0 G0 VGND 1.0000f" in text and "CWG1 G1 VGND 1.0000f" in text
    assert "CWM M VGND 0.4000f" in text


def test_every_schematic_device_has_a_role():
    devices = [line.split()[0] for line in study._devices(study.CDL.read_text())]
    assert {"MN0A", "MN0B", "MN1A", "MN1B"} <= set(devices)
    assert all(study.ROLES.get(name) for name in devices)


def test_limits_are_the_signoff_rows():
    rows = study.limits()
    assert rows["boost_v"][0] == 0.2 and rows["max_oxide_v"][1] == 1.95
    assert rows["peak_below_ceiling_v"][0] == 0.0 and rows["settle_error_pct"][1] == 10
    assert set(rows) == set(study.MISS_WORDS)


def test_deck_settings_read_the_bench_deck():
    assert study.deck_settings() == ("reltol 1e-5, trtol 1", "100 ps")


def planted_figures(boost_v=0.3, ceiling_v=0.1, settle_pct=0.0):
    steps = []
    for step in default_history(MUX2B).steps:
        fig = boost.StepFigures(step, delay_ps=150.0)
        if step.pin in ("A0", "A1"):
            fig.pre_gate_v = 1.0
            if step.level == 1:
                fig.peak_v, fig.boost_v = 1.5, boost_v
        if step.settles:
            fig.node_v, fig.restorer_v, fig.output_error_pct = 1.8, 0.0, settle_pct
        steps.append(fig)
    return boost.Figures(boost_v, 1.0, 1.5, 0.5, ceiling_v, 1.8, 100.0, settle_pct, steps, 25, 2)


def test_misses_name_each_row_missed():
    assert study._misses(planted_figures(), study.limits()) == []
    assert study._misses(planted_figures(boost_v=0.15, ceiling_v=-0.03, settle_pct=12.0), study.limits()) == [
        "boost 0.150 V", "ceiling -0.030 V", "settle 12.0 %"]


def test_a_set_up_step_is_named_by_the_step_it_prepares():
    fig = planted_figures()
    index = next(i for i, s in enumerate(fig.steps) if not s.step.name)
    following = next(s.step.name for s in fig.steps[index:] if s.step.name)
    assert study._where(fig, fig.steps[index]) == f"the set-up edge of {fig.steps[index].step.pin} before {following}"
    assert study._where(fig, fig.steps[0]) == fig.steps[0].step.name


def test_report_lists_the_fingers_and_says_which_runs_had_one():
    results = {(circuit, "estimate", c.name): planted_figures() for circuit in study.CIRCUITS for c in study.CORNERS}
    results |= {(circuit, "doubled", c.name): planted_figures() for circuit in study.DOUBLED for c in study.CORNERS}
    results |= {("bare", "bench", c.name): planted_figures() for c in study.CORNERS}
    caps = {(circuit, c.name): {"total_ff": 1.5, "coupling_ff": 0.6, "other_ff": 0.9}
            for circuit in study.DOUBLED for c in study.CORNERS}
    hand = {c.name: {"step": "a1_rise_settled", "window_ps": 80.0, "data_swing": 1.8, "node_swing": 1.2,
                     "start": (0.2, 0.2), "end": (0.1, 0.1), "estimate_v": 0.3, "bench_v": 0.3} for c in study.CORNERS}
    isolator = {(c.name, after): (0.9, 0.92) for c in study.CORNERS for after in (0.1, 0.3, 1.0)}
    text = study.report(results, caps, hand, isolator, planted_figures(), planted_figures(),
                        "11 nets, 14 devices", "planted")
    assert text.startswith("<!-- Generated by python -m elbrix.bench.study (planted)")
    for name in ("MN0A", "MN0B", "MN1A", "MN1B"):
        assert f"| {name} | nfet_01v8 | 0.42/0.15 | M " in text
    assert "| MN0 |" not in text and "| MN1 |" not in text
    assert 'the rows labelled "one finger"' in text
    assert text.count("| one finger: the schematic without MN0B and MN1B") == 6
    assert "made on the one-finger schematic of 14 devices" in text


@pytest.mark.parametrize("text", ["", "@k=nan", "@k=x1", "k=0.3"])
def test_missing_or_garbled_echo_fails(text):
    with pytest.raises((RuntimeError, ValueError)):
        study._echo(text, "k")


def test_echo_reads_a_number():
    assert study._echo("noise\n@k=0.25\n", "k") == 0.25


def test_failed_ngspice_run_fails(tmp_path):
    deck = "bad\nX1 a 0 nokit__nfet w=1 l=1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        study.run_deck(tmp_path / "bad", deck)
