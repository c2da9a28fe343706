* reference start-up from a supply ramp
* ramp is set with the corner's header, for example --param ramp=1u
.param tstop={ramp+30u}
.csparam ramp={ramp}
.csparam tstop={tstop}
.option method=gear reltol=1e-4

* SUPPLY
* dc value for the operating point, ramp from zero for the transient
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

ren vdd en 1k
xref vdd 0 en bias_gm bias_lo bias_bleed bias_follower off quad_bias lo_gate_bias
+ bleeder_bias bleed_gate_bias reference

* REPLICA LOADS
xload_gm bias_gm bias_gm 0 0 sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xload_lo_top bias_lo bias_lo lo_copy 0 sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xload_lo_copy lo_copy lo_copy 0 0 sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xload_follower bias_follower bias_follower 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xload_bleed_top bleed_mid bleed_mid vdd vdd sg13_lv_pmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xload_bleed_bottom bias_bleed bias_bleed bleed_mid bleed_mid sg13_lv_pmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* OPERATING POINT SEEDS
.nodeset v(xref.pmos_gate)={vdd-0.42} v(xref.nmos_gate)=0.3 v(xref.startup_gate)=0

.control
save vdd i(vsup)
op
let i_op = -i(vsup)

* uic starts every node at zero, as at power-up
tran 5n $&tstop 0 20n uic
let isup = -i(vsup)
let window_start = tstop - 2u
let window_before = tstop - 4u
meas tran i_final avg isup from=$&window_start to=$&tstop
meas tran i_before avg isup from=$&window_before to=$&window_start

* SETTLING
* last sample outside the 2 % band, counted from the supply at 95 %
let t95 = 0.95 * ramp
let outside = abs(isup - i_final) gt 0.02 * abs(i_final)
let t_last = vecmax(time * outside)
let settle = t_last - t95
if settle lt 0
  let settle = 0
end
let settle_us = settle * 1e6
let i_op = op1.i_op
let i_op_ua = i_op * 1e6
let i_final_ua = i_final * 1e6
let drift = abs(i_final - i_before) / abs(i_final)
let final_to_op = i_final / i_op
print i_op_ua i_final_ua final_to_op drift

* a reference resting at zero also settles, so the final current must match the operating point
if drift lt 0.01
  if abs(final_to_op - 1) lt 0.05
    print settle_us
  end
end
.endc
.end
