* mixer_op: whole mixer at its operating point, LO and RF at rest (the crossing state)
.include circuit/core.sp
.include circuit/mixer.sp
.include benches/mixer_nodesets.sp
.option method=gear reltol=1e-4

* SUPPLY
vsup vdd 0 {vdd}

* ENABLE
ven en_source 0 {vdd}
ren en_source en 1k

* RF AND LO AT REST
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* MIXER AND IF LOAD
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n en allquiet_mixer
rif if_p if_n 1k
cif if_p if_n 1p

.control
op
let supply_ma = -i(vsup) * 1e3
let gm_ma = @n.xdut.xcore.xtransconductor.xm_p.nsg13_lv_nmos[ids] * 1e3
let bleed_ua = @n.xdut.xreference.xout_bleed.nsg13_lv_nmos[ids] * 1e6
let gm_bias_ua = @n.xdut.xreference.xout_gm.nsg13_lv_pmos[ids] * 1e6
let bleed_share = bleed_ua / gm_bias_ua
let bleed_sink_margin = @n.xdut.xreference.xout_bleed.nsg13_lv_nmos[vds] - @n.xdut.xreference.xout_bleed.nsg13_lv_nmos[vdss]
print v(xdut.gm_gate_bias) v(xdut.lo_gate_bias) v(xdut.bleed_gate_bias) v(xdut.bias_bleed) v(xdut.xcore.common_p) v(xdut.out_p) v(if_p)
print supply_ma gm_ma bleed_ua gm_bias_ua bleed_share bleed_sink_margin
.endc
.end
