.subckt allquiet_mixer vdd vss rf_p rf_n lo_p lo_n if_p if_n en

* RF COUPLERS
* 2.2 pF default, at least 2 pF against the transconductor gate
xrf_p rf_p gate_p gm_gate_bias coupler
xrf_n rf_n gate_n gm_gate_bias coupler

* LO COUPLERS
xquad_p lo_p quad_gate_p lo_gate_bias coupler cap_w=20u cap_l=20u res_l=43.83u   ; 0.6 pF, 0.37 V peak on two 30 um switch gates
xquad_n lo_n quad_gate_n lo_gate_bias coupler cap_w=20u cap_l=20u res_l=43.83u
xbleed_p lo_p bleed_gate_p bleed_gate_bias coupler cap_w=50u cap_l=50u res_l=43.83u   ; 3.75 pF, full LO swing on the 135 um pair
xbleed_n lo_n bleed_gate_n bleed_gate_bias coupler cap_w=50u cap_l=50u res_l=43.83u

* CORE
xcore vdd vss gate_p gate_n quad_gate_p quad_gate_n bleed_gate_p bleed_gate_n out_p out_n
+ bias_gm bias_lo bias_bleed gm_gate_bias quad_bias bleeder_bias core

* LOAD AND IF BUFFER
xload vdd out_p out_n if_p if_n bias_follower off vss load_buffer

* BIAS
xreference vdd vss en bias_gm bias_lo bias_bleed bias_follower off quad_bias lo_gate_bias
+ bleeder_bias bleed_gate_bias reference

.ends allquiet_mixer
