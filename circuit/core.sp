.subckt core vdd vss gate_p gate_n quad_gate_p quad_gate_n bleed_gate_p bleed_gate_n out_p out_n
+ bias_gm bias_lo bias_bleed gm_gate_bias lo_gate_bias bleed_gate_bias
xtransconductor gate_p gate_n common_p common_n bias_gm gm_gate_bias vss transconductor
xquad common_p common_n quad_gate_p quad_gate_n out_p out_n bias_lo lo_gate_bias vss switch_quad
xbleeder vdd bleed_gate_p bleed_gate_n common_p common_n bias_bleed bleed_gate_bias cascode_gate bleeder

* WIRE LOADS
cwire_common_p common_p vss 10f
cwire_common_n common_n vss 10f
cwire_gate_p gate_p vss 5f
cwire_gate_n gate_n vss 5f
cwire_quad_gate_p quad_gate_p vss 8f
cwire_quad_gate_n quad_gate_n vss 8f
cwire_bleed_gate_p bleed_gate_p vss 8f
cwire_bleed_gate_n bleed_gate_n vss 8f
cwire_cascode_gate cascode_gate vss 3f
.ends core
