.subckt load_buffer vdd out_p out_n if_p if_n bias_in off vss
* LOADS
* Each load is ten 33.14 um segments, drawn interdigitated with the other's, for the 798 ohm of
* one 343 um device (27 C typical, benches/rsil_value.py).
xrl_p1 load_supply rl_p_1 vss rsil w=3u l=33.14u b=0   ; 800 ohm, 0.30 V drop at 0.37 mA
xrl_p2 rl_p_1 rl_p_2 vss rsil w=3u l=33.14u b=0
xrl_p3 rl_p_2 rl_p_3 vss rsil w=3u l=33.14u b=0
xrl_p4 rl_p_3 rl_p_4 vss rsil w=3u l=33.14u b=0
xrl_p5 rl_p_4 rl_p_5 vss rsil w=3u l=33.14u b=0
xrl_p6 rl_p_5 rl_p_6 vss rsil w=3u l=33.14u b=0
xrl_p7 rl_p_6 rl_p_7 vss rsil w=3u l=33.14u b=0
xrl_p8 rl_p_7 rl_p_8 vss rsil w=3u l=33.14u b=0
xrl_p9 rl_p_8 rl_p_9 vss rsil w=3u l=33.14u b=0
xrl_p10 rl_p_9 out_p vss rsil w=3u l=33.14u b=0
xrl_n1 load_supply rl_n_1 vss rsil w=3u l=33.14u b=0   ; 800 ohm
xrl_n2 rl_n_1 rl_n_2 vss rsil w=3u l=33.14u b=0
xrl_n3 rl_n_2 rl_n_3 vss rsil w=3u l=33.14u b=0
xrl_n4 rl_n_3 rl_n_4 vss rsil w=3u l=33.14u b=0
xrl_n5 rl_n_4 rl_n_5 vss rsil w=3u l=33.14u b=0
xrl_n6 rl_n_5 rl_n_6 vss rsil w=3u l=33.14u b=0
xrl_n7 rl_n_6 rl_n_7 vss rsil w=3u l=33.14u b=0
xrl_n8 rl_n_7 rl_n_8 vss rsil w=3u l=33.14u b=0
xrl_n9 rl_n_8 rl_n_9 vss rsil w=3u l=33.14u b=0
xrl_n10 rl_n_9 out_n vss rsil w=3u l=33.14u b=0

* HEADERS
* In off the follower gates would rest at vdd through the loads, and their gate tunnelling (3 uA a
* follower at fast_hot) and the sinks' subthreshold current would flow on. Both paths are cut by
* short-channel PMOS, whose threshold is higher than at long L. Each header carries both sides, so
* its noise and drop are common mode. No device goes in the sinks' sources, which have about 50 mV
* of Vds margin at the IF trough.
xload_header load_supply off vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u   ; 0.74 mA at about 10 mV
xfollower_header follower_supply off vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u   ; 2.2 mA at about 60 mV

* OUTPUT FILTER
* Caps go to vdd, not across the outputs, because the LO products at 2.43 and 4.86 GHz are mostly common mode.
xcf_p vdd out_p cap_cmim w=36.5u l=36.5u   ; 2 pF, output pole 67 MHz with the follower gate
xcf_n vdd out_n cap_cmim w=36.5u l=36.5u   ; 2 pF

* FOLLOWERS
xmf_p follower_supply out_p if_p vss sg13_lv_nmos w=1400u l=1u ng=140 as=269p ad=266p ps=1474u pd=1453u   ; 1.1 mA, gm/ID 24 at slow_cold from the L=1 table, Vgs 0.37 V there
xmf_n follower_supply out_n if_n vss sg13_lv_nmos w=1400u l=1u ng=140 as=269p ad=266p ps=1474u pd=1453u   ; 1.1 mA, gm/ID 24 at slow_cold from the L=1 table

* SINKS
* The sinks are drawn 1:17.5 against the diode, not 1:20, because they sit about 0.24 V higher in Vds at typical and their channel-length modulation makes up the rest.
xmd bias_in bias_in vss vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; 55 uA, gm/ID 16 from the L=1 table
xms_p if_p bias_in vss vss sg13_lv_nmos w=700u l=1u ng=70 as=136p ad=133p ps=747.2u pd=726.6u   ; 1.1 mA, gm/ID 16 from the L=1 table, Vdsat 0.14 V
xms_n if_n bias_in vss vss sg13_lv_nmos w=700u l=1u ng=70 as=136p ad=133p ps=747.2u pd=726.6u   ; 1.1 mA, gm/ID 16 from the L=1 table
xcb bias_in vss cap_cmim w=36.5u l=36.5u   ; 2 pF against LO and reference noise on the sink gates
.ends load_buffer
