Whole mixer layout
==================

The hard IP allquiet_mixer is drawn by layout/mixer.py from the three drawn blocks (core,
load_buffer, reference), read whole from their GDS, and the six couplers, which it draws from
the kit's cap_cmim and rsil PCells. layout/lef.py writes its LEF abstract. Both run in
``make layout``, and signoff/top.toml judges the result.

.. image:: mixer_layout.png

Floor plan
----------

The core sits at the bottom on the axis of symmetry (x = 0 of its own frame), and the load and
buffer and the reference are stacked above it, each with its own axis on the core's. The
couplers stand in two columns beside the core, the p side on the left and the n side mirrored on
the right:

- the RF coupler level with the core's gate ports, with its pin straight below it;
- a vss band (Metal5 and TopMetal1) across the column;
- the quad coupler and, above it, the bleeder coupler.

Each coupler has its cap outwards and its rsil towards the core, and its gate and bias wires
leave on Metal3 under the cap. Nets between the blocks run on Metal4 lanes beside the core, the
right lanes mirroring the left ones, and step out past the wider blocks above in a band of
Metal3 jogs. A block port leaves its block along its own labelled Metal3 track, to the left or
to the right, and mixer.py stops where that track would pass within a spacing of another net.
The core's differential ports leave p to the left and n to the right, so rf, lo, out and the
couplers' gate nets are mirror images about the core's axis.

The LO lines run on TopMetal1 from their pins down the outer sides, outside every block, and
reach the tabs of their couplers from below. The RF lines stay at the bottom, and the vss bands
lie between the LO and RF couplers. The IF pair leaves the load and buffer to the left edge and
crosses the lo_p line there, with a vss plate on Metal5 between the two.

Pins are TopMetal2 pads, 6 um square, on the edges:

============= ====== ===================================
pins          edge   reached from
============= ====== ===================================
rf_p, rf_n    bottom the RF couplers' top plates
lo_p, lo_n    top    the LO lines
if_p, if_n    left   the load and buffer's IF exits
vdd, vss, en  right  the supply trunks and the reference
============= ====== ===================================

Supplies
--------

The vss trunks run on both sides and are joined below the blocks, vdd runs on the right. The
supply current is 4.5 mA at typical and up to 6.8 mA at fast_hot. The kit's LEF allows 2 mA/um
on Metal3 to Metal5 and 0.4 mA a cut on Via3 and Via4, so the trunks are 5 um wide and each
junction has an array of cuts. A block's supply leaves through the block's own strap, as wide as
that strap (8.2 um for the load and buffer's vdd), and widens to 2 um outside where no other wire
passes close by.

Results
-------

In the clean-clone CI at commit 1fb9dcf, ``signoff run signoff/top.toml`` ended SIGNOFF PASS on
the merged blocks: DRC clean, LVS matched against the whole schematic (the parameterised coupler
included, each instance's cap area and rsil length compared), LEF passed, and top_gain met at
every corner. The sizes are signoff's area figures of each configuration in that run (layout).

============ ================ ============
block        size (um)        area (um2)
============ ================ ============
core         79.1 x 204.5     16,190
load_buffer  439.3 x 170.4    74,866
reference    254.4 x 124.2    31,604
whole mixer  540.6 x 542.6    293,308
============ ================ ============

The load and buffer sets the width, and the whole outline is about 2.4 times the blocks' area.
The extraction holds 877 devices (516 sg13_lv_nmos and 241 sg13_lv_pmos, one a finger, 99 rsil
segments and 21 cap_cmim) and 1,233 capacitors; top_tran folds the parallel fingers into
instances with the kit's m before it simulates them (allquiet/spice.py, fold_fingers).

top_tran is mixer_tran's -40 dBm session on the whole mixer as extracted (capacitance only). The
second column is mixer_tran's gain in signoff/allquiet.toml in the same run, where the leaves are
extracted and the top (couplers and the wires between blocks) is schematic, so the difference is
the cost of the top's wiring and of the drawn couplers:

=========== ================== ======================== ========== ============
corner      top_gain, whole    conversion gain,         power (mW) CPU s, session
            extraction         extracted leaves
=========== ================== ======================== ========== ============
typical     8.76 dB            9.07 dB                  5.33       255
slow_cold   7.57 dB            7.78 dB                  3.34       524
fast_hot    9.67 dB            10.07 dB                 8.27       254
=========== ================== ======================== ========== ============

The top costs 0.20 to 0.39 dB. The CPU seconds are each session's own record (mixer_tran.cpu) in
that run; the slow_cold session ran while the machine was fullest (doc/ci_time.rst).

Earlier, ``signoff run signoff/top.toml -j 2`` at commit bee8f36 (on the top's own branch, with
the reference copied from its branch before the merge, fingers not folded) read 8.87, 7.65 and
9.81 dB, and ``signoff sim signoff/top.toml top_tran --corner C --schematic`` on that tree 9.52,
8.31 and 10.46 dB: the schematic of every block reads about 0.65 dB over the whole extraction,
most of it from the followers and sinks simulated as drawn fingers (the kit's model is not
finger-invariant, design review case R12). Those sessions took 611 to 928 CPU seconds unfolded.

Open points of the drawing, seen and not changed: the IF pins leave on the left edge, so the IF
pair is not mirror-symmetric about the core's axis, and the IF wires cross the lo_p line there
over a vss plate on Metal5.

The core's supply, bleeder and common-node tracks are drawn 0.8 to 1.8 um wide, with a stub
every 1 to 2.5 um on the devices that carry them, Metal1 0.4 um wide covers the splitters'
source strips, and the load and buffer's header stubs are 1 um apart (section Metal currents).
The reference carries under 0.3 mA and keeps its 0.3 um straps. Each head of a load rsil is a
single contact bar of the kit's PCell, 2.86 um long, and carries up to 0.31 mA (slow_cold,
running). The kit gives its limit for a contact, not for a bar, so the table rates a bar as the
row of minimum contacts that it replaces (eight, 2.4 mA). Counted as one contact the head would be
3% over its 0.3 mA.

The wider straps cost about 0.1 dB of gain on the extraction at typical. ``signoff sim
signoff/top.toml top_tran --corner typical`` read 8.86 dB and 5.12 mW at commit 280f701 and
8.75 dB and 5.12 mW at c155e1c, and ``signoff sim signoff/core.toml core_tran --corner typical``
9.19 and 9.09 dB. buffer_gain (load_buffer_ac) stayed at -1.870 dB.

.. metal-currents begin

Metal currents
--------------

Every strap and cut array that the layout scripts draw on a net that carries DC is recorded beside the GDS (build/gds/CELL.metal.json), as the narrowest strap on each metal and the smallest array on each cut layer of every path. The table sets them against the kit's maximum DC current densities at 105 C (SG13G2 Process Specification, Maximum Current Densities) at the largest current of the path over the three corners.

- Currents are the schematic's, with a 0 V probe on every MOS drain and source and every rsil end: the operating point at rest (benches/mixer_op.sp) and the mean over the last 100 LO periods of benches/mixer_tran.sp at -40 dBm. The larger of the two is taken.
- A track, a riser or a strap of the top carries at most the net's bound, the larger of the currents into and out of the net's terminals in the cell. A block placed whole counts as its port.
- A stub, its vias and the bar it lands on carry the share of the unit's current that their stretch of strips collects, a strip and its contacts the fingers beside it, and each half of a drain strip, tapped at its middle, half of that.
- The kit gives its limit for a contact, so a contact bar (the head of an rsil) is rated as the row of minimum contacts (0.16 um, 0.18 um apart) that it replaces: the 2.86 um bar of a load rsil as eight.

Each row gives the net's largest current and its corner, and for the strap, contact array and via array nearest their limits the current that each carries against its limit, in mA.

Generated by tools/metal_currents.py (``make metal-currents``) from the schematic's currents and the layout scripts of commit 818ee82.

============== ========================= ===== ========= ================================= ============= ========================== ============ ============================= ============= =======
cell           net                       mA    corner    narrowest strap                   mA / limit    contacts                   mA / limit   vias                          mA / limit    verdict
============== ========================= ===== ========= ================================= ============= ========================== ============ ============================= ============= =======
core           bias_bleed                0.058 fast_hot  Metal1 0.26 um (xlevel2)          0.058 / 0.36  1 cut (xlevel2)            0.058 / 0.30 Via1 1 cut (xlevel2)          0.058 / 0.40  within
core           bias_gm                   0.113 fast_hot  Metal1 0.26 um (xlevel)           0.113 / 0.36  1 cut (xlevel)             0.113 / 0.30 Via1 1 cut (xlevel)           0.113 / 0.40  within
core           bias_lo                   0.052 fast_hot  Metal3 0.30 um                    0.052 / 0.60  7 cuts (xrep)              0.052 / 2.10 Via1 1 cut (xrep)             0.052 / 0.40  within
core           common_n                  1.473 fast_hot  Metal3 0.80 um                    1.473 / 1.60  7 cuts (xsplit_n)          0.368 / 2.10 Via1 1 cut (xsplit_n)         0.368 / 0.40  within
core           common_p                  1.473 fast_hot  Metal3 0.80 um                    1.473 / 1.60  7 cuts (xsplit_p)          0.368 / 2.10 Via1 1 cut (xsplit_p)         0.368 / 0.40  within
core           out_n                     0.308 slow_cold Metal3 0.30 um                    0.308 / 0.60  14 cuts (xm_np)            0.055 / 4.20 Via2 1 cut (xm_np)            0.082 / 0.40  within
core           out_p                     0.302 slow_cold Metal3 0.30 um                    0.302 / 0.60  14 cuts (xm_pp)            0.054 / 4.20 Via2 1 cut (xm_pp)            0.081 / 0.40  within
core           vdd                       3.004 fast_hot  Metal3 1.80 um                    3.004 / 3.60  7 cuts (xtop)              0.109 / 2.10 Via3 9 cuts                   3.004 / 3.60  within
core           vss                       3.111 fast_hot  Metal3 1.80 um                    3.111 / 3.60  1 cut (xcopy4)             0.052 / 0.30 Via3 9 cuts                   3.111 / 3.60  within
core           xbleeder.bleed            2.946 fast_hot  Metal1 0.40 um (xsplit_n)         0.368 / 0.40  7 cuts (xsplit_n)          0.368 / 2.10 Via1 1 cut (xsplit_n)         0.368 / 0.40  within
core           xbleeder.bleed_rep        0.058 fast_hot  Metal1 0.16 um (xsplit_rep)       0.058 / 0.36  2 cuts (xsplit_rep)        0.058 / 0.60 Via1 1 cut (xbottom_rep)      0.058 / 0.40  within
core           xbleeder.diode            0.058 fast_hot  Metal1 0.26 um (xlevel1)          0.058 / 0.36  1 cut (xlevel1)            0.058 / 0.30 Via1 1 cut (xsplit_rep)       0.058 / 0.40  within
core           xbleeder.mid              2.946 fast_hot  Metal3 1.70 um                    2.946 / 3.40  7 cuts (xtop)              0.109 / 2.10 Via1 1 cut (xbottom)          0.268 / 0.40  within
core           xbleeder.mid_rep          0.058 fast_hot  Metal1 0.16 um (xbottom_rep)      0.058 / 0.36  7 cuts (xtop_rep)          0.058 / 2.10 Via1 1 cut (xtop_rep)         0.058 / 0.40  within
core           xquad.copy                0.052 fast_hot  Metal1 0.26 um (xcopy1)           0.052 / 0.36  1 cut (xcopy1)             0.052 / 0.30 Via1 1 cut (xcopy1)           0.052 / 0.40  within
core           xtransconductor.drain_rep 0.113 fast_hot  Metal1 0.26 um (xlevel)           0.113 / 0.36  1 cut (xlevel)             0.113 / 0.30 Via1 1 cut (xrep)             0.113 / 0.40  within
load_buffer    bias_in                   0.074 fast_hot  Metal3 0.30 um                    0.074 / 0.60  29 cuts (xmd)              0.037 / 8.70 Via3 1 cut                    0.074 / 0.40  within
load_buffer    follower_supply           3.474 fast_hot  Metal2 0.30 um (xfollower_header) 0.347 / 0.60  14 cuts (xfollower_header) 0.347 / 4.20 Via1 1 cut (xfollower_header) 0.347 / 0.40  within
load_buffer    if_n                      1.737 fast_hot  Metal3 3.30 um                    1.737 / 6.60  29 cuts (xms_n)            0.050 / 8.70 Via2 1 cut (xms_n)            0.067 / 0.40  within
load_buffer    if_p                      1.737 fast_hot  Metal3 3.30 um                    1.737 / 6.60  29 cuts (xms_p)            0.050 / 8.70 Via2 1 cut (xms_p)            0.067 / 0.40  within
load_buffer    load_supply               0.609 slow_cold Metal1 0.26 um (xrl_n1)           0.311 / 0.36  8 cuts (xrl_n1)            0.311 / 2.40 Via1 1 cut (xrl_n1)           0.311 / 0.40  within
load_buffer    out_n                     0.311 slow_cold Metal1 0.26 um (xrl_n10)          0.311 / 0.36  8 cuts (xrl_n10)           0.311 / 2.40 Via1 1 cut (xrl_n10)          0.311 / 0.40  within
load_buffer    out_p                     0.299 slow_cold Metal1 0.26 um (xrl_p10)          0.299 / 0.36  8 cuts (xrl_p10)           0.299 / 2.40 Via1 1 cut (xrl_p10)          0.299 / 0.40  within
load_buffer    rl_n_1                    0.311 slow_cold Metal1 0.26 um (xrl_n1)           0.311 / 0.36  8 cuts (xrl_n1)            0.311 / 2.40 Via1 1 cut (xrl_n1)           0.311 / 0.40  within
load_buffer    rl_n_2                    0.311 slow_cold Metal1 0.26 um (xrl_n2)           0.311 / 0.36  8 cuts (xrl_n2)            0.311 / 2.40 Via1 1 cut (xrl_n2)           0.311 / 0.40  within
load_buffer    rl_n_3                    0.311 slow_cold Metal1 0.26 um (xrl_n3)           0.311 / 0.36  8 cuts (xrl_n3)            0.311 / 2.40 Via1 1 cut (xrl_n3)           0.311 / 0.40  within
load_buffer    rl_n_4                    0.311 slow_cold Metal1 0.26 um (xrl_n4)           0.311 / 0.36  8 cuts (xrl_n4)            0.311 / 2.40 Via1 1 cut (xrl_n4)           0.311 / 0.40  within
load_buffer    rl_n_5                    0.311 slow_cold Metal1 0.26 um (xrl_n5)           0.311 / 0.36  8 cuts (xrl_n5)            0.311 / 2.40 Via1 1 cut (xrl_n5)           0.311 / 0.40  within
load_buffer    rl_n_6                    0.311 slow_cold Metal1 0.26 um (xrl_n6)           0.311 / 0.36  8 cuts (xrl_n6)            0.311 / 2.40 Via1 1 cut (xrl_n6)           0.311 / 0.40  within
load_buffer    rl_n_7                    0.311 slow_cold Metal1 0.26 um (xrl_n7)           0.311 / 0.36  8 cuts (xrl_n7)            0.311 / 2.40 Via1 1 cut (xrl_n7)           0.311 / 0.40  within
load_buffer    rl_n_8                    0.311 slow_cold Metal1 0.26 um (xrl_n8)           0.311 / 0.36  8 cuts (xrl_n8)            0.311 / 2.40 Via1 1 cut (xrl_n8)           0.311 / 0.40  within
load_buffer    rl_n_9                    0.311 slow_cold Metal1 0.26 um (xrl_n10)          0.311 / 0.36  8 cuts (xrl_n10)           0.311 / 2.40 Via1 1 cut (xrl_n10)          0.311 / 0.40  within
load_buffer    rl_p_1                    0.299 slow_cold Metal1 0.26 um (xrl_p1)           0.299 / 0.36  8 cuts (xrl_p1)            0.299 / 2.40 Via1 1 cut (xrl_p1)           0.299 / 0.40  within
load_buffer    rl_p_2                    0.299 slow_cold Metal1 0.26 um (xrl_p2)           0.299 / 0.36  8 cuts (xrl_p2)            0.299 / 2.40 Via1 1 cut (xrl_p2)           0.299 / 0.40  within
load_buffer    rl_p_3                    0.299 slow_cold Metal1 0.26 um (xrl_p3)           0.299 / 0.36  8 cuts (xrl_p3)            0.299 / 2.40 Via1 1 cut (xrl_p3)           0.299 / 0.40  within
load_buffer    rl_p_4                    0.299 slow_cold Metal1 0.26 um (xrl_p4)           0.299 / 0.36  8 cuts (xrl_p4)            0.299 / 2.40 Via1 1 cut (xrl_p4)           0.299 / 0.40  within
load_buffer    rl_p_5                    0.299 slow_cold Metal1 0.26 um (xrl_p5)           0.299 / 0.36  8 cuts (xrl_p5)            0.299 / 2.40 Via1 1 cut (xrl_p5)           0.299 / 0.40  within
load_buffer    rl_p_6                    0.299 slow_cold Metal1 0.26 um (xrl_p6)           0.299 / 0.36  8 cuts (xrl_p6)            0.299 / 2.40 Via1 1 cut (xrl_p6)           0.299 / 0.40  within
load_buffer    rl_p_7                    0.299 slow_cold Metal1 0.26 um (xrl_p7)           0.299 / 0.36  8 cuts (xrl_p7)            0.299 / 2.40 Via1 1 cut (xrl_p7)           0.299 / 0.40  within
load_buffer    rl_p_8                    0.299 slow_cold Metal1 0.26 um (xrl_p8)           0.299 / 0.36  8 cuts (xrl_p8)            0.299 / 2.40 Via1 1 cut (xrl_p8)           0.299 / 0.40  within
load_buffer    rl_p_9                    0.299 slow_cold Metal1 0.26 um (xrl_p10)          0.299 / 0.36  8 cuts (xrl_p10)           0.299 / 2.40 Via1 1 cut (xrl_p10)          0.299 / 0.40  within
load_buffer    vdd                       3.833 fast_hot  Metal1 0.16 um (xfollower_header) 0.347 / 0.36  14 cuts (xfollower_header) 0.347 / 4.20 Via1 1 cut (xfollower_header) 0.347 / 0.40  within
load_buffer    vss                       3.548 fast_hot  Metal3 6.80 um                    3.548 / 13.60 29 cuts (xms_n)            0.050 / 8.70 Via1 1 cut (xms_n)            0.072 / 0.40  within
reference      bias_bleed                0.058 fast_hot  Metal3 0.30 um                    0.058 / 0.60  19 cuts (xout_bleed)       0.014 / 5.70 Via3 1 cut                    0.058 / 0.40  within
reference      bias_follower             0.074 fast_hot  Metal3 0.30 um                    0.074 / 0.60  27 cuts (xout_follower)    0.013 / 8.10 Via3 1 cut                    0.074 / 0.40  within
reference      bias_gm                   0.113 fast_hot  Metal3 0.30 um                    0.113 / 0.60  27 cuts (xout_gm)          0.013 / 8.10 Via3 1 cut                    0.113 / 0.40  within
reference      bias_lo                   0.052 fast_hot  Metal3 0.30 um                    0.052 / 0.60  27 cuts (xout_lo)          0.013 / 8.10 Via3 1 cut                    0.052 / 0.40  within
reference      bleeder_bias              0.000 fast_hot  Metal1 0.16 um (xbleed_pass_n)    0.000 / 0.36  6 cuts (xbleed_pass_n)     0.000 / 1.80 Via3 1 cut                    0.000 / 0.40  within
reference      degeneration              0.012 fast_hot  Metal1 0.26 um (xcore_r1)         0.012 / 0.36  1 cut (xcore_r1)           0.012 / 0.30 Via3 1 cut                    0.012 / 0.40  within
reference      nmos_gate                 0.013 fast_hot  Metal3 0.30 um                    0.013 / 0.60  19 cuts (xcore_nd)         0.007 / 5.70 Via3 1 cut                    0.013 / 0.40  within
reference      pmos_gate                 0.013 fast_hot  Metal3 0.30 um                    0.013 / 0.60  27 cuts (xcore_pd)         0.006 / 8.10 Via3 1 cut                    0.013 / 0.40  within
reference      quad_bias                 0.000 fast_hot  Metal1 0.26 um (xquad_pass_p)     0.000 / 0.36  6 cuts (xquad_pass_n)      0.000 / 1.80 Via3 1 cut                    0.000 / 0.40  within
reference      startup_gate              0.001 fast_hot  Metal3 0.30 um                    0.001 / 0.60  1 cut (xstart_pull)        0.001 / 0.30 Via3 1 cut                    0.001 / 0.40  within
reference      vdd                       0.266 fast_hot  Metal3 0.30 um                    0.266 / 0.60  1 cut (xstart_pull)        0.001 / 0.30 Via3 1 cut                    0.266 / 0.40  within
reference      vss                       0.086 fast_hot  Metal3 0.30 um                    0.086 / 0.60  1 cut (xcore_r16)          0.012 / 0.30 Via3 1 cut                    0.086 / 0.40  within
allquiet_mixer bias_bleed                0.058 fast_hot  Metal3 0.30 um (xreference)       0.058 / 0.60  none                                    Via3 1 cut                    0.058 / 0.40  within
allquiet_mixer bias_follower             0.074 fast_hot  Metal3 0.30 um (xload)            0.074 / 0.60  none                                    Via3 1 cut                    0.074 / 0.40  within
allquiet_mixer bias_gm                   0.113 fast_hot  Metal3 0.30 um (xreference)       0.113 / 0.60  none                                    Via3 1 cut                    0.113 / 0.40  within
allquiet_mixer bias_lo                   0.052 fast_hot  Metal3 0.30 um (xreference)       0.052 / 0.60  none                                    Via3 1 cut                    0.052 / 0.40  within
allquiet_mixer bleed_gate_bias           0.000 slow_cold Metal1 0.26 um (xres8)            0.000 / 0.36  1 cut (xres8)              0.000 / 0.30 Via3 1 cut                    0.000 / 0.40  within
allquiet_mixer bleeder_bias              0.000 fast_hot  Metal3 0.30 um (xcore)            0.000 / 0.60  none                                    Via3 1 cut                    0.000 / 0.40  within
allquiet_mixer gm_gate_bias              0.000 slow_cold Metal1 0.26 um (xres8)            0.000 / 0.36  1 cut (xres8)              0.000 / 0.30 Via3 1 cut                    0.000 / 0.40  within
allquiet_mixer if_n                      0.006 typical   Metal3 0.40 um (xload)            0.006 / 0.80  none                                    Via3 1 cut                    0.006 / 0.40  within
allquiet_mixer if_p                      0.006 typical   Metal3 0.40 um (xload)            0.006 / 0.80  none                                    Via3 1 cut                    0.006 / 0.40  within
allquiet_mixer lo_gate_bias              0.000 slow_cold Metal1 0.26 um (xres8)            0.000 / 0.36  1 cut (xres8)              0.000 / 0.30 Via3 1 cut                    0.000 / 0.40  within
allquiet_mixer out_n                     0.311 slow_cold Metal3 0.30 um (xload)            0.311 / 0.60  none                                    Via3 1 cut                    0.311 / 0.40  within
allquiet_mixer out_p                     0.302 slow_cold Metal3 0.30 um (xcore)            0.302 / 0.60  none                                    Via3 1 cut                    0.302 / 0.40  within
allquiet_mixer quad_bias                 0.000 fast_hot  Metal3 0.30 um (xcore)            0.000 / 0.60  none                                    Via3 1 cut                    0.000 / 0.40  within
allquiet_mixer vdd                       6.745 fast_hot  Metal5 4.00 um                    6.745 / 8.00  none                                    TopVia2 2 cuts                6.745 / 20.00 within
allquiet_mixer vss                       6.746 fast_hot  Metal3 1.80 um (xcore)            3.111 / 3.60  none                                    TopVia2 2 cuts                6.746 / 20.00 within
============== ========================= ===== ========= ================================= ============= ========================== ============ ============================= ============= =======

Every path is within its limit.

.. metal-currents end
