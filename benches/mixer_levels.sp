* mixer_levels: DC levels of the whole mixer with the LO running, RF at rest
.param lo_peak={sqrt(800m)}
.param lo_freq=2.43g
.include circuit/core.sp
.include circuit/mixer.sp
.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
rrf_p rf_p 0 50
rrf_n rf_n 0 50
vlo_p lo_source_p 0 sin(0 {lo_peak/2} {lo_freq})
vlo_n lo_source_n 0 sin(0 {-lo_peak/2} {lo_freq})
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n allquiet_mixer
rif if_p if_n 1k
cif if_p if_n 1p

.control
save v(xdut.out_p) v(if_p) v(xdut.xcore.common_p) v(xdut.quad_gate_p) v(xdut.lo_gate_bias) i(vsup)
+ @n.xdut.xcore.xtransconductor.xm_p.nsg13_lv_nmos[vdss]
tran 2p 160n 0 4p
meas tran out_cm avg v(xdut.out_p) from=120n to=160n
meas tran if_cm avg v(if_p) from=120n to=160n
meas tran common_mean avg v(xdut.xcore.common_p) from=120n to=160n
meas tran common_low min v(xdut.xcore.common_p) from=120n to=160n
meas tran common_high max v(xdut.xcore.common_p) from=120n to=160n
meas tran lo_cm avg v(xdut.lo_gate_bias) from=120n to=160n
meas tran gate_peak max v(xdut.quad_gate_p) from=120n to=160n
meas tran gm_vdsat max @n.xdut.xcore.xtransconductor.xm_p.nsg13_lv_nmos[vdss] from=120n to=160n
meas tran supply avg i(vsup) from=120n to=160n

.endc
.end
