* headroom of the planned signal path, one operating point
.param rl=530
.option method=gear reltol=1e-4

* PLANNED HALF CIRCUIT, IDEAL BIASES
* transconductor device at 0.85 mA, gate from a 1:10 replica diode
iref vdd gm_gate 85u
xrep gm_gate gm_gate 0 0 sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xgm common gm_gate 0 0 sg13_lv_nmos w=140u l=0.13u ng=28 as=28.1p ad=26.6p ps=161.2u pd=150.6u

* conducting switch at the LO peak: LO common mode plus 0.37 V
* LO common mode from a switch replica at half the current on a copy of the common node
iswrep vdd lo_cm 42.5u
xswrep lo_cm lo_cm copy 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vcopy copy 0 0.28
vpeak lo_peak lo_cm 0.37
xsw out lo_peak common 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* load at 0.8 of the transconductor current, bleeder average removed
xrl vdd out 0 rsil w=1u l={rl/7*1u} b=0
ibleed vdd common 0.17m

* follower with its sink at 1.1 mA
xfol vdd out if 0 sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
isink if 0 1.1m

vsup vdd 0 {vdd}
.control
op
let drop = v(vdd) - v(out)
let vds_gm = v(common)
let vdsat_gm = @n.xgm.nsg13_lv_nmos[vdss]
let vth_sw = @n.xsw.nsg13_lv_nmos[vth]
let sw_margin = v(out) - 0.20 - (v(lo_cm) + 0.37 - vth_sw)
let fol_vgs = v(out) - v(if)
print v(vdd) v(out) v(common) v(lo_cm) v(if) drop vds_gm vdsat_gm vth_sw sw_margin fol_vgs
print @n.xgm.nsg13_lv_nmos[ids] @n.xsw.nsg13_lv_nmos[ids] @n.xsw.nsg13_lv_nmos[vdss]
.endc
.end
