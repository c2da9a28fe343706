Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked cases through the plan by hand and found twelve faults, each with
a failing case. The plan was fixed before the first circuit. A second reading
of the fixed plan found three more cases. This note keeps the result: what
each case was, how bad, what we changed, and which test or run covers it.

Unless a row says otherwise, figures come from the schematic (every MOS with
junction areas, estimated wire loads), simulated in ngspice 45 with the kit's
models. "signoff run" means ``signoff run signoff/allquiet.toml`` at the
corner named; block runs name their deck and were run with ``tools/sim.py``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - 1
     - One PMOS stack per common node: a slow bleeder gate error moves one
       node's bleed pulse, and that gate noise reaches IF like switch noise.
     - serious
     - One series PMOS pair shared by both common nodes through a PMOS
       splitter pair (circuit/bleeder.sp).
     - ``benches/bias_step.py`` at typical, LO running, 200 ns a case. A
       1 mV step in series with one bleeder coupler's bias pin moves the IF
       DC by 1.1e-7 uV, which is numerical noise. The same step on one quad
       coupler's bias pin also moves it by only 4e-8 uV, because one LO line
       drives one switch of each pair and the two pairs cancel. That
       comparison therefore cannot tell the topologies apart, so the bench
       also steps the gate of a single switch (xm_pp alone, in a copy of the
       netlist): 603 uV in this mixer and 658 uV in the reference mixer
       (bleeder couplers' bias pins on vdd). The bleeder's shift is under
       1e-9 of a single switch's (limit 0.1). In the model's LO-running
       transient (schematic, typical) a step on the gate of the series
       pair's top or bottom device moves the quad current by under 3e-4 of a
       switch's transfer, and one on a splitter by 0.09 of it; the splitters
       add about 0.9 dB to this mixer's share at 100 kHz.
   * - 2
     - Switch-noise cut budgeted from the peak bleed, while the switch noise
       is weighted over the whole commutation window; replica drain off the
       real drain by 0.15 to 0.65 V.
     - serious
     - Pulse sized to stay at or above 0.8 of the transconductor current
       across the window; the pair may exceed it and limit itself. The
       replica is a finger of each pair device and a splitter, so its drain
       sits where the real one does at the crossing.
     - ``signoff sim signoff/allquiet.toml model`` on the extracted core: the
       quad's current over the commutation windows (0.3 rad each side of
       each crossing) is 0.029, 0.104 and 0.012 of the reference mixer's at
       typical, slow_cold and fast_hot (residual_quad_current). An early block run (``benches/core_tran.sp``, ideal bias
       currents, with the first 0.20 V LO level; its window analysis was a
       scratch script that the project does not keep) showed a least bleed
       in the window of 0.96 of the transconductor current at typical and
       1.04 at slow_cold, and a residual of 0.002 and 0.000. See also case 1
       of the second reading below, which the residual does not cover.
   * - 3
     - Planted bleeder fault with both PMOS on one LO phase raises the cut
       and passes switch_noise.
     - serious
     - The fault that must move a model figure takes the bleeder couplers'
       bias pins to the quad's LO bias net, which leaves the pair off.
     - Fault bleeder_on_quad_bias in signoff/allquiet.toml. On the schematic
       at typical the model's cut reads -0.22 dB with it and 3.08 dB without
       (both unqualified, case M2). The row is not met without the fault, so
       signoff cannot see the fault turn a pass into a fail; it stands on
       signoff/pending with that reason.
   * - 4
     - The start-up row passes a reference resting at zero, whose supply
       current is within 2% of its own final value.
     - serious
     - ``benches/startup.py`` prints settle_us only when the final supply
       current is within 5% of the .op current (with nodesets) of the same
       circuit.
     - [[fault]] startup_zero_current (the start-up kick device's drain on
       the wrong gate line) is caught by spec:startup in signoff run. Clean
       circuit: settle_us 0.09 to 3.32 us over the 12 cases (signoff run,
       three corners, -40 and 105 C, 1 and 100 us ramps).
       tests/test_benches.py feeds the measurement a current resting at
       zero and expects no figure.
   * - 5
     - The load drop grows at hot under constant-gm bias; at 1.08 V and
       105 C the outputs collapse and compression reaches 1.4 to 4.3 dB.
     - serious
     - Drop sized at the hot, low-supply crossing. The wide bleed pulse
       carries about 0.57 of the transconductor current on average, so the
       800 ohm loads drop 0.27 V at typical. The LO common mode was lowered
       for this crossing (see failures).
     - Rows conversion_gain_hot_low_supply and compression_hot_low_supply
       in signoff/allquiet.toml, now with tt, ss (wcs) and ff (bcs) devices at
       1.08 V and 105 C. With the first circuit, compression there was 1.37
       and 1.42 dB before the fix and 0.20 and 0.33 dB after. The kept core
       gives 0.25 (tt), 0.24 (ss) and 0.32 dB (ff), doc/crossings.rst.
   * - 6
     - RF coupler divider left out of the gain budget: 0.5 to 1 pF against
       85 to 140 fF of gate loses 0.7 to 2.3 dB.
     - serious
     - RF couplers of 2.2 pF; gain budget of at least 8 dB at every corner.
     - Gate voltage over source EMF at 2.44 GHz: -2.05 dB at typical from
       ``benches/rf_gate_ac.sp`` (.ac, LO at rest, which is the crossing
       state), and -1.57 dB (typical), -1.45 dB (slow_cold), -1.75 dB
       (fast_hot) as the 2.44 GHz term in the mixer_tran transient. This is
       more than the 0.5 dB the plan expected, because the transconductor's
       effective gate capacitance is about 0.3 to 0.5 pF: the starved common
       node multiplies its Cgd. The gain rows still held with the first
       circuit: 9.35, 7.54 and 11.19 dB at typical, slow_cold and fast_hot
       (signoff run). The kept core's 80 um transconductor loads the coupler
       less: -1.19, -1.02 and -1.38 dB on the schematic (signoff sim
       mixer_tran at each corner). Larger RF couplers are the remedy if a
       later change needs the margin.
   * - 7
     - Conducting switch in triode at the LO peak at slow_cold.
     - serious
     - An LO common mode set by a switch replica on a 0.10 V rsil level
       (circuit/switch_quad.sp). The switches are now 30 um (see R1).
     - ``benches/mixer_levels.sp`` at -18 dBm, margin of the conducting
       switch: 121 mV at slow_cold, 157 mV at typical. At 1.08 V and 105 C it
       is -72 mV (ff) and -59 mV (ss), see case N1 and doc/crossings.rst.
       Compression there 0.32 and 0.24 dB (rows at 1.08 V and 105 C).
   * - 8
     - Follower sink starves at the IF trough.
     - serious
     - 1400/1 um followers (Vgs 0.37 V at slow_cold) on 700/1 um sinks.
     - ``benches/mixer_levels.sp`` at -18 dBm: least sink Vds - Vdsat
       207 mV at slow_cold and 138 mV at the worst crossing (ss, 1.08 V,
       105 C, wcs passives), doc/crossings.rst.
   * - 9
     - The model treats band-limited resistor noise as white.
     - serious
     - Transfers from .ac in each band k fLO +- fIF; the model splits at
       the quad outputs (doc/model.rst).
     - tests/test_model_circuit.py, the model on the schematic at typical:
       NF 6.30 dB as drawn, 6.74 dB at ten times the coupler resistance and
       6.86 dB at a tenth. The second moves 0.55 dB, over the 0.5 dB asked,
       and stays in as a listed miss: at 500 ohm the coupler shunts the gate
       at RF and gain falls 0.59 dB, about the NF's rise. A model that took
       the coupler noise as white in every band would move NF by several dB.
   * - 10
     - Failed runs turn into passes: a failed meas keeps its old value, a
       failed .op becomes a transient start.
     - serious
     - One ngspice session a drive level (benches/mixer_tran.py); a figure
       only when the run reached its stop time and the supply current of the
       last window equals the window before within 1%; nodesets for the
       reference.
     - tests/test_truncated_run.py applies tests/cases/truncated_large_run.patch
       to a copy of the deck, so that the -18 dBm session stops at 180 ns,
       and runs the bench: it prints no figure. tests/test_benches.py covers
       truncated and drifting waveforms for each bench's measurement.
   * - 11
     - 32 frozen phases are too coarse for the switching window.
     - serious
     - At least 8 phases within 0.3 rad of each crossing, weighted by
       spacing; figures move under 0.2 dB when the count doubles.
     - The model on the schematic at typical with 16 uniform and 9 crossing
       phases, then 32 and 17 shifted by half a step: gain 9.53 and 9.63 dB,
       NF 6.30 and 6.32 dB, flicker corner 0.112 and 0.110 MHz, switch-noise
       cut 3.08 and 3.04 dB, each under 0.2 dB apart; also
       tests/test_model.py on a smooth switching function.
   * - 12
     - NF referred to 290 K with the source resistors at the corner
       temperature.
     - minor
     - Source resistors held at 290 K in the model's decks.
     - The model prints both (signoff sim, extracted core): 5.53 and 5.28 dB
       at slow_cold (-40 C), 7.11 and 7.36 dB at fast_hot (105 C).

Headroom at slow_cold
---------------------

Before any other sizing we ran one operating point of the planned half
circuit at slow_cold (ss, 1.08 V, -40 C) with ideal biases
(``benches/headroom_op.sp``, ``make headroom``). The right-hand column is the
built mixer in the same corner, from ``benches/mixer_levels.sp`` with the LO
running and RF at -18 dBm (least values over a 100 ns window).

.. list-table::
   :header-rows: 1

   * - Condition
     - Plan's budget
     - Planned half circuit
     - Built mixer
   * - Load drop
     - about 0.30 V
     - 0.28 V
     - 0.26 V (out CM 0.82 V)
   * - Transconductor drain, lowest point
     - Vdsat + 50 mV
     - 0.58 V at the LO peak, Vdsat 0.12 V
     - least Vds - Vdsat 0.037 V
   * - Conducting switch at the LO peak and IF trough
     - out CM - 0.20 V >= LO CM + 0.37 V - Vth
     - misses by 0.21 V (LO CM 0.99 V)
     - least Vds - Vdsat 0.118 V (LO CM 0.61 V)
   * - Follower
     - Vgs <= 0.38 V, IF CM >= 0.28 V
     - Vgs 0.52 V, IF CM 0.28 V
     - Vgs 0.37 V, IF CM 0.45 V
   * - Bleeder, vdd to common node
     - about 0.6 V
     - not in the half circuit
     - bleeder bias node at 0.135 V (core_tran, ideal sink)

The plan's LO common mode put the switch in triode at the LO peak, because
the conducting switch drags the common node up with its gate. The built quad
sets the LO common mode from a wide, lightly driven replica on a low level,
which fixed it. The bleeder's bias node at slow_cold leaves the reference's
sinking output with little margin (its current is 23% under its share there),
which the corners work must revisit.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Case
     - Run and result
     - Outcome
   * - 1
     - Frozen LO phases miss the common-node charge: a slow gate error on
       one switch steps the common node at every commutation, and the charge
       reaches IF with one sign.
     - ``benches/bias_step.py``, typical, LO running: 1 mV on the gate of one
       switch moves the IF DC by 603 uV in this mixer and 658 uV in the
       reference mixer, a cut of 0.8 dB. The direct term alone would have
       been cut by the near-zero residual (finding 2). The case held.
     - Built: the model takes the switches' and the bleeder's k = 0 term
       from LO-running transients (doc/model.rst). On the extracted core its
       cut reads 2.3, 1.0 and 0.8 dB at typical, slow_cold and fast_hot
       (unqualified, see case M2 below), where frozen phases alone would
       have read 8.5, 7.8 and 9.4 dB (switch_noise_cut_frozen_only_db).
       switch_noise stays on signoff/pending.
   * - 2
     - The allowed 0.55 V drop breaks the quad's headroom at 105 C and
       1.08 V.
     - mixer_tran at tt and ff, 1.08 V, 105 C: compression 1.37 and
       1.42 dB with the first LO common mode. The case held.
     - Fixed: LO common mode lowered (0.10 V replica level); 0.20 and
       0.33 dB, kept as rows conversion_gain_hot_low_supply and
       compression_hot_low_supply.
   * - 3
     - A reference mixer with its bleeder gates tied to vdd loads the LO and
       inflates the switch-noise cut.
     - The model's reference mixer has its bleeder couplers' bias pins on
       vdd, so its bleeder gates load the LO as in this mixer. The quad-gate
       LO amplitudes of the two mixers differ by -0.002, -0.027 and 0.080 dB
       at typical, slow_cold and fast_hot (extracted core), inside the
       0.1 dB that the cut needs.
     - Fixed as planned; the cut is printed only within 0.1 dB.

Review of the first circuit
---------------------------

A reading of the first circuit (netlists, benches, the bleed-pulse plot and a
clean-clone signoff run) found five cases. Runs are on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - R1
     - A 1 mV step on one switch gate moved the IF DC by 603 uV with the
       bleeder and 660 uV without, a cut of 0.8 dB where the switch_noise row
       needs 6 dB. The charge of the common-node capacitance and the output
       conductance into the node carry the error, and the bleeder does not
       touch them.
     - serious
     - Terms split on copies of the netlist, then three recorded attempts on
       the core (doc/switch_noise.rst, doc/failures.rst). The kept core has
       30 um switches, an 80 um transconductor, 20 um splitters and 0.6 pF
       quad couplers. The row stays unmet and pending with its best figure,
       because the charge held on the common node through each bleed pulse
       returns through the other switch, and a 6 dB cut needs under about
       150 fF of effective common-node capacitance.
     - Own row switch_step_cut from ``benches/bias_step.py`` at the three
       corners (signoff run): 3.88, 1.95 and 2.65 dB at typical, slow_cold
       and fast_hot. The split is ``tools/switch_terms.py --revision
       6b2cccf`` (table in doc/switch_noise.rst).
   * - R2
     - The offset row ran at typical only, while every binding row holds at
       the worst corner.
     - serious
     - The lock's offset row names all three corners, 30 fixed-seed samples
       at each.
     - signoff run (.ci/run at commit bd35b9f), row offset at the three
       corners: 3 sigma within -5.4 to 5.9 mV, worst at fast_hot.
   * - R3
     - The bleeder's bias node sat at 0.135 V at slow_cold (0.18 V with the
       real reference), and the reference's sinking output gave 23% under its
       share there.
     - serious
     - The sinking output has the core diode's fingers again (it was 8%
       narrower for a drain above the diode's). The splitter replica's level
       was tried at 600 and 280 ohm and moved the node by under 7 mV, because
       the replica chain sets the diode node, so it was left at 1.2 kohm.
     - ``tools/sim.py benches/mixer_op.sp`` at each corner: sink drain 0.160,
       0.270 and 0.392 V at slow_cold, typical and fast_hot, Vds - Vdsat
       53 mV at slow_cold, share of the transconductor's bias current 0.43,
       0.48 and 0.51 against 0.47 drawn.
   * - R4
     - ``benches/bias_step.sp`` repeated the wiring of circuit/mixer.sp by
       hand, so the two could drift apart. They had: the deck lacked the
       mixer's wire loads, and read the reference's shift as 658.1 uV
       against 659.9 uV.
     - minor
     - The bench now builds its decks from circuit/mixer.sp
       (allquiet/steps.py): the step sources go in series with the couplers'
       bias pins and with the gate of every device whose drain, gate and
       source are out_p, quad_gate_p and common_p, so it also finds the
       switch in an extracted core drawn as several devices.
     - tests/test_steps.py (schematic and extracted-style netlists, a missing
       switch and one in two subcircuits must fail).
   * - R5
     - The plan's IF common-mode rule assumed a 0.07 V sink Vdsat, and its
       hot drop budget left out the x1.12 of ff with bcs.
     - minor
     - The plan's headroom table was corrected. The built follower already
       kept its sink's margin.
     - ``benches/mixer_levels.sp`` at slow_cold (finding 8 above) and the
       crossings in doc/crossings.rst.

Review of the redesigned core
-----------------------------

A reviewer who had no part in the redesign read the specification, the plan,
doc/switch_noise.rst and the circuits, and worked the headroom, the bleed
pulse, the bias and the start-up of the new core at the worst corners, with
runs of its own on copies. It reported three faults. It found no fault in the
bleed pulse's coverage (at least 0.888 of the transconductor current across
the commutation window at slow_cold), in the bleeder's sink at slow_cold
(53 mV over Vdsat, 12% under its share by the reviewer's count against 4 x
7.84 uA), or in start-up (0.08 to 3.34 us over the three corners, -40 and
105 C, 1 and 100 us ramps). It did not read the layout, the tests or the
offset bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - N1
     - At 1.08 V and 105 C with -18 dBm of RF, the conducting switch leaves
       saturation at the LO peak and the IF trough: Vds 0.191 V against a
       Vdsat of 0.262 V with ff devices (37 uA/um in a 30 um switch), -57 mV
       with tt devices.
     - minor
     - None yet. The load drop at 105 C leaves no LO common mode that also
       keeps case N2, and a smaller load costs gain at slow_cold, where it is
       8.20 dB against the 8 dB kept for the extraction. Recorded on
       signoff/pending (headroom_switch_hot_low_supply); the compression rows
       at 1.08 V and 105 C cover its effect.
     - ``benches/mixer_levels.sp`` (margin of the conducting switch only) at
       ff, 1.08 V, 105 C: -72 mV; ss with wcs: -59 mV. Compression 0.32 and
       0.24 dB in the rows at 1.08 V and 105 C.
   * - N2
     - At slow_cold with -18 dBm of RF, the common node falls to 0.131 V
       against the transconductor's 0.155 V Vdsat at the lowest point of the
       LO period (-25 mV, under 50 mV for 8.6% of the period). Near the
       crossing each switch runs near its replica's density, so the node
       falls towards the 0.064 V replica level.
     - minor
     - As N1: raising the LO common mode worsens N1. Recorded with N1 on
       signoff/pending. Compression at slow_cold is 0.13 dB.
     - ``benches/mixer_levels.sp`` at slow_cold, -18 dBm: gm_margin_min
       -25 mV; 94 mV at -40 dBm.
   * - N3
     - With the bleeder off, the reference mixer's common node dips towards
       the 0.10 V LO level at each crossing, and its transconductor is in
       triode for 13% of the period at typical, 24% at fast_hot. That raises
       the reference's shift and with it the switch-step cut: with the
       reference's LO common mode raised 0.1 V (ideal source, a copy) the cut
       reads 2.78 dB at typical instead of 3.88 dB, -0.64 instead of 2.65 dB
       at fast_hot, and 1.97 instead of 1.95 dB at slow_cold.
     - serious
     - ``benches/bias_step.py`` now finds the stepped side's transconductor
       by its nets (drain common_p, gate gate_p, source vss), prints each
       mixer's least Vds - Vdsat over the window, and prints the cut only when
       both hold 50 mV, the same rule as the headroom table's. The reference
       mixer is what the specification defines, so its bias is not changed.
     - tests/test_benches.py (the cut withheld for a margin under 50 mV in
       either mixer, the probe on an extracted device name). ``signoff sim
       signoff/allquiet.toml bias_step --corner typical``: this mixer 164 mV,
       reference -23 mV, no cut printed.

Review of the behavioural model
-------------------------------

The model's method, as doc/model.rst gives it, went to a reviewer who had no
part in it and hunted faults that would make a model figure read better than
the circuit. Each case below was shown with runs of the model on the
schematic at typical (benches/model.py with its --mixer, --lo-dbm and grid
options, and scratch copies of its decks). The reviewer found no case against
the NF and the flicker corner: the groups' noise summed to ngspice's total
within 0.04% at every phase, the bands k = 1, 3 and 5 matched tone injections
in a transient within about 1.5 dB (the model reading high), and a second
switch's step transfer was within 1.3% of the stepped one's.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - M1
     - Compression and IIP3 from the static DC sweeps are grid artefacts:
       the quad current ramps 0.3 to 1.2 rad from each crossing, where the
       grid is coarse. IIP3 read 20.1, 6.2 and 0.6 dBm on the default,
       doubled and shifted grids, and compression 0.04 dB against the
       transistors' 0.15 dB, most of which is on the input side, which a
       static sweep cannot see.
     - serious for IIP3
     - The model no longer prints IIP3. Compression is printed with its
       limits stated in doc/model.rst and gates nothing; the compression row
       stays on the extracted transistors.
     - The model at typical: compression 0.04 dB, no iip3_dbm line. IIP3 is
       taken from two-tone transients of the transistors instead (make
       two-tone, doc/sweeps/iip3.rst): -3.0 dBm at typical.
   * - M2
     - The switch-noise cut divides by the reference mixer's switch
       transfer while the reference's transconductor is in triode at the
       crossings (-26 mV at typical, -8.5 mV at slow_cold, -44 mV at
       fast_hot), which inflates it. With the reference's LO common mode
       raised 0.10 V the cut falls from 3.08 to 1.81 dB at typical.
     - serious
     - The model watches one transconductor device's Vds - Vdsat in both
       LO-running transients and withholds switch_noise_cut_db under 50 mV,
       the rule of benches/bias_step.py. It prints the unqualified cut
       beside the margins.
     - tests/test_model.py (the margin read over the rest window). The model
       at typical: margins 166 and -26 mV, no cut printed, unqualified cut
       3.08 dB.
   * - M3
     - The agreement transient always ran at LO 0 dBm, so at other LO
       levels the printed gain error compared unlike runs. The frozen-phase
       gain is 2.4 dB high at +6 dBm and 1.1 dB high at -4 dBm.
     - serious for the LO sweep
     - The agreement transient runs at the model's LO level, and
       tools/model_sweeps.py keeps only the gains at an LO level where they
       differ by more than 1 dB.
     - doc/sweeps/model_lo_power.rst, made after the fix.

Review of the built specification
---------------------------------

A reading of the built specification (signoff/, .ci/run, signoff/pending, the
core's netlists, the switch-noise and failure notes, the datasheet and a
clean-clone signoff run at commit 67fcf8e) found five cases.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - R6
     - A clean-clone .ci/run took 41 minutes against the 30 that CI aims
       at. core_tran repeated mixer_tran's two 300 ns transients, bias_step
       repeated the model's LO-running step transients, and mixer_tran ran
       its two drive levels one after the other.
     - serious
     - core_tran runs its -40 dBm session alone, the model prints the
       switch-step figures and bias_step left signoff, mixer_tran runs its
       levels side by side and stops at 200 ns. No row, corner, ``at`` case
       or sample was dropped.
     - doc/ci_time.rst: the changed benches take 38 CPU minutes over the
       three corners instead of 95. The 200 ns stop moves gain by at most
       0.0056 dB and supply current by 0.009% at the three corners and at
       1.08 V, 105 C. With the power-down benches added, the clean clone at
       7064bb1 still took 42 minutes, so the aim is not reached and stands
       on signoff/pending (ci_time, doc/ci_time.rst).
   * - R7
     - switch_noise printed no value, because the model withheld the cut
       whenever the reference's transconductor fell into triode, so a row
       out of reach stood unmeasured.
     - serious
     - One printing rule (allquiet/model/figures.py, printed_cut): a cut
       under 6 dB is printed as the upper bound that it is; at or over 6 dB
       only when both transconductors keep Vdsat + 50 mV and the quad-gate
       LO amplitudes agree within 0.1 dB. switch_step_cut follows it and
       carries the lock's three records as out_of_reach.
     - tests/test_model.py (2 dB with a negative margin printed; 7 dB with a
       negative margin or with amplitudes 0.2 dB apart withheld; 7 dB with
       both guards met printed). ``signoff sim signoff/allquiet.toml model``
       at commit b0e809c, extracted core: switch_noise_cut_db 2.29, 0.97 and
       0.77 dB, switch_cut_db 3.09, 1.50 and 1.51 dB at typical, slow_cold
       and fast_hot. Both rows stand on signoff/pending as out of reach.
   * - R8
     - The bleeder fault aimed at switch_noise, which fails without it, so
       it could catch nothing.
     - serious
     - Own row crossing_current: the model's residual_quad_current at most
       0.2 at every corner. The fault aims at it; its patch is unchanged.
     - ``signoff sim ... model`` at b0e809c: 0.029, 0.104 and 0.012 at the
       three corners; with the patch on a copy, 0.807 at typical. The fault
       is caught in the clean-clone signoff run.
   * - R9
     - The switch-noise analysis left out erasing the common node's memory
       between pulses.
     - minor
     - Recorded as analysis: an ideal reset of each common node inside the
       commutation window gains about 2 dB where slow_cold needs 4. No
       design change.
     - doc/switch_noise.rst and the plan's outcome of the switch-noise
       work; the lock marks switch_noise out of reach.
   * - R10
     - The kit note put cap_cmim's top plate on Metal3, and
       circuit/reference.sp calls its 580 um rsil 7.8 kohm where 7.0 ohm/sq
       gives about 8.1 kohm by hand.
     - minor
     - The comment was checked against the kit's model and stands.
     - ``tools/sim.py benches/rsil_value.sp``: 7.83 kohm at typical,
       7.08 kohm at slow_cold (wcs, -40 C) and 8.37 kohm at fast_hot (bcs,
       105 C). The model's effective width makes it under the hand figure.

Review of the power-down mode
-----------------------------

The plan's power-down mode and the whole mixer drawn were read by a reviewer
with no part in them, who worked cases by hand (findings 13 to 17). A second
reviewer with no part in the power-down circuit then read it at commit
222d18f and worked the off state with the LO running, wake-up at slow_cold
and fast_hot at both temperature ends, and supply ramps with en low and with
en floating, with runs on copies (extracted core, schematic of the other
blocks). It reported two faults (P1, P2) and one case seen in passing (P3).
Figures without a run named come from ``signoff sim signoff/allquiet.toml off``
or ``wakeup`` at commit 0e74efb.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - 13
     - With en low the loads hold the 1400/1 um followers on, and the
       700/1 um sinks set the off current at fast_hot (4 to 40 uA by hand).
     - serious
     - A short-channel PMOS header in the follower drains, and a second one
       between vdd and the loads, because the loads otherwise hold the
       follower gates at vdd and their gate tunnelling (12.8 uA of 15.8 uA
       at fast_hot) flows on. Both gated by off.
     - off_current_hot at fast_hot: 4.73 uA with the LO at rest and 4.87 uA
       at 0 dBm (limit 10). The headers cost 0.03 dB of gain at typical
       (doc/power_down.rst).
   * - 14
     - Quad bias parked at vss with the LO running: a switch sees vdd +
       0.37 V from gate to drain.
     - serious
     - The quad couplers' bias is cut from the core's by a pass gate in off
       and held near vdd/2 by two long PMOS diodes; the bleeder couplers'
       bias the same way. Three recorded attempts (doc/failures.rst).
     - off_overstress over the last 24 LO periods of the off bench: +0.043,
       +0.040 and +0.0023 mV over the supply at typical, slow_cold and
       fast_hot, from LO ripple on rail-parked logic lines. No switch or
       coupler is the worst device any more. Unmet, on signoff/pending.
   * - 15
     - A reference mixer with the bleeder gate nets on vdd would shunt the
       LO line and read a false cut.
     - serious
     - The reference keeps the LO network and moves only the bleeder
       couplers' bias pins; the printing rule keeps the amplitude guard.
     - tests/test_model.py (the reference keeps the bleeder coupler
       capacitors on lo_p and lo_n and moves only their bias pins; 7 dB
       with amplitudes 0.2 dB apart is withheld). quad_gate_ratio_db
       -0.001, -0.027 and 0.080 dB (model at commit b0e809c).
   * - 16
     - A wake-up row defined by IF gain would need microseconds of LO and
       RF transient in CI.
     - serious
     - The wakeup row is the start-up bench triggered by en with the supply
       up and the LO off; the gain is recorded once outside CI.
     - wakeup: 0.280 / 0.355 us (typical, -40 / 105 C), 0.443 / 0.528 us
       (slow_cold), 0.102 / 0.217 us (fast_hot), limit 5 us. The one-off
       gain record is in doc/datasheet.rst.
   * - 17
     - Once the reference is drawn, a patch to its schematic alone no longer
       reaches the startup row, and reference_startup could pass a
       reference resting at zero.
     - serious
     - reference_startup (signoff/reference.toml) loads each output with a
       copy of the replica that it feeds and prints settle_us only when the
       final supply current and each output's current are within 5% of the
       same netlist's operating point (benches/reference_startup.py). The
       start-up fault's patch changes circuit/reference.sp and
       layout/reference.py together, and both fault entries (spec:startup in
       signoff/allquiet.toml, which simulates the drawn reference, and
       spec:reference_startup in signoff/reference.toml) remake the layout
       with ``make layout`` before signoff's LVS and extraction.
     - Clean-clone CI at commit f05481e: reference_startup met at every
       corner on the extracted reference (worst 2.7 us at slow_cold, -40 C,
       100 us ramp). The start-up fault, its layout remade, is caught by
       spec:reference_startup in 7 of 12 cases (the final currents at 0.3 to
       1% of the operating point's, or still moving) and by spec:startup in
       signoff/allquiet.toml in 7 of 12 cases (every -40 C case still moving
       at the stop, and at slow_cold, 105 C, 1 us ramp the mixer ending at
       0.082 mA against 3.59 mA); at 105 C the faulty
       reference otherwise starts by itself through leakage, and those cases
       print a figure.
   * - P1
     - The off bench starts from the off operating point, so entering off
       from on with the LO running is never simulated. At 222d18f that
       entry put the common nodes 96 mV (typical) and 110 mV (slow_cold)
       over the supply and left 11.3 uA at fast_hot 360 ns after en fell.
     - serious
     - The bleeder couplers' park (row 14) changed the entry. It is now
       held by the rows off_entry and terminal_voltage_entry (case R13 and
       R14 below).
     - One run outside CI at commit 501c9cb from en falling, LO at 0 dBm
       (doc/power_down.rst, entering off): +97, +227 and +11 mV over the
       supply within 360 ns, 12.9 uA at fast_hot and still falling.
   * - P2
     - The pin table gave the IF pins' off level from the off operating
       point (0.3 to 6.4 mV), while after the mixer was on or after a
       supply ramp with en low they sit at 0.22 to 0.28 V and discharge
       only through leakage (about 0.6 ms at slow_cold, -40 C).
     - minor
     - The pin table now gives the real bound: between vss and the
       on-state IF level.
     - The reviewer's ramp runs (1 us ramp, LO off, 40 us after it: 264 mV
       at slow_cold, -40 C) and the entry run of P1 (268 mV at typical).
   * - P3
     - Seen in passing, not from the new devices: with the mixer on and the
       LO at 0 dBm the bleeder pair's gates swing below vss at the LO
       trough, 95 mV at typical and 224 mV at slow_cold, so the top device
       sees its gate more than the supply from its source.
     - serious
     - Held by the row terminal_voltage, at most 1.32 V at every corner
       (case R13 below).
     - The reviewer's on-state run at typical, and the entry run of P1,
       whose worst case before the bias line moves is this one (+97 and
       +227 mV).

The reviewer found no fault in wake-up (every node back within 0.7 mV of its
en-high operating point after en rose, at slow_cold -40 C and fast_hot
105 C), in 24 supply ramps with en low or floating (the mixer never started;
final currents within the off limits at the lock's corners; a floating en
peaked at 83 mV during a 1 us ramp), in the off bench's coverage of devices,
or in the startup bench with en strapped to vdd.

Review of the power-down mode as built
--------------------------------------

A reviewer with no part in the power-down circuit read the changes to signoff/ and
signoff/pending since commit 67fcf8e, the reference and load_buffer with their power-down
devices, doc/power_down.rst and a clean-clone CI run at commit fd686e4, and repeated one
frozen phase of the model on a copy. Figures below come from ``signoff sim
signoff/allquiet.toml BENCH --corner CORNER`` on the extracted core at the commit named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - R11
     - The lock's out_of_reach for switch_noise gave the three attempts as
       text, which signoff reads as file names, so the row ended in an error
       instead of an out-of-reach miss.
     - minor
     - The lock now names the project's three attempt files
       (doc/attempts), and the project copied it again.
     - ``signoff lock`` passes, and ``signoff run signoff/allquiet.toml`` at commit 7cb754e reports switch_noise
       as unmet and recorded as out of reach, with the three files.
   * - R12
     - CI at fd686e4 took 34.6 minutes. In each frozen phase about 130 .ac
       runs solved their operating point from the devices' initial limits,
       171 Newton iterations each, and a frozen session grew to 2 GB.
     - serious
     - The frozen deck puts devices on the mixer's vss at ground (their
       injections hung from a floating net), a .nodeset at every node from
       one operating point seeds each run (5 to 12 iterations), and the .ac
       and .dc plots keep only what the session writes. The extraction is
       simulated as drawn. mixer_offset stops at 100 ns, and the tests run
       beside signoff.
     - ``signoff sim signoff/allquiet.toml model --corner typical`` at
       b7e147c and e84755d: all twenty printed figures the same to four
       decimals, 11.4 CPU minutes instead of 27.3, 254 MB instead of
       2.03 GB a session (doc/model.rst). CI time in doc/ci_time.rst.
   * - R13
     - No row held the terminal voltages on entering off with the LO running
       (+227 mV over the supply at slow_cold in a one-off run) or in the on
       state, where the bleeder pair's gates swing below vss at the LO
       trough. At fast_hot, where the supply is 1.32 V, no figure existed.
     - serious
     - Three rows at 1.32 V, the top of the supply range: terminal_voltage
       (mixer_tran's -18 dBm session), terminal_voltage_off (off bench, LO at
       0 dBm) and terminal_voltage_entry (new entry bench, 300 ns after en
       crosses vdd/2). The enable inverters and a long device between the on
       and off lines now hold each line inside its rail, and a stronger park
       of bias_bleed turns the splitters off sooner on entering off (three
       attempts, doc/failures.rst).
     - Commit 74058b8, ``signoff sim signoff/allquiet.toml BENCH --corner
       CORNER``: terminal_voltage 1.294488, 1.303854 and 1.320000 V at
       typical, slow_cold and fast_hot; terminal_voltage_off 1.200030,
       1.080032 and 1.320000 V; terminal_voltage_entry 1.297091, 1.307137
       and 1.322014 V. Entering off still misses at fast_hot by 2.0 mV
       (bias_follower under vss while the IF pins fall) after three
       attempts, and stands on signoff/pending. As built, fast_hot read
       1.320375, 1.320002 and 1.331077 V. tests/test_entry.py and
       tests/test_benches.py hold the measurement (known waves, an en
       that rises, truncated and garbled files).
   * - R14
     - No row held the supply current after entering off: 12.9 uA at
       fast_hot 360 ns after en fell, still falling.
     - serious
     - Row off_entry: from on, en falling with the LO at rest, the supply
       current 5 us after en crosses vdd/2 (mean of the 100 ns before) at
       most 10 uA, at -40 and 105 C and every corner.
     - Commit 74058b8, ``signoff sim signoff/allquiet.toml entry --corner
       CORNER --at lo_on=0 --at temp=-40,105``: 0.544 and 1.571 uA at
       typical, 0.344 and 0.601 uA at slow_cold, 0.846 and 4.679 uA at
       fast_hot (-40 and 105 C), limit 10 uA. tests/test_entry.py checks
       a known decay, an en that rises and a truncated run.
   * - R15
     - The I/Q pair would have no CI time, because the single mixer alone
       filled 35 minutes.
     - serious
     - The single mixer's CI is made cheaper first (R12), and each session
       now records its CPU time, so the pair's configuration can get a
       budget of CPU minutes before it lands.
     - The pair is not built yet and stands on signoff/pending (iq_pair);
       its limits file is in signoff/ and in no configuration.
   * - R21
     - Waking or powering up with the LO running, quad gates swing under vss
       until the reference starts, out_p and out_n pass vdd at fast_hot, and
       gain is absent.
     - serious
     - None; documents corrected.
     - Later runs outside signoff. No row.

Review of the drawn mixer
-------------------------

The drawn mixer at bd21ec7 was read against the kit's maximum current densities and against
what a direct-conversion receiver asks of its mixer. Five cases came out of it. Figures below
name their run; "extracted" is the whole mixer or the block extracted from its layout
(capacitance only), "schematic" the netlists in circuit/.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - R16
     - No DC path was held to the kit's current limits at 105 C (SG13G2
       Process Specification, Maximum Current Densities). The supply straps
       inside the core and the reference were 0.3 um wide, and the core's
       vss carries the transconductor's 1.7 mA at typical and 3.1 mA at
       fast_hot, where a 0.3 um strap is allowed 0.36 mA on Metal1 or
       0.6 mA on Metal2 to Metal5.
     - serious
     - The layout scripts record, as they draw, the narrowest strap and the
       smallest contact and via arrays of every DC path (build/gds/CELL.metal.json).
       tools/metal_currents.py (``make metal-currents``) sets them against the
       kit's limits at the largest current over the three corners, from the
       schematic's operating point at rest and its LO-running mean, and writes
       the table in doc/mixer_layout.rst. The core's supply, bleeder and
       common-node tracks are now 0.8 to 1.8 um with a stub every 1 to 2.5 um,
       Metal1 0.4 um covers the splitters' source strips, and the load and
       buffer's header stubs are 1 um apart. A contact bar (an rsil head) is
       rated as the row of minimum contacts that it replaces, because the kit
       gives its figure for a contact.
     - ``make metal-currents`` at 818ee82: every path within its limit, the
       nearest the load and buffer's vdd on a 0.16 um Metal1 strip (0.347 of
       0.36 mA) and the common nodes (1.473 of 1.6 mA), both at fast_hot. The
       load rsil heads carry 0.311 mA at slow_cold, against 2.4 mA for their
       2.86 um bars; counted as one contact they would be 3% over.
       tests/test_metal_currents.py holds the limits, an over strap, a net
       with no current or no strap, and garbled records. ``signoff run
       signoff/CONFIG.toml --only drawn`` for core, load_buffer, reference and
       top at 818ee82: DRC, LVS and extraction pass. ``signoff sim
       signoff/top.toml top_tran --corner typical``: 8.865 dB at 280f701,
       8.752 dB with the wider straps alone (aa94224), power 5.12 mW both;
       clean-clone CI at 1fb9dcf, with the rsil chains too: top_gain 8.76,
       7.57 and 9.67 dB, core_gain 9.10, 7.81 and 10.11 dB, buffer_gain
       -1.87, -1.85 and -1.90 dB at typical, slow_cold and fast_hot.
   * - R17
     - The reference's degeneration rsil was drawn as 16 segments of
       36.25 um, each with its own heads, so the extraction read 3.45% over
       the schematic's single 580 um device and every bias current was about
       4% low (power 5.10 mW extracted against 5.31 mW on the schematic). The
       loads, couplers and filters were cut the same way.
     - serious
     - Every folded rsil is written in its schematic as the chain that is
       drawn, at the segment length where the chain reads the single
       device's resistance (benches/rsil_value.py, typical, 27 C): xcore_r
       16 x 35.00 um, the loads 10 x 33.14 um, the couplers 8 x 43.83 um,
       xcopy 4 x 43.50 um, the bleeder's level 2 x 42.33 um, the filters
       2 x 35.33 um. The layout draws the schematic's chains
       (layout/netlist.py series_chains) and refuses a segment over 45 um.
     - benches/reference_match.py at 8bdc289, typical: bias_gm 85.684 uA on
       both schematic and extraction, bias_lo 38.675, bias_follower 55.613,
       bias_bleed 44.572 and 44.573 uA (within 0.001%). With the old
       36.25 um segments forced into the extraction it reads 3.7 to 4.1% low
       and fails. ``signoff sim signoff/top.toml top_tran --corner typical``
       at 8bdc289: 8.871 dB and 5.325 mW. LVS matches on every drawn cell.
       Clean-clone CI at 1fb9dcf: power 5.31 mW on the extracted leaves
       (5.10 mW at f05481e).
   * - R18
     - The drawn top leaves the IF on the left edge, so the IF pair is not
       mirror-symmetric about the core's axis and crosses lo_p only; the
       outline is 2.4 times the blocks' area; and draw_channels chooses each
       channel's tracks itself.
     - moderate
     - Taken in the next drawing of a top, the I/Q pair's: each channel's
       tracks a table in the block's script, the IF pins mirror-symmetric,
       no LO line across an IF wire. The single mixer's drawing is not
       changed.
     - Not built; the I/Q pair stands on signoff/pending (iq_pair). The
       single mixer's own IF offset, which the asymmetry would show first,
       is now a row (R19).
   * - R19
     - A receiver's first questions about its mixer had no figure: the LO
       leaking out of the RF pins, the drawn mixer's own IF offset without
       mismatch, the LO and 2LO left at the IF pins, and IIP2 under
       mismatch.
     - serious
     - Bench top_lo_only in signoff/top.toml: one LO-only session of the
       whole extraction (LO at 0 dBm, RF source at rest, 97 LO periods read
       up to 150 ns), with rows lo_leakage_rf (at most -60 dBm into the
       source's 100 ohm) and offset_drawn (at most 3 mV in magnitude), and
       the IF lines printed. ``make iip2`` for IIP2 on the schematic over 30
       mismatch samples. The plan's tones put the fifth-order product
       3 f1 - 2 f2 on the IM2 line as well, so each level runs with the
       tones as given and inverted, and the odd orders cancel in the sum.
     - ``signoff sim signoff/top.toml top_lo_only --corner CORNER`` at
       8a3a0d0, before the rsil chains: -76.93, -76.63 and -77.31 dBm;
       -0.246, -0.210 and -0.277 mV at typical, slow_cold and fast_hot.
       Clean-clone CI at 1fb9dcf: -76.58, -76.26 and -77.01 dBm; -0.255,
       -0.219 and -0.285 mV; both rows met at every corner. tests/test_measure.py holds a known line,
       the power of 1 V peak into 100 ohm, the sign of a DC level, a window
       that is not whole periods, and garbled runs; tests/test_iip2.py the
       intercept and slopes. ``make iip2`` at 55850a6 (schematic, typical,
       30 samples): median 44.1 dBm, worst sample 28.6 dBm, six samples
       failing the slope check where IM2 is within the simulator's noise
       (doc/sweeps/iip2.rst, doc/failures.rst, signoff/pending).
   * - R20
     - The switch-noise row is out of reach after three attempts, and the
       datasheet did not say what the literature needed for it.
     - minor
     - The datasheet's comparison now gives the row's best figures beside
       the published design's and names what the literature used for a
       large flicker cut with bleeding: inductors resonating the node
       between the bleeder and the switches (Park, Lee, Kim and Laskar,
       "Design and analysis of low flicker-noise CMOS mixers for
       direct-conversion receivers", IEEE Trans. Microwave Theory and
       Techniques, 2006). The kit has no inductor model and the
       specification names none, so no new attempt.
     - doc/datasheet.rst at 280f701. The paper is cited by its title; it was
       not read here.
