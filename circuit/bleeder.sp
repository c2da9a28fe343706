.subckt bleeder vdd bleed_gate_p bleed_gate_n common_p common_n bias_in bias_gate cascode_gate vss
* SERIES PAIR
* 54 times the replica, 2.2 mA at the crossing, so the pulse still tops 0.8 of the
* transconductor current at the edges of the commutation window and limits itself at the centre.
* Each PMOS sits in its own well tied to its source, which keeps the body effect off the stack.
xtop mid bleed_gate_p vdd vdd sg13_lv_pmos w=135u l=0.13u ng=54 as=26.4p ad=25.65p ps=161.1u pd=155.5u   ; 2.2 mA at the crossing, 16 uA/um, gm/ID 8.2 from the L=0.13 table
xbottom bleed bleed_gate_n mid mid sg13_lv_pmos w=135u l=0.13u ng=54 as=26.4p ad=25.65p ps=161.1u pd=155.5u   ; same as xtop

* SPLITTER
* Half the pair's current each at about three times the pair's density. A small bleed node
* swings less charge, which cuts the pulse's lag behind the LO crossing, and a small drain
* adds little to the common node.
xsplit_p common_p cascode_gate bleed bleed sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u   ; 1.1 mA, 55 uA/um, gm/ID 4.6 from the L=0.13 table
xsplit_n common_n cascode_gate bleed bleed sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u   ; same as xsplit_p

* REPLICA
* One finger of the pair and a splitter at the same density, gates of the pair on the
* splitter's drain. The splitter replica puts the pair replica's drain where the real
* pair's drain sits at the crossing.
xtop_rep mid_rep diode vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; 40 uA, one finger at the pair's 16 uA/um
xbottom_rep bleed_rep diode mid_rep mid_rep sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; same as xtop_rep
xsplit_rep diode bias_in bleed_rep bleed_rep sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u   ; 40 uA at the splitters' 55 uA/um

* CASCODE LEVEL
* 40 uA in rsil sets the splitter gate 50 mV under the pair's gate. Drawn rsil are chains of
* segments, each with its own heads, so each segment is shorter than an even split of the one
* device's length (27 C typical, benches/rsil_value.py).
xlevel1 diode level_1 vss rsil w=0.5u l=42.33u b=0   ; 1.2 kohm
xlevel2 level_1 bias_in vss rsil w=0.5u l=42.33u b=0

* GATE BIAS FILTERS
xfilter1 diode filter_1 vss rsil w=0.5u l=35.33u b=0   ; 1 kohm
xfilter2 filter_1 bias_gate vss rsil w=0.5u l=35.33u b=0
xcap bias_gate vdd cap_cmim w=30u l=30u                   ; 1.35 pF
xfilter_cascode1 bias_in filter_cascode_1 vss rsil w=0.5u l=35.33u b=0
xfilter_cascode2 filter_cascode_1 cascode_gate vss rsil w=0.5u l=35.33u b=0
xcap_cascode cascode_gate vdd cap_cmim w=30u l=30u

.ends bleeder
