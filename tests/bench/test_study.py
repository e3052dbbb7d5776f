"""The study's circuit variants and run helpers (python/elbrix/bench/study.py)."""

import pytest

from elbrix.bench import study


def names(text):
    return [line.split()[0] for line in text.splitlines() if line.startswith("X")]


def test_chosen_is_the_schematic_with_wiring_estimates():
    text = study.subckt("chosen")
    assert names(text) == ["XMNS", "XMPS", "XMI0", "XMI1", "XMT0", "XMT1", "XMN0", "XMN1", "XMQ0", "XMQ1",
                           "XMNR", "XMPR", "XMNO", "XMPO"]
    assert "CWG1 G1 VGND 0.2000f" in text and "CWM M VGND 0.4000f" in text


def test_thesis_drops_only_the_pfet_halves():
    assert set(names(study.subckt("chosen"))) - set(names(study.subckt("thesis"))) == {"XMQ0", "XMQ1"}


def test_keeper_is_added_on_the_mux_node():
    line = next(line for line in study.subckt("thesis+keeper").splitlines() if line.startswith("XMK "))
    assert line.split()[1:5] == ["M", "R", "VPWR", "VPB"] and "l=0.63" in line


def test_resize_keeps_diffusion_with_width():
    line = next(line for line in study.subckt("thesis+low-restorer").splitlines() if line.startswith("XMPR "))
    assert "w=0.42 " in line and "ad=0.1176" in line and "ps=1.400" in line


def test_second_finger_on_the_same_nets():
    lines = study.subckt("wide-pass").splitlines()
    first = next(line for line in lines if line.startswith("XMN1 "))
    second = next(line for line in lines if line.startswith("XMN1B "))
    assert first.split()[1:] == second.split()[1:]


def test_doubled_case_adds_to_both_pass_gates_only():
    text = study.subckt("chosen", extra_gate_ff=0.8)
    assert "CWG0 G0 VGND 1.0000f" in text and "CWG1 G1 VGND 1.0000f" in text
    assert "CWM M VGND 0.4000f" in text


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
