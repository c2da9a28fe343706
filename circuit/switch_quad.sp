.subckt switch_quad common_p common_n quad_gate_p quad_gate_n out_p out_n bias_in bias_gate vss
* SWITCHES
* 30 um, a quarter of the width that weak inversion at the crossing would want, because the
* switches' source junctions and the off switch's overlap load the common node, where they
* pass a switch's gate error to IF. Common node on the inner strips.
xm_pp out_p quad_gate_p common_p vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.7p ad=7.2p ps=32.28u pd=42.88u   ; 28 uA/um and gm/ID 9.4 at full current, 14 uA/um and gm/ID 11.8 at half, L=0.13 table
xm_pn out_n quad_gate_n common_p vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.7p ad=7.2p ps=32.28u pd=42.88u   ; same as xm_pp
xm_np out_n quad_gate_p common_n vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.7p ad=7.2p ps=32.28u pd=42.88u   ; same as xm_pp
xm_nn out_p quad_gate_n common_n vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.7p ad=7.2p ps=32.28u pd=42.88u   ; same as xm_pp

* REPLICA
* 40 uA in 2.55 um is near the density of a switch at the crossing with half the
* transconductor current. Its source sits on an rsil level that tracks the transconductor's
* overdrive under constant-gm bias. The level is 0.10 V, below the common node's lowest
* point with the bleeder running, because at 1.08 V and 105 C a higher LO common mode
* drives the conducting switch into triode at the LO peak.
xrep bias_in bias_in copy vss sg13_lv_nmos w=2.55u l=0.13u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u   ; 40 uA, 15.7 uA/um, gm/ID 11.3 from the L=0.13 table
* Drawn rsil are chains of segments, each with its own heads, so each segment is shorter than an
* even split of the one device's length (27 C typical, benches/rsil_value.py).
xcopy1 copy copy_1 vss rsil w=0.5u l=43.5u b=0   ; 2.5 kohm, 0.10 V at 40 uA
xcopy2 copy_1 copy_2 vss rsil w=0.5u l=43.5u b=0
xcopy3 copy_2 copy_3 vss rsil w=0.5u l=43.5u b=0
xcopy4 copy_3 vss vss rsil w=0.5u l=43.5u b=0

* GATE BIAS FILTER
xfilter1 bias_in filter_1 vss rsil w=0.5u l=35.33u b=0   ; 1 kohm
xfilter2 filter_1 bias_gate vss rsil w=0.5u l=35.33u b=0
xcap bias_gate vss cap_cmim w=30u l=30u               ; 1.35 pF

.ends switch_quad
