.subckt transconductor gate_p gate_n common_p common_n bias_in bias_gate vss
* COMMON-SOURCE PAIR
* 0.85 mA a side at gm/ID 15 and 6.0 uA/um (L = 0.13 um for fT near 57 GHz), 7 um fingers
xm_p common_p gate_p vss vss sg13_lv_nmos w=140u l=0.13u ng=20 as=28.7p ad=26.6p ps=162.2u pd=147.6u   ; 0.86 mA, gm/ID 14.9 from the L=0.13 table
xm_n common_n gate_n vss vss sg13_lv_nmos w=140u l=0.13u ng=20 as=28.7p ad=26.6p ps=162.2u pd=147.6u   ; 0.86 mA, gm/ID 14.9 from the L=0.13 table

* REPLICA, 1:10
* The drain is held 25 mV below the gate by the replica current in an rsil resistor, near
* the common nodes' mean level with the bleeder running, so that DIBL gives the pair the
* ratio's current. Without the bleeder the common nodes sit 80 mV lower.
xrep drain_rep bias_in vss vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u   ; 85 uA, same density as the pair
xlevel bias_in drain_rep vss rsil w=0.5u l=21u b=0    ; 300 ohm, 25 mV at 85 uA

* GATE BIAS FILTER
xfilter bias_in bias_gate vss rsil w=0.5u l=72u b=0   ; 1 kohm
xcap bias_gate vss cap_cmim w=30u l=30u               ; 1.35 pF

* WIRE LOADS
cwire_drain_rep drain_rep vss 3f
.ends transconductor
