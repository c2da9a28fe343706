* reference_startup: the reference alone from a supply ramp of ramp_us, each output into a copy of its replica
.csparam ramp_us={ramp_us}
.csparam vdd={vdd}
.option method=gear reltol=1e-4

* SUPPLY
* Full supply for the operating point; the control section then ramps it from zero.
vsup vdd 0 pwl(0 {vdd} 1 {vdd})

* ENABLE, STRAPPED TO THE SUPPLY
ren vdd en 1k

* REFERENCE
xref vdd 0 en bias_gm bias_lo bias_bleed bias_follower off quad_bias lo_gate_bias
+ bleeder_bias bleed_gate_bias reference

* OUTPUT CURRENTS
vgm bias_gm gm_in 0
vlo bias_lo lo_in 0
vfollower bias_follower follower_in 0
vbleed bleed_in bias_bleed 0

* TRANSCONDUCTOR REPLICA
xgm_rep gm_drain gm_in 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xgm_level gm_in gm_drain 0 rsil w=0.5u l=21u b=0
xgm_filter1 gm_in gm_filter_1 0 rsil w=0.5u l=35.33u b=0
xgm_filter2 gm_filter_1 gm_gate_bias 0 rsil w=0.5u l=35.33u b=0
xgm_cap gm_gate_bias 0 cap_cmim w=30u l=30u

* SWITCH REPLICA, DRIVING quad_bias
xlo_rep lo_in lo_in lo_copy 0 sg13_lv_nmos w=2.55u l=0.13u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u
xlo_copy1 lo_copy lo_copy_1 0 rsil w=0.5u l=43.5u b=0
xlo_copy2 lo_copy_1 lo_copy_2 0 rsil w=0.5u l=43.5u b=0
xlo_copy3 lo_copy_2 lo_copy_3 0 rsil w=0.5u l=43.5u b=0
xlo_copy4 lo_copy_3 0 0 rsil w=0.5u l=43.5u b=0
xlo_filter1 lo_in lo_filter_1 0 rsil w=0.5u l=35.33u b=0
xlo_filter2 lo_filter_1 quad_bias 0 rsil w=0.5u l=35.33u b=0
xlo_cap quad_bias 0 cap_cmim w=30u l=30u

* BLEEDER REPLICA, DRIVING bleeder_bias
xbleed_top_rep bleed_mid_rep bleed_diode vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbleed_bottom_rep bleed_rep bleed_diode bleed_mid_rep bleed_mid_rep sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xbleed_split_rep bleed_diode bleed_in bleed_rep bleed_rep sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xbleed_level1 bleed_diode bleed_level_1 0 rsil w=0.5u l=42.33u b=0
xbleed_level2 bleed_level_1 bleed_in 0 rsil w=0.5u l=42.33u b=0
xbleed_filter1 bleed_diode bleed_filter_1 0 rsil w=0.5u l=35.33u b=0
xbleed_filter2 bleed_filter_1 bleeder_bias 0 rsil w=0.5u l=35.33u b=0
xbleed_cap bleeder_bias vdd cap_cmim w=30u l=30u
xbleed_filter_cascode1 bleed_in bleed_filter_cascode_1 0 rsil w=0.5u l=35.33u b=0
xbleed_filter_cascode2 bleed_filter_cascode_1 cascode_gate 0 rsil w=0.5u l=35.33u b=0
xbleed_cap_cascode cascode_gate vdd cap_cmim w=30u l=30u

* FOLLOWER SINK DIODE
xfollower_diode follower_in follower_in 0 0 sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xfollower_cap follower_in 0 cap_cmim w=36.5u l=36.5u

* OPERATING POINT SEEDS
.nodeset v(xref.pmos_gate)={vdd-0.42} v(xref.nmos_gate)=0.3 v(xref.startup_gate)=0

.control
save v(vdd) i(vsup) i(vgm) i(vlo) i(vfollower) i(vbleed)
op
let supply = -i(vsup)
let gm = i(vgm)
let lo = i(vlo)
let follower = i(vfollower)
let bleed = i(vbleed)
let ramp = ramp_us * 1e-6
* Four 1 us windows after the ramp, the last two compared. The start-up gate's 1.2 pF delays
* the start by up to about 0.8 us after a 1 us ramp, so the core may still be starting in the
* first window after the ramp. Runs to ramp + 40 us gave the same figures (before that cap).
let stop = ramp + 4e-6
wrdata reference_startup_op.txt supply gm lo follower bleed stop

* uic starts every node at zero, as at power-up
alter @vsup[pwl] = [ 0 0 $&ramp $&vdd ]
tran 20n $&stop 0 100n uic
let supply = -i(vsup)
let gm = i(vgm)
let lo = i(vlo)
let follower = i(vfollower)
let bleed = i(vbleed)
wrdata reference_startup.txt v(vdd) supply gm lo follower bleed
.endc
.end
