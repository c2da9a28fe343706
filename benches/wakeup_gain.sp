* wakeup_gain: whole mixer from en rising, RF at -40 dBm and LO at 0 dBm
.param rf_dbm=-40
.param lo_dbm=0
.param rf_freq=2.44g
.param lo_freq=2.43g
.param rf_peak={sqrt(800m*pwr(10, rf_dbm/10))}
.param lo_peak={sqrt(800m*pwr(10, lo_dbm/10))}
.param rise_ns=20
.csparam rise_ns={rise_ns}
.csparam stop_us={stop_us}
.csparam vdd={vdd}
.include circuit/core.sp
.include circuit/mixer.sp
.option method=gear reltol=1e-4

* SUPPLY
vsup vdd 0 {vdd}

* ENABLE
* Low for the operating point; the control section raises it in 1 ns at rise_ns.
ven en_source 0 pwl(0 0 1 0)
ren en_source en 1k

* RF AND LO SOURCES
vrf_p rf_source_p 0 sin(0 {rf_peak/2} {rf_freq})
vrf_n rf_source_n 0 sin(0 {-rf_peak/2} {rf_freq})
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50
vlo_p lo_source_p 0 sin(0 {lo_peak/2} {lo_freq})
vlo_n lo_source_n 0 sin(0 {-lo_peak/2} {lo_freq})
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

* MIXER AND IF LOAD
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n en allquiet_mixer
rif if_p if_n 1k
cif if_p if_n 1p

.control
save v(if_p) v(if_n) i(vsup) v(en)
let rise = rise_ns * 1e-9
let rise_end = rise + 1e-9
let stop = stop_us * 1e-6
alter @ven[pwl] = [ 0 0 $&rise 0 $&rise_end $&vdd ]
tran 2p $&stop 0 4p
let if_diff = v(if_p) - v(if_n)
let supply_current = -i(vsup)
wrdata wakeup_gain.txt if_diff supply_current v(en)
.endc
.end
