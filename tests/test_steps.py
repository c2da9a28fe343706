import pytest

from allquiet import spice, steps

MIXER = (spice.ROOT / "circuit" / "mixer.sp").read_text()
SWITCH = ("out_p", "quad_gate_p", "common_p")

EXTRACTED = """.subckt core vdd vss quad_gate_p out_p
X0 out_p quad_gate_p common_p vss sg13_lv_nmos w=20u l=0.13u
X1 common_p quad_gate_p out_p vss sg13_lv_nmos w=20u l=0.13u
X2 out_n quad_gate_p common_n vss sg13_lv_nmos w=40u l=0.13u
.ends
"""


def test_switch_step_in_schematic_moves_one_gate_only():
    text = steps.step_switch(spice.leaf_netlist(), *SWITCH, "step_switch")
    assert "xm_pp out_p quad_gate_p_step_switch common_p vss sg13_lv_nmos" in text
    assert "xm_np out_n quad_gate_p common_n" in text
    quad = text[text.index(".subckt switch_quad"):]
    quad = quad[:quad.index(".ends")]
    assert "vstep_switch quad_gate_p_step_switch quad_gate_p {step_switch}" in quad


def test_switch_step_takes_every_device_of_an_extracted_switch():
    text = steps.step_switch(EXTRACTED, *SWITCH, "step_switch")
    assert "X0 out_p quad_gate_p_step_switch common_p" in text
    assert "X1 common_p quad_gate_p_step_switch out_p" in text
    assert "X2 out_n quad_gate_p common_n" in text
    assert text.index("vstep_switch") < text.index(".ends")


def test_switch_step_refuses_missing_switch():
    with pytest.raises(steps.WiringError):
        steps.step_switch(EXTRACTED.replace("out_p quad_gate_p common_p", "out_p other common_p")
                          .replace("common_p quad_gate_p out_p", "common_p other out_p"), *SWITCH, "step_switch")


def test_switch_step_refuses_switch_in_two_subcircuits():
    twice = EXTRACTED + EXTRACTED.replace(".subckt core", ".subckt copy")
    with pytest.raises(steps.WiringError):
        steps.step_switch(twice, *SWITCH, "step_switch")


def test_reference_mixer_puts_bleeder_bias_on_vdd():
    text = steps.reference_mixer(MIXER)
    assert "xbleed_p lo_p bleed_gate_p vdd coupler" in text
    assert "xbleed_n lo_n bleed_gate_n vdd coupler" in text
    assert "xquad_p lo_p quad_gate_p lo_gate_bias coupler" in text


def test_reference_mixer_refuses_mixer_without_bleeder_couplers():
    with pytest.raises(steps.WiringError):
        steps.reference_mixer(".subckt allquiet_mixer a\nxquad_p lo_p quad_gate_p lo_gate_bias coupler\n.ends\n")


def test_coupler_step_sits_between_coupler_and_its_bias_net():
    text = steps.step_coupler_bias(MIXER, "bleed_gate_p", "step_bleed")
    assert "xbleed_p lo_p bleed_gate_p bleed_gate_p_bias_step coupler" in text
    assert "vstep_bleed bleed_gate_p_bias_step bleed_gate_bias {step_bleed}" in text
    assert "xbleed_n lo_n bleed_gate_n bleed_gate_bias coupler" in text


def test_device_path_takes_an_upright_finger_below_the_top():
    top = ".subckt allquiet_mixer vdd vss\nxcore vdd vss q o core\n.ends\n"
    assert steps.device_path(EXTRACTED + top, "allquiet_mixer", *SWITCH) == "xcore.x0"
    assert steps.device_path(EXTRACTED + top, "allquiet_mixer", "common_p", "quad_gate_p", "out_p") == "xcore.x1"
    flipped = EXTRACTED.replace("X0 out_p quad_gate_p common_p", "X0 common_p quad_gate_p out_p")
    with pytest.raises(steps.WiringError):
        steps.device_path(flipped + top, "allquiet_mixer", *SWITCH)
    with pytest.raises(steps.WiringError):
        steps.device_path(EXTRACTED, "allquiet_mixer", *SWITCH)
