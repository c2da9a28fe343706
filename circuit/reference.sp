.subckt reference vdd vss en bias_gm bias_lo bias_bleed bias_follower off quad_bias lo_gate_bias
+ bleeder_bias bleed_gate_bias

* BETA MULTIPLIER CORE
* 10 uA a branch, 5 uA a finger in every mirror
* PMOS at L = 0.5 and gm/ID 18 keep bias_lo saturated at slow_cold, where its load rises to 0.94 V.
xcore_pd pmos_gate pmos_gate vdd vdd sg13_lv_pmos w=18.52u l=0.5u ng=2 as=6.297p ad=3.519p ps=38.4u pd=19.28u   ; 10 uA, gm/ID 18 from the L=0.5 table
xcore_pm nmos_gate pmos_gate vdd vdd sg13_lv_pmos w=18.52u l=0.5u ng=2 as=6.297p ad=3.519p ps=38.4u pd=19.28u   ; 10 uA, gm/ID 18 from the L=0.5 table
xcore_nd nmos_gate nmos_gate vss vss sg13_lv_nmos w=13u l=2u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u   ; 10 uA, gm/ID 16 from the L=2 table
xcore_nk pmos_gate nmos_gate degeneration vss sg13_lv_nmos w=52u l=2u ng=8 as=11.83p ad=9.88p ps=68.64u pd=55.04u   ; K = 4, gm/ID 24 from the L=2 table
* The degeneration is drawn as 16 segments, each with its own heads, so each is 35 um, not
* 580/16, for the 7.83 kohm of one 580 um device (27 C typical, benches/rsil_value.py).
xcore_r1 degeneration core_r_1 vss rsil w=0.5u l=35u b=0   ; 7.83 kohm, gm of xcore_nd 1.27/R
xcore_r2 core_r_1 core_r_2 vss rsil w=0.5u l=35u b=0
xcore_r3 core_r_2 core_r_3 vss rsil w=0.5u l=35u b=0
xcore_r4 core_r_3 core_r_4 vss rsil w=0.5u l=35u b=0
xcore_r5 core_r_4 core_r_5 vss rsil w=0.5u l=35u b=0
xcore_r6 core_r_5 core_r_6 vss rsil w=0.5u l=35u b=0
xcore_r7 core_r_6 core_r_7 vss rsil w=0.5u l=35u b=0
xcore_r8 core_r_7 core_r_8 vss rsil w=0.5u l=35u b=0
xcore_r9 core_r_8 core_r_9 vss rsil w=0.5u l=35u b=0
xcore_r10 core_r_9 core_r_10 vss rsil w=0.5u l=35u b=0
xcore_r11 core_r_10 core_r_11 vss rsil w=0.5u l=35u b=0
xcore_r12 core_r_11 core_r_12 vss rsil w=0.5u l=35u b=0
xcore_r13 core_r_12 core_r_13 vss rsil w=0.5u l=35u b=0
xcore_r14 core_r_13 core_r_14 vss rsil w=0.5u l=35u b=0
xcore_r15 core_r_14 core_r_15 vss rsil w=0.5u l=35u b=0
xcore_r16 core_r_15 vss vss rsil w=0.5u l=35u b=0

* START-UP
* The pull-up draws about 1 uA while en is high. Once the core runs, the sense device holds startup_gate within 15 mV of vss and the kick device is off.
xstart_pull startup_gate off vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak pull-up, 0.8 to 1.3 uA, cut in off
xstart_sense startup_gate nmos_gate vss vss sg13_lv_nmos w=6.5u l=2u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u   ; one core finger, in triode against the pull-up
xstart_kick pmos_gate startup_gate vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch, L = 2 for 20 nA leakage at fast_hot

* SOURCED OUTPUTS
xout_gm bias_gm pmos_gate vdd vdd sg13_lv_pmos w=157.42u l=0.5u ng=17 as=31.3p ad=31.3p ps=173.4u pd=173.4u   ; 85 uA, gm/ID 18 from the L=0.5 table
xout_lo bias_lo pmos_gate vdd vdd sg13_lv_pmos w=74.08u l=0.5u ng=8 as=16.85p ad=14.08p ps=96.24u pd=77.12u   ; 40 uA, gm/ID 18 from the L=0.5 table
xout_follower bias_follower pmos_gate vdd vdd sg13_lv_pmos w=101.86u l=0.5u ng=11 as=20.74p ad=20.74p ps=115.6u pd=115.6u   ; 55 uA, gm/ID 18 from the L=0.5 table

* SUNK OUTPUT
* Same fingers as the core's diode. The output drain sits near the diode's Vds at typical,
* 0.19 V below it at slow_cold and 0.16 V above it at fast_hot, so the share moves by -9% and
* +8% there (gds/ID near 0.4 /V at L = 2 um), and the drain keeps 50 mV over Vdsat at slow_cold.
xout_bleed bias_bleed nmos_gate vss vss sg13_lv_nmos w=52u l=2u ng=8 as=11.83p ad=9.88p ps=68.64u pd=55.04u   ; 40 uA, gm/ID 16 from the L=2 table

* ENABLE
* A floating en pin reads as off.
xen_pull en vdd vss vss sg13_lv_nmos w=0.15u l=30u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u   ; 0.8 uA from the en driver at typical, 0.4 to 1.0 uA at the three corners from -40 to 105 C
* The LO ripples the on and off lines through the pass gates' overlap, and a line driven to a
* rail with any ripple goes past it. The long device between the lines draws 0.1 to 0.2 uA
* through whichever inverter halves conduct, so each line rests inside its rail in both states:
* 1.9 to 5.1 mV through the weak halves that hold the on state, and 0.16 to 0.29 mV through
* the strong halves that hold the off state, where the ripple is far smaller. The
* strong halves are also those that enter off, so the parks and pass gates switch within
* nanoseconds of en falling, before the reference's outputs collapse.
xoff_p off en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; off = not en
xoff_n off en vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; 22 kohm, about 0.1 us into the off line's 1 pF at wake-up
xon_p on off vdd vdd sg13_lv_pmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; on = buffered en, 4.8 mV under vdd at typical
xon_n on off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xline_offset on vdd off vss sg13_lv_nmos w=0.15u l=200u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u   ; 0.12 uA at typical, on above off in on and below it in off

* OFF PARKS
xpark_pmos_gate pmos_gate on vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; core PMOS gates to vdd
xpark_nmos_gate nmos_gate off vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; core NMOS gates to vss
xpark_startup startup_gate off vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; kick held off against the cut pull-up
xpark_gm bias_gm off vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replicas off
xpark_lo bias_lo off vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpark_follower bias_follower off vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The bleeder's replica line is parked a few mV under vdd, so the LO ripple that its splitters
* put on cascode_gate stays under the supply. Both vdd/2 diode pairs and a long sink draw their
* current through the park, which sets the drop, and the replica's leakage adds to it at fast_hot.
xpark_bleed bias_bleed on vdd vdd sg13_lv_pmos w=1.5u l=2.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; 16 kohm, five times the first park, so the splitters turn off about as fast as the transconductor on entering off
xpark_bleed_sink vss vss bias_bleed vdd sg13_lv_pmos w=0.15u l=30u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u   ; 0.15 to 0.2 uA in off, keeps the drop at slow_cold against the stronger park

* QUAD COUPLER BIAS
* In off the quad's replica is parked at vss, so the pass gate cuts the couplers' bias from it and two
* equal PMOS diodes hold it near vdd/2, where the LO around it keeps every switch terminal pair under
* the supply whatever level out_p and out_n float to. The diodes shift the running LO common mode by
* well under 1 mV through the pass gate and the replica's 1 kohm filter.
xquad_pass_n lo_gate_bias on quad_bias vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; no DC in on, LO currents of the p and n couplers cancel
xquad_pass_p lo_gate_bias off quad_bias vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; 1.0 kohm with the NMOS at typical, 2.4 kohm at slow_cold, where the NMOS is near its threshold
xhalf_top lo_gate_bias lo_gate_bias bias_bleed vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u   ; 30 nA at typical
xhalf_bottom vss vss lo_gate_bias lo_gate_bias sg13_lv_pmos w=0.15u l=20u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u   ; own well on its source

* BLEEDER COUPLER BIAS
* In off the bleeder's replica holds its gate line at vdd. The pass gate cuts the couplers' bias
* from it and a second diode pair holds the couplers near vdd/2, so the pair is on and keeps mid
* and bleed at vdd instead of pumping them at each LO trough, while the splitters stay off.
xbleed_pass_n bleed_gate_bias on bleeder_bias vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; no DC in on, LO currents of the p and n couplers cancel
xbleed_pass_p bleed_gate_bias off bleeder_bias vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; the conducting half, the bias sits 0.7 to 0.9 V, where the NMOS is near its threshold
xbleed_half_top bleed_gate_bias bleed_gate_bias bias_bleed vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u   ; 30 nA at typical
xbleed_half_bottom vss vss bleed_gate_bias bleed_gate_bias sg13_lv_pmos w=0.15u l=20u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u   ; own well on its source

* GATE LINE DECOUPLING
xdecap_p pmos_gate vdd cap_cmim w=20u l=20u   ; 0.6 pF
xdecap_n nmos_gate vss cap_cmim w=20u l=20u   ; 0.6 pF

* PARKED LINE DECOUPLING
* The LO reaches these lines through gate overlap in off, and the small inverters and the weak
* park alone let them ripple past the rails.
xdecap_bleed bias_bleed vdd cap_cmim w=20u l=20u   ; 0.6 pF, 110 ohm at the LO against the filter's 1 kohm
xdecap_on on vss cap_cmim w=10u l=10u   ; 0.15 pF
xdecap_off off vdd cap_cmim w=26u l=26u   ; 1 pF against the pass gates' overlap
xdecap_startup startup_gate vss cap_cmim w=28u l=28u   ; 1.2 pF: the drawn lo_gate_bias and bleed_gate_bias lines (2 mV of LO ripple in off) couple about 8 fF onto the weakly parked start-up gate, which 0.6 pF left 23 uV under vss at fast_hot; 0.6 to 0.9 us more to start
xdecap_lo_gate lo_gate_bias vss cap_cmim w=20u l=20u   ; 0.6 pF: in off this line rests on 30 nA diodes and carries 2 mV of LO ripple, which its drawn track couples onto parked lines
xdecap_bleed_gate bleed_gate_bias vss cap_cmim w=20u l=20u   ; 0.6 pF, the same for the bleeder couplers' bias line
.ends reference
