* core down-conversion, LO 2.43 GHz 0 dBm, RF 2.44 GHz -40 dBm, 120 ns
.option method=gear reltol=1e-4
.param lo_peak=0.4472 rf_peak=4.47m rl=530
.include circuit/core.sp

* LO, 0 dBm FROM 50 OHM A SIDE
vlo_p lo_source_p 0 sin(0 {lo_peak} 2.43g)
vlo_n lo_source_n 0 sin(0 {-lo_peak} 2.43g)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50
xcouple_quad_p lo_p quad_gate_p lo_gate_bias coupler cap_w=45u cap_l=45u res_l=43.83u
xcouple_quad_n lo_n quad_gate_n lo_gate_bias coupler cap_w=45u cap_l=45u res_l=43.83u
xcouple_bleed_p lo_p bleed_gate_p bleed_gate_bias coupler cap_w=50u cap_l=50u res_l=43.83u
xcouple_bleed_n lo_n bleed_gate_n bleed_gate_bias coupler cap_w=50u cap_l=50u res_l=43.83u

* RF, -40 dBm AVAILABLE FROM 50 OHM A SIDE
vrf_p rf_source_p 0 sin(0 {rf_peak} 2.44g)
vrf_n rf_source_n 0 sin(0 {-rf_peak} 2.44g)
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50
xcouple_rf_p rf_p gate_p gm_gate_bias coupler
xcouple_rf_n rf_n gate_n gm_gate_bias coupler

* IDEAL BIASES STAND IN FOR THE REFERENCE
igm vdd bias_gm 85u
ilo vdd bias_lo 40u
ibleed bias_bleed 0 40u

* LOADS
xload_p vdd out_p 0 rsil w=1u l={rl/7*1u} b=0
xload_n vdd out_n 0 rsil w=1u l={rl/7*1u} b=0
xfilter_p out_p vdd cap_cmim w=25.8u l=25.8u
xfilter_n out_n vdd cap_cmim w=25.8u l=25.8u

xcore vdd 0 gate_p gate_n quad_gate_p quad_gate_n bleed_gate_p bleed_gate_n out_p out_n
+ bias_gm bias_lo bias_bleed gm_gate_bias lo_gate_bias bleed_gate_bias core
vsup vdd 0 {vdd}

.control
save v(out_p) v(out_n) i(vsup) v(quad_gate_p) v(quad_gate_n) v(bleed_gate_p) v(bleed_gate_n)
+ v(xcore.common_p) v(xcore.common_n)
+ @n.xcore.xtransconductor.xm_p.nsg13_lv_nmos[ids] @n.xcore.xtransconductor.xm_n.nsg13_lv_nmos[ids]
+ @n.xcore.xquad.xm_pp.nsg13_lv_nmos[ids] @n.xcore.xquad.xm_pn.nsg13_lv_nmos[ids]
+ @n.xcore.xbleeder.xsplit_p.nsg13_lv_pmos[ids] @n.xcore.xbleeder.xsplit_n.nsg13_lv_pmos[ids]
tran 2p 120n
wrdata core_tran.txt v(out_p) v(out_n) i(vsup) v(quad_gate_p) v(quad_gate_n) v(bleed_gate_p) v(bleed_gate_n)
+ v(xcore.common_p) v(xcore.common_n)
+ @n.xcore.xtransconductor.xm_p.nsg13_lv_nmos[ids] @n.xcore.xtransconductor.xm_n.nsg13_lv_nmos[ids]
+ @n.xcore.xquad.xm_pp.nsg13_lv_nmos[ids] @n.xcore.xquad.xm_pn.nsg13_lv_nmos[ids]
+ @n.xcore.xbleeder.xsplit_p.nsg13_lv_pmos[ids] @n.xcore.xbleeder.xsplit_n.nsg13_lv_pmos[ids]
.endc
.end
