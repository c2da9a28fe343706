* reference operating point with replica loads
.option method=gear reltol=1e-4

* SUPPLIES
* the loads have their own source, so vsup carries the reference alone
vsup vdd 0 {vdd}
vload load_vdd 0 {vdd}

ren vdd en 1k
xref vdd 0 en bias_gm bias_lo bias_bleed bias_follower off quad_bias lo_gate_bias
+ bleeder_bias bleed_gate_bias reference

* CURRENT SENSES
vsense_gm bias_gm load_gm 0
vsense_lo bias_lo load_lo 0
vsense_follower bias_follower load_follower 0
vsense_bleed load_bleed bias_bleed 0

* REPLICA LOADS
* transconductor replica, 1:10
xload_gm load_gm load_gm 0 0 sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
* switch replica over a copy of the common node
xload_lo_top load_lo load_lo lo_copy 0 sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xload_lo_copy lo_copy lo_copy 0 0 sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* follower replica, 1:20
xload_follower load_follower load_follower 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* bleeder pair replica
xload_bleed_top bleed_mid bleed_mid load_vdd load_vdd sg13_lv_pmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xload_bleed_bottom load_bleed load_bleed bleed_mid bleed_mid sg13_lv_pmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* OPERATING POINT SEEDS
.nodeset v(xref.pmos_gate)={vdd-0.42} v(xref.nmos_gate)=0.3 v(xref.startup_gate)=0

.control
op
let i_gm_ua = i(vsense_gm) * 1e6
let i_lo_ua = i(vsense_lo) * 1e6
let i_follower_ua = i(vsense_follower) * 1e6
let i_bleed_ua = i(vsense_bleed) * 1e6
let i_core_ua = -i(vsup) * 1e6 - i_gm_ua - i_lo_ua - i_follower_ua

* SATURATION MARGINS
let margin_gm = @n.xref.xout_gm.nsg13_lv_pmos[vds] - @n.xref.xout_gm.nsg13_lv_pmos[vdss]
let margin_lo = @n.xref.xout_lo.nsg13_lv_pmos[vds] - @n.xref.xout_lo.nsg13_lv_pmos[vdss]
let margin_follower = @n.xref.xout_follower.nsg13_lv_pmos[vds] - @n.xref.xout_follower.nsg13_lv_pmos[vdss]
let margin_bleed = @n.xref.xout_bleed.nsg13_lv_nmos[vds] - @n.xref.xout_bleed.nsg13_lv_nmos[vdss]

print i_gm_ua i_lo_ua i_follower_ua i_bleed_ua i_core_ua
print v(bias_gm) v(bias_lo) v(bias_follower) v(bias_bleed)
print margin_gm margin_lo margin_follower margin_bleed
print v(xref.pmos_gate) v(xref.nmos_gate) v(xref.degeneration) v(xref.startup_gate)
print @n.xref.xstart_kick.nsg13_lv_nmos[ids] @n.xref.xstart_pull.nsg13_lv_pmos[ids]
.endc
.end
