* wakeup: whole mixer from en rising with the supply up, LO off
.param hold_us=2
.csparam hold_us={hold_us}
.csparam vdd={vdd}
.include circuit/core.sp
.include circuit/mixer.sp
.include benches/mixer_nodesets.sp
.option method=gear reltol=1e-4

* SUPPLY
vsup vdd 0 {vdd}

* ENABLE
* High for the operating point; the control section then holds it low for hold_us and raises it in 1 ns.
ven en_source 0 pwl(0 {vdd} 1 {vdd})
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
save v(en) i(vsup)
op
let op_current = -i(vsup)
let rise = hold_us * 1e-6
let rise_end = rise + 1e-9
let stop = rise + 30e-6
wrdata wakeup_op.txt op_current stop
alter @ven[pwl] = [ 0 0 $&rise 0 $&rise_end $&vdd ]
tran 10n $&stop 0 20n
let supply_current = -i(vsup)
wrdata wakeup.txt v(en) supply_current
.endc
.end
