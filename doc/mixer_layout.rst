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

In the clean-clone CI at commit f05481e, ``signoff run signoff/top.toml`` ended SIGNOFF PASS on
the merged blocks: DRC clean, LVS matched against the whole schematic (the parameterised coupler
included, each instance's cap area and rsil length compared), LEF passed, and top_gain met at
every corner. The sizes are signoff's area figures of each configuration in that run (layout).

============ ================ ============
block        size (um)        area (um2)
============ ================ ============
core         76.1 x 191.3     14,571
load_buffer  439.3 x 170.4    74,866
reference    254.4 x 125.5    31,922
whole mixer  540.6 x 543.9    294,038
============ ================ ============

The load and buffer sets the width, and the whole outline is about 2.4 times the blocks' area.
The extraction holds 877 devices (516 sg13_lv_nmos and 241 sg13_lv_pmos, one a finger, 99 rsil
segments and 21 cap_cmim) and 1,137 capacitors; top_tran folds the parallel fingers into
instances with the kit's m before it simulates them (allquiet/spice.py, fold_fingers).

top_tran is mixer_tran's -40 dBm session on the whole mixer as extracted (capacitance only). The
second column is mixer_tran's gain in signoff/allquiet.toml in the same run, where the leaves are
extracted and the top (couplers and the wires between blocks) is schematic, so the difference is
the cost of the top's wiring and of the drawn couplers:

=========== ================== ======================== ========== ============
corner      top_gain, whole    conversion gain,         power (mW) CPU s, session
            extraction         extracted leaves
=========== ================== ======================== ========== ============
typical     8.86 dB            9.13 dB                  5.12       268
slow_cold   7.65 dB            7.82 dB                  3.20       301
fast_hot    9.81 dB            10.15 dB                 7.95       272
=========== ================== ======================== ========== ============

The top costs 0.17 to 0.34 dB. The CPU seconds are each session's own record (mixer_tran.cpu) in
that run.

Earlier, ``signoff run signoff/top.toml -j 2`` at commit bee8f36 (on the top's own branch, with
the reference copied from its branch before the merge, fingers not folded) read 8.87, 7.65 and
9.81 dB, and ``signoff sim signoff/top.toml top_tran --corner C --schematic`` on that tree 9.52,
8.31 and 10.46 dB: the schematic of every block reads about 0.65 dB over the whole extraction,
most of it from the followers and sinks simulated as drawn fingers (the kit's model is not
finger-invariant, design review case R12). Those sessions took 611 to 928 CPU seconds unfolded.

Open points of the drawing, seen and not changed: the IF pins leave on the left edge, so the IF
pair is not mirror-symmetric about the core's axis, and the IF wires cross the lo_p line there
over a vss plate on Metal5.

The core's supply, bleeder and common-node tracks are drawn 1 to 1.8 um wide, with a stub every
1 um on the devices that carry them, and the load and buffer's header stubs are 1 um apart, so
that every path the scripts draw is within the kit's current limits (section Metal currents).
The reference carries under 0.3 mA and keeps its 0.3 um straps. Two paths stay about 3% over,
both inside the kit's PCells: the source strips of the bleeder's splitters (Metal1 0.16 um, two
fingers of 0.37 mA at fast_hot at rest) and the head contact bar of each load rsil (0.31 mA at
slow_cold), which the table counts as one contact.
