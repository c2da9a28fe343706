import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("bias_step", ROOT / "benches" / "bias_step.py")
bias_step = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bias_step)


def test_switch_step_moves_one_gate_only():
    quad = (ROOT / "circuit" / "switch_quad.sp").read_text()
    text = bias_step.switch_step(quad)
    assert "xm_pp out_p gate_step common_p" in text
    assert "xm_np out_n quad_gate_p common_n" in text
    assert "vstep_switch gate_step quad_gate_p {step_switch}\n.ends" in text


def test_switch_step_refuses_other_wiring():
    with pytest.raises(SystemExit):
        bias_step.switch_step(".subckt switch_quad a\nxm_pp out_p other common_p vss sg13_lv_nmos\n.ends\n")


def test_reference_mixer_puts_bleeder_bias_on_vdd():
    deck = (ROOT / "benches" / "bias_step.sp").read_text()
    text = bias_step.reference_mixer(deck)
    assert "xbleed_p lo_p bleed_gate_p vdd coupler" in text
    assert "xbleed_n lo_n bleed_gate_n vdd coupler" in text
    assert "xquad_p lo_p quad_gate_p quad_bias_p coupler" in text


def test_reference_mixer_refuses_deck_without_bleeder_couplers():
    with pytest.raises(SystemExit):
        bias_step.reference_mixer("* deck\nxquad_p lo_p quad_gate_p lo_gate_bias coupler\n")
