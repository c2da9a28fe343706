* load_buffer operating point, transimpedance and noise
* Edit iscale here for constant-gm bias runs, because this line overrides a --param value.
.param iscale=1 iquad={0.68m*iscale} ibias={55u*iscale}
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias 0 bias_in {ibias}

* QUAD CURRENT
* differential drive iquad_p - iquad_n of 1 A, common-mode drive 1 A a side
iquad_p out_p 0 dc {iquad} ac 0.5
iquad_n out_n 0 dc {iquad} ac 0.5 180
icm_p out_p 0 dc 0 ac 0
icm_n out_n 0 dc 0 ac 0

xlb vdd out_p out_n if_p if_n bias_in 0 0 load_buffer

* IF LOAD
rif if_p if_n 1k
cif if_p if_n 1p

.control
op
let out_cm = (v(out_p) + v(out_n)) / 2
let load_drop = v(vdd) - out_cm
let if_cm = (v(if_p) + v(if_n)) / 2
let follower_vgs = v(out_p) - v(if_p)
let follower_ids = @n.xlb.xmf_p.nsg13_lv_nmos[ids]
let sink_margin = v(if_p) - @n.xlb.xms_p.nsg13_lv_nmos[vdss]
let sink_vdsat = @n.xlb.xms_p.nsg13_lv_nmos[vdss]
let diode_vgs = v(bias_in)
let supply_ma = 1000 * (@n.xlb.xmf_p.nsg13_lv_nmos[ids] + @n.xlb.xmf_n.nsg13_lv_nmos[ids] + @n.xlb.xmd.nsg13_lv_nmos[ids])
let follower_gm = @n.xlb.xmf_p.nsg13_lv_nmos[gm]
let follower_gmb = @n.xlb.xmf_p.nsg13_lv_nmos[gmb]
print out_cm load_drop if_cm follower_vgs follower_ids sink_vdsat sink_margin diode_vgs supply_ma follower_gm follower_gmb

ac dec 40 1meg 10g
let zt = mag(v(if_p) - v(if_n))
let zt_out = mag(v(out_p) - v(out_n))
meas ac zt_dc find zt at=1e6
meas ac zt_10m find zt at=10e6
meas ac zt_2g43 find zt at=2.43e9
meas ac zt_4g86 find zt at=4.86e9
meas ac zt_peak max zt
meas ac zt_out_10m find zt_out at=10e6
let follower_gain = zt_10m / zt_out_10m
print follower_gain
let zt_half = zt_dc / sqrt(2)
meas ac pole_hz when zt=zt_half fall=1

alter @iquad_p[acmag] = 0
alter @iquad_n[acmag] = 0
alter @icm_p[acmag] = 1
alter @icm_n[acmag] = 1
ac dec 40 1meg 10g
let zcm_out = mag((v(out_p) + v(out_n)) / 2)
meas ac zcm_out_10m find zcm_out at=10e6
meas ac zcm_out_2g43 find zcm_out at=2.43e9
meas ac zcm_out_4g86 find zcm_out at=4.86e9

* points 10, 20 and 30 of this sweep are 100 kHz, 1 MHz and 10 MHz
noise v(if_p, if_n) iquad_p dec 10 10k 100meg 1
setplot noise2
let total = onoise_spectrum^2
* each load is a chain of ten segments
let rsil = onoise_n.xlb.xrl_p1.nr1^2 + onoise_n.xlb.xrl_p2.nr1^2 + onoise_n.xlb.xrl_p3.nr1^2 + onoise_n.xlb.xrl_p4.nr1^2 + onoise_n.xlb.xrl_p5.nr1^2 + onoise_n.xlb.xrl_p6.nr1^2 + onoise_n.xlb.xrl_p7.nr1^2 + onoise_n.xlb.xrl_p8.nr1^2 + onoise_n.xlb.xrl_p9.nr1^2 + onoise_n.xlb.xrl_p10.nr1^2 + onoise_n.xlb.xrl_n1.nr1^2 + onoise_n.xlb.xrl_n2.nr1^2 + onoise_n.xlb.xrl_n3.nr1^2 + onoise_n.xlb.xrl_n4.nr1^2 + onoise_n.xlb.xrl_n5.nr1^2 + onoise_n.xlb.xrl_n6.nr1^2 + onoise_n.xlb.xrl_n7.nr1^2 + onoise_n.xlb.xrl_n8.nr1^2 + onoise_n.xlb.xrl_n9.nr1^2 + onoise_n.xlb.xrl_n10.nr1^2
let rsil_flicker = "onoise_n.xlb.xrl_p1.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_p2.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_p3.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_p4.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_p5.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_p6.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_p7.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_p8.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_p9.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_p10.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_n1.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_n2.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_n3.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_n4.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_n5.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_n6.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_n7.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_n8.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_n9.nr1_body 1/f noise"^2 + "onoise_n.xlb.xrl_n10.nr1_body 1/f noise"^2
let followers = onoise_n.xlb.xmf_p.nsg13_lv_nmos^2 + onoise_n.xlb.xmf_n.nsg13_lv_nmos^2
let sinks = onoise_n.xlb.xms_p.nsg13_lv_nmos^2 + onoise_n.xlb.xms_n.nsg13_lv_nmos^2
let if_load = onoise_rif^2
let noise_100k = sqrt(total[10])
let noise_1m = sqrt(total[20])
let noise_10m = sqrt(total[30])
let rsil_share_100k = rsil[10] / total[10]
let rsil_share_1m = rsil[20] / total[20]
let rsil_share_10m = rsil[30] / total[30]
let rsil_flicker_share_100k = rsil_flicker[10] / total[10]
let rsil_flicker_share_1m = rsil_flicker[20] / total[20]
let follower_share_100k = followers[10] / total[10]
let follower_share_10m = followers[30] / total[30]
let sink_share_100k = sinks[10] / total[10]
let sink_share_10m = sinks[30] / total[30]
let if_load_share_10m = if_load[30] / total[30]
print frequency[10] frequency[20] frequency[30]
print noise_100k noise_1m noise_10m rsil_share_100k rsil_share_1m rsil_share_10m
print rsil_flicker_share_100k rsil_flicker_share_1m follower_share_100k follower_share_10m
print sink_share_100k sink_share_10m if_load_share_10m
.endc
.end
