.subckt switch_quad common_p common_n quad_gate_p quad_gate_n out_p out_n bias_in bias_gate vss
* SWITCHES
* 120 um keeps the crossing near weak inversion, so the LO common mode can sit low
* enough for the conducting switch at the LO peak. Common node on the inner strips.
xm_pp out_p quad_gate_p common_p vss sg13_lv_nmos w=120u l=0.13u ng=24 as=22.8p ad=24.3p ps=129.1u pd=139.7u   ; 3.6 uA/um and gm/ID 17.5 at the crossing, 7.2 uA/um and gm/ID 14.3 at full current, L=0.13 table
xm_pn out_n quad_gate_n common_p vss sg13_lv_nmos w=120u l=0.13u ng=24 as=22.8p ad=24.3p ps=129.1u pd=139.7u   ; same as xm_pp
xm_np out_n quad_gate_p common_n vss sg13_lv_nmos w=120u l=0.13u ng=24 as=22.8p ad=24.3p ps=129.1u pd=139.7u   ; same as xm_pp
xm_nn out_p quad_gate_n common_n vss sg13_lv_nmos w=120u l=0.13u ng=24 as=22.8p ad=24.3p ps=129.1u pd=139.7u   ; same as xm_pp

* REPLICA
* 40 uA in 10 um is near the density of a switch at the crossing with half the
* transconductor current. Its source sits on an rsil level that tracks the transconductor's
* overdrive under constant-gm bias. The level is 0.10 V, below the common node's lowest
* point with the bleeder running, because at 1.08 V and 105 C a higher LO common mode
* drives the conducting switch into triode at the LO peak.
xrep bias_in bias_in copy vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=3.4p ps=10.76u pd=21.36u   ; 40 uA, 4 uA/um, gm/ID 17 from the L=0.13 table
xcopy copy vss vss rsil w=0.5u l=178u b=0             ; 2.5 kohm, 0.10 V at 40 uA

* GATE BIAS FILTER
xfilter bias_in bias_gate vss rsil w=0.5u l=72u b=0   ; 1 kohm
xcap bias_gate vss cap_cmim w=30u l=30u               ; 1.35 pF

* WIRE LOADS
cwire_copy copy vss 3f
.ends switch_quad
