.subckt transconductor gate_p gate_n common_p common_n bias_in bias_gate vss
* COMMON-SOURCE PAIR
* 0.85 mA a side at 10.6 uA/um, gm/ID 12.7 and fT 70 GHz (L=0.13 table), 6.7 um fingers. Narrower
* than gm/ID 15 would need, because its drain junction and Cgd load the common node, where they
* pass a switch's gate error to IF, and its gate loads the RF coupler.
xm_p common_p gate_p vss vss sg13_lv_nmos w=80u l=0.13u ng=12 as=17.2p ad=15.2p ps=98.49u pd=84.56u   ; 0.85 mA, gm/ID 12.7 from the L=0.13 table
xm_n common_n gate_n vss vss sg13_lv_nmos w=80u l=0.13u ng=12 as=17.2p ad=15.2p ps=98.49u pd=84.56u   ; same as xm_p

* REPLICA, 1:10
* The drain is held 25 mV below the gate by the replica current in an rsil resistor, near
* the common nodes' mean level with the bleeder running, so that DIBL gives the pair the
* ratio's current. Without the bleeder the common nodes sit 80 mV lower.
xrep drain_rep bias_in vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; 85 uA, same density as the pair
xlevel bias_in drain_rep vss rsil w=0.5u l=21u b=0    ; 300 ohm, 25 mV at 85 uA

* GATE BIAS FILTER
* Drawn as two segments, each with its own heads, so each is 35.33 um for the 1 kohm of one
* 72 um device (27 C typical, benches/rsil_value.py).
xfilter1 bias_in filter_1 vss rsil w=0.5u l=35.33u b=0   ; 1 kohm
xfilter2 filter_1 bias_gate vss rsil w=0.5u l=35.33u b=0
xcap bias_gate vss cap_cmim w=30u l=30u               ; 1.35 pF

.ends transconductor
