* core headroom, one operating point at the LO peak and one at the crossing
.option method=gear reltol=1e-4
.param swing=0.37 out_trough=0.60
.include circuit/core.sp

* IDEAL BIASES STAND IN FOR THE REFERENCE
igm vdd bias_gm 85u
ilo vdd bias_lo 40u
ibleed bias_bleed 0 40u

* FROZEN LO, BLEEDER OFF
vlo_p quad_gate_p lo_gate_bias dc {swing}
vlo_n lo_gate_bias quad_gate_n dc {swing}
vrf_p gate_p gm_gate_bias 0
vrf_n gate_n gm_gate_bias 0

* OUTPUTS AT THE IF TROUGH
vout_p out_p 0 {out_trough}
vout_n out_n 0 {out_trough}

xcore vdd 0 gate_p gate_n quad_gate_p quad_gate_n vdd vdd out_p out_n
+ bias_gm bias_lo bias_bleed gm_gate_bias lo_gate_bias bleed_gate_bias core
vsup vdd 0 {vdd}

.control
op
let vth_sw = @n.xcore.xquad.xm_pp.nsg13_lv_nmos[vth]
let vdsat_sw = @n.xcore.xquad.xm_pp.nsg13_lv_nmos[vdss]
let vdsat_gm = @n.xcore.xtransconductor.xm_p.nsg13_lv_nmos[vdss]
let sat_margin = v(out_p) - v(xcore.common_p) - vdsat_sw
let plan_margin = v(out_p) - (v(quad_gate_p) - vth_sw)
let common_peak = v(xcore.common_p)
let gm_peak = @n.xcore.xtransconductor.xm_p.nsg13_lv_nmos[ids]
print v(lo_gate_bias) v(gm_gate_bias) v(bleed_gate_bias) v(xcore.cascode_gate) v(xcore.xquad.copy)
print common_peak gm_peak vth_sw vdsat_sw sat_margin plan_margin vdsat_gm
print @n.xcore.xquad.xm_pp.nsg13_lv_nmos[ids] @n.xcore.xquad.xm_pn.nsg13_lv_nmos[ids]
alter vlo_p dc=0
alter vlo_n dc=0
op
let vdsat_gm = @n.xcore.xtransconductor.xm_p.nsg13_lv_nmos[vdss]
let common_cross = v(xcore.common_p)
let cross_margin = common_cross - vdsat_gm - 0.05
let gm_cross = @n.xcore.xtransconductor.xm_p.nsg13_lv_nmos[ids]
print v(lo_gate_bias) common_cross vdsat_gm cross_margin gm_cross
print @n.xcore.xquad.xm_pp.nsg13_lv_nmos[ids] @n.xcore.xquad.xm_pn.nsg13_lv_nmos[ids]
print v(xcore.xtransconductor.drain_rep) @n.xcore.xtransconductor.xrep.nsg13_lv_nmos[ids]
.endc
.end
