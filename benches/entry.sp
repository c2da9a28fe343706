* entry: whole mixer from on to off, en falling through 1 kohm, LO at rest or at 0 dBm
.param lo_dbm=0
.param lo_freq=2.43g
.param lo_peak={lo_on*sqrt(800m*pwr(10, lo_dbm/10))}
.csparam lo_on={lo_on}
.csparam stop={stop}
.include circuit/core.sp
.include circuit/mixer.sp
.include benches/mixer_nodesets.sp
.option method=gear reltol=1e-4

* SUPPLY
vsup vdd 0 {vdd}

* ENABLE
* High for the operating point and the first LO periods, falling in 1 ns from fall
ven en_source 0 pwl(0 {vdd} {fall} {vdd} {fall+1e-9} 0)
ren en_source en 1k

* RF AT REST, LO SOURCES
rrf_p rf_p 0 50
rrf_n rf_n 0 50
vlo_p lo_source_p 0 sin(0 {lo_peak/2} {lo_freq})
vlo_n lo_source_n 0 sin(0 {-lo_peak/2} {lo_freq})
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

* MIXER AND IF LOAD
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n en allquiet_mixer
rif if_p if_n 1k
cif if_p if_n 1p

.control
save v(en) i(vsup)
* LO at rest: leakage only, so the steps may be long after the edge
if lo_on > 0.5
  tran 2p $&stop 0 4p
else
  tran 10n $&stop 0 20n
end
let supply_current = -i(vsup)
wrdata entry.txt v(en) supply_current
.endc
.end
