* mixer_lo_only: whole mixer, LO on, RF source at rest with 50 ohm a side, IF into 1 kohm || 1 pF
.param lo_dbm=0
.param lo_freq=2.43g
.param lo_peak={sqrt(800m*pwr(10, lo_dbm/10))}
.include circuit/core.sp
.include circuit/mixer.sp
.option method=gear reltol=1e-4

* SUPPLY
vsup vdd 0 {vdd}

* ENABLE
ven en_source 0 {vdd}
ren en_source en 1k

* RF SOURCE AT REST, LO RUNNING
vrf_p rf_source_p 0 0
vrf_n rf_source_n 0 0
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
save v(rf_p) v(rf_n) v(if_p) v(if_n) i(vsup)
tran 2p 150n 0 8p
let rf_diff = v(rf_p) - v(rf_n)
let if_diff = v(if_p) - v(if_n)
let supply_current = -i(vsup)
wrdata mixer_lo_only.txt rf_diff if_diff supply_current
.endc
.end
