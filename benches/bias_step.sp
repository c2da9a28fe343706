* bias_step: IF DC shift from a DC step in series with one coupler's bias pin, LO on
.param lo_peak={sqrt(800m)}
.param lo_freq=2.43g
.include circuit/core.sp
.option method=gear reltol=1e-4

* SUPPLY, RF AT REST, LO RUNNING
vsup vdd 0 {vdd}
rrf_p rf_p 0 50
rrf_n rf_n 0 50
vlo_p lo_source_p 0 sin(0 {lo_peak/2} {lo_freq})
vlo_n lo_source_n 0 sin(0 {-lo_peak/2} {lo_freq})
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

* MIXER, WIRED AS circuit/mixer.sp WITH A STEP AT TWO BIAS PINS
xrf_p rf_p gate_p gm_gate_bias coupler
xrf_n rf_n gate_n gm_gate_bias coupler
xquad_p lo_p quad_gate_p quad_bias_p coupler cap_w=45u cap_l=45u res_l=360u
vstep_quad quad_bias_p lo_gate_bias {step_quad}
xquad_n lo_n quad_gate_n lo_gate_bias coupler cap_w=45u cap_l=45u res_l=360u
xbleed_p lo_p bleed_gate_p bleed_bias_p coupler cap_w=50u cap_l=50u res_l=360u
vstep_bleed bleed_bias_p bleed_gate_bias {step_bleed}
xbleed_n lo_n bleed_gate_n bleed_gate_bias coupler cap_w=50u cap_l=50u res_l=360u
xcore vdd 0 gate_p gate_n quad_gate_p quad_gate_n bleed_gate_p bleed_gate_n out_p out_n
+ bias_gm bias_lo bias_bleed gm_gate_bias lo_gate_bias bleed_gate_bias core
xload vdd out_p out_n if_p if_n bias_follower 0 load_buffer
xreference vdd 0 bias_gm bias_lo bias_bleed bias_follower reference

* IF LOAD
rif if_p if_n 1k
cif if_p if_n 1p

.control
save v(if_p) v(if_n) i(vsup)
tran 2p 200n 0 4p
let if_diff = v(if_p) - v(if_n)
let supply_current = -i(vsup)
wrdata mixer_offset.txt if_diff supply_current
.endc
.end
