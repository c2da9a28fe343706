* rf_gate_ac: transconductor gate voltage over source EMF at 2.44 GHz, LO at rest
.include circuit/core.sp
.include circuit/mixer.sp

vsup vdd 0 {vdd}

* ENABLE
ven en_source 0 {vdd}
ren en_source en 1k

vrf_p rf_source_p 0 dc 0 ac 0.5
vrf_n rf_source_n 0 dc 0 ac 0.5 180
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n en allquiet_mixer
rif if_p if_n 1k
cif if_p if_n 1p

.control
ac lin 1 2.44g 2.44g
let gate_over_emf = mag(v(xdut.gate_p) - v(xdut.gate_n))
let gate_loss_db = db(gate_over_emf)
echo "gate_over_emf_db = $&gate_loss_db"
.endc
.end
