* startup: whole mixer from a supply ramp of ramp_us, LO off
.csparam ramp_us={ramp_us}
.csparam vdd={vdd}
.include circuit/core.sp
.include circuit/mixer.sp
.include benches/mixer_nodesets.sp
* rshunt: 1 Tohm from every node to ground (about 1 nA in all against the mA of the op). On the
* extracted load and buffer the .op at slow_cold, -40 C found the nodes between the loads' rsil
* segments singular and failed every gmin and source step; with the shunts it converges.
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLY
* The ramp is set in the control section, after the operating point at the full supply.
vsup vdd 0 pwl(0 {vdd} 1 {vdd})

* ENABLE, STRAPPED TO THE SUPPLY
ren vdd en 1k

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
save v(vdd) i(vsup)
op
let op_current = -i(vsup)
let ramp_end = ramp_us * 1e-6
let stop = ramp_end + 40e-6
wrdata startup_op.txt op_current stop
alter @vsup[pwl] = [ 0 0 $&ramp_end $&vdd ]
tran 10n $&stop 0 20n
let supply_current = -i(vsup)
wrdata startup.txt v(vdd) supply_current
.endc
.end
