* mixer_levels: headroom of the whole mixer with the LO running, RF at rf_dbm
.param lo_peak={sqrt(800m)}
.param rf_peak={sqrt(800m*pwr(10, rf_dbm/10))}
.include circuit/core.sp
.include circuit/mixer.sp
.option method=gear reltol=1e-4

vsup vdd 0 {vdd}

* ENABLE
ven en_source 0 {vdd}
ren en_source en 1k
vrf_p rf_source_p 0 sin(0 {rf_peak/2} 2.44g)
vrf_n rf_source_n 0 sin(0 {-rf_peak/2} 2.44g)
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50
vlo_p lo_source_p 0 sin(0 {lo_peak/2} 2.43g)
vlo_n lo_source_n 0 sin(0 {-lo_peak/2} 2.43g)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n en allquiet_mixer
rif if_p if_n 1k
cif if_p if_n 1p

.control
save v(xdut.out_p) v(if_p) v(xdut.xcore.common_p) v(xdut.lo_gate_bias) v(xdut.quad_gate_p) v(xdut.quad_gate_n)
+ @n.xdut.xcore.xquad.xm_pp.nsg13_lv_nmos[vdss] @n.xdut.xcore.xtransconductor.xm_p.nsg13_lv_nmos[vdss]
+ @n.xdut.xload.xms_p.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xquad.xm_pp.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm_pn.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbleeder.xsplit_p.nsg13_lv_pmos[ids] @n.xdut.xcore.xtransconductor.xm_p.nsg13_lv_nmos[ids]
tran 2p 200n 0 4p
* The off switch's margin means nothing, so only instants where xm_pp carries over a quarter
* of its peak count; 1 V is added elsewhere to keep them out of the minimum.
let switch_current = @n.xdut.xcore.xquad.xm_pp.nsg13_lv_nmos[ids]
let switch_on = switch_current gt (0.25 * vecmax(switch_current))
let switch_margin = v(xdut.out_p) - v(xdut.xcore.common_p) - @n.xdut.xcore.xquad.xm_pp.nsg13_lv_nmos[vdss] + 1 - switch_on
let gm_margin = v(xdut.xcore.common_p) - @n.xdut.xcore.xtransconductor.xm_p.nsg13_lv_nmos[vdss]
let sink_margin = v(if_p) - @n.xdut.xload.xms_p.nsg13_lv_nmos[vdss]
meas tran out_cm avg v(xdut.out_p) from=100n to=200n
meas tran if_cm avg v(if_p) from=100n to=200n
meas tran lo_cm avg v(xdut.lo_gate_bias) from=100n to=200n
meas tran common_low min v(xdut.xcore.common_p) from=100n to=200n
meas tran common_high max v(xdut.xcore.common_p) from=100n to=200n
meas tran switch_margin_min min switch_margin from=100n to=200n
meas tran gm_margin_min min gm_margin from=100n to=200n
meas tran sink_margin_min min sink_margin from=100n to=200n
wrdata mixer_levels.txt v(xdut.quad_gate_p) v(xdut.quad_gate_n)
+ @n.xdut.xcore.xquad.xm_pp.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm_pn.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbleeder.xsplit_p.nsg13_lv_pmos[ids] @n.xdut.xcore.xtransconductor.xm_p.nsg13_lv_nmos[ids]
.endc
.end
