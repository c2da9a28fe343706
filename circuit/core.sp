.subckt core vdd vss gate_p gate_n quad_gate_p quad_gate_n bleed_gate_p bleed_gate_n out_p out_n
+ bias_gm bias_lo bias_bleed gm_gate_bias lo_gate_bias bleed_gate_bias
xtransconductor gate_p gate_n common_p common_n bias_gm gm_gate_bias vss transconductor
xquad common_p common_n quad_gate_p quad_gate_n out_p out_n bias_lo lo_gate_bias vss switch_quad
xbleeder vdd bleed_gate_p bleed_gate_n common_p common_n bias_bleed bleed_gate_bias cascode_gate vss bleeder
.ends core
