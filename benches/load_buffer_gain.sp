* load_buffer_ac: follower gain of the load and IF buffer from out to if at 10 MHz, biased by the reference
.include circuit/reference.sp
.option method=gear reltol=1e-4

* SUPPLY
vsup vdd 0 {vdd}

* REFERENCE, ENABLED
* bias_lo and bias_bleed feed diodes as their replicas would. The couplers' bias lines are
* left to the reference alone, which holds them in on.
xreference vdd 0 vdd bias_gm bias_lo bias_bleed bias_follower off quad_bias lo_gate_bias
+ bleeder_bias bleed_gate_bias reference
xlo_diode bias_lo bias_lo 0 0 sg13_lv_nmos w=2.55u l=0.13u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u
xbleed_diode bias_bleed bias_bleed vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
vfollower_bias bias_follower bias_in 0

* QUAD CURRENT
* A mirror from bias_gm stands in for the switch quad: the transconductor's current less the
* bleeder's share. At typical the mixer's loads carry 0.277 mA a side with 85.2 uA on bias_gm
* (schematic mixer, LO at 0 dBm, RF at -40 dBm, mean of 100 to 200 ns), so 11 fingers against 4,
* fewer than the ratio because the outputs sit 0.5 V higher in Vds than the diode.
* The long channel gives the outputs the high source impedance of the quad.
xquad_diode bias_gm bias_gm 0 0 sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xquad_p quad_p bias_gm 0 0 sg13_lv_nmos w=55u l=1u ng=11 as=11.2p ad=11.2p ps=64.48u pd=64.48u
xquad_n quad_n bias_gm 0 0 sg13_lv_nmos w=55u l=1u ng=11 as=11.2p ad=11.2p ps=64.48u pd=64.48u
vquad_p out_p quad_p 0
vquad_n out_n quad_n 0
iac_p out_p 0 dc 0 ac 0.5
iac_n out_n 0 dc 0 ac 0.5 180

* LOAD AND BUFFER
vsink vss_buffer 0 0
xdut vdd out_p out_n if_p if_n bias_in off vss_buffer load_buffer

* IF LOAD
rif if_p if_n 1k
cif if_p if_n 1p

.control
op
let out_cm = (v(out_p) + v(out_n)) / 2
let if_cm = (v(if_p) + v(if_n)) / 2
let load_drop = v(vdd) - out_cm
let quad_ma = 1000 * (i(vquad_p) + i(vquad_n)) / 2
let follower_ma = 1000 * (i(vsink) - i(vfollower_bias)) / 2

* OPERATING POINT CHECKS
* The gain is printed only where the operating point is the mixer's: load drop between 0.1 V and
* the 0.39 V budget, and follower current within 10% of the mixer's at the same supply (schematic
* mixer as above: 1.194 mA at typical, 0.821 mA at slow_cold, 1.653 mA at fast_hot). Any other
* supply has no mixer figure here and prints nothing.
let supply = v(vdd)
let mixer_ma = 0
if abs(supply - 1.20) < 0.005
  let mixer_ma = 1.194
end
if abs(supply - 1.08) < 0.005
  let mixer_ma = 0.821
end
if abs(supply - 1.32) < 0.005
  let mixer_ma = 1.653
end
let sane = 0
if mixer_ma > 0
  if load_drop > 0.1
    if load_drop < 0.39
      if abs(follower_ma / mixer_ma - 1) < 0.1
        let sane = 1
      end
    end
  end
end
echo "operating point: out_cm $&out_cm V, if_cm $&if_cm V, quad $&quad_ma mA, follower $&follower_ma mA, mixer follower $&mixer_ma mA"

ac lin 1 10meg 10meg
let gain = mag(v(if_p) - v(if_n)) / mag(v(out_p) - v(out_n))
let follower_gain_db = 20 * log10(gain)
* The operating point's vectors stay in its own plot, op1.
if op1.sane > 0.5
  print follower_gain_db
  let out_cm_v = op1.out_cm
  let if_cm_v = op1.if_cm
  let follower_current_ma = op1.follower_ma
  let quad_current_ma = op1.quad_ma
  print out_cm_v if_cm_v follower_current_ma quad_current_ma
else
  echo "operating point outside the mixer's, no figure printed"
end
.endc
.end
