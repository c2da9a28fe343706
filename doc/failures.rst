Design failures
===============

Each failure met while the first circuit was built, with its cause and the fix.
Figures are from schematic runs at the corner named (tools/sim.py, ngspice 45).

Planned LO common mode puts the conducting switch in triode
   The plan's half circuit, run once at slow_cold (benches/headroom_op.sp),
   with the LO common mode set by a 1:10 switch replica standing on a 0.28 V
   copy of the common node, put the LO common mode at 0.99 V. At the LO peak
   the conducting switch then drags the common node up to 0.58 V and keeps
   only 0.22 V across itself against a Vdsat of 0.20 V, before any IF swing.
   The cause is that the switch condition must hold with the common node
   following the gate, not at its crossing value. The fix is a lower LO
   common mode, set from the switch replica at full current, with wider
   switches (see doc/design_review.rst, finding 7).

Follower too narrow for the cold Vgs budget
   A 100/0.5 um follower at 1.1 mA needs 0.52 V of Vgs at slow_cold, against
   0.38 V. At L = 0.5 um no width gets under 0.41 V. The follower is now
   1400/1 um at gm/ID 24, with Vgs 0.37 V at slow_cold.

Follower sinks 15% high
   A 1:20 mirror at L = 1 um gave 1.26 mA a follower at typical, because the
   sinks sit 0.24 V higher in Vds than their diode. The sinks are now drawn
   1:17.5, which gives 1.11 mA.

Reference core current 12% high
   The first rsil (480 um) set 11.2 uA a branch. It is now 580 um long.

Reference bleed output 9% high
   The L = 2 um NMOS output sits above its diode's drain with gds/ID near
   0.4 /V. Its fingers are 8% narrower than the core's.

Reference bias_lo output in triode at slow_cold
   With L = 1 um PMOS at gm/ID 14 and a load at 0.97 V the output had -7 mV of
   margin. The PMOS are now L = 0.5 um at gm/ID 18 and the load sits lower.

Bench parameter silently overridden
   A deck's own .param wins over one given before its body, so a default in
   the deck hid the value that tools/sim.py or signoff passed. Decks now leave
   run parameters (rf_dbm, ramp_us) undefined and the caller always gives them.

Switch in triode at the LO peak with 20 to 50 um switches
   With the planned switch sizes the conducting switch left saturation at the
   LO peak, or the common node at the crossing fell under Vdsat + 50 mV. The
   0.37 V LO peak lifts the common node about 0.26 V above its crossing level,
   and a replica in moderate inversion set the LO common mode too high. The
   switches are now 120 um, with a 10 um replica at about 4 uA/um.

Transconductor current high from DIBL
   A 2 kohm drain-lowering resistor in the replica was sized for the common
   node without bleed (0.33 V). With the bleeder running the common node sits
   at 0.47 V and the pair drew 0.97 mA. The resistor is now 300 ohm, which
   gives 0.86 mA (benches/core_tran.sp).

Bleed pulse late
   The pulse lagged the crossing by 15 to 20 ps, and with 75 um splitters the
   bleed fell to 0.63 of the transconductor current inside the window. The
   bleed node must swing about 0.17 V before the splitters conduct. The
   splitters are now 35 um, the pair 2.2 mA, and the bleeder couplers 3.75 pF.
   Advancing the bleeder's LO with a small coupler resistor cost too much LO
   swing and was dropped.

Bleeder bias node low at slow_cold
   With a 5 kohm cascode level the bleeder's bias node fell to 0.065 V at
   slow_cold, because the stacked pair needs 0.88 V of gate drive. A 1.2 kohm
   level gives 0.135 V. This is still little for the reference's sinking
   output and stays open for the corners work.

rsil body on vdd
   The resistor model warned that a voltage exceeded its maximum with the
   body on vdd. The bleeder's rsil bodies are now on one of their own
   terminals.

Whole-mixer gain under budget with 530 ohm loads
   The first assembled mixer gave 6.93 dB at typical (benches/mixer_tran.py),
   above the 6 dB row but under the 8 dB that every corner was budgeted. The
   wide bleed pulse carries about 0.57 of the transconductor current on
   average, so the loads carried only 0.37 mA and dropped 0.2 V. The loads are
   now 800 ohm, which gives 9.88 dB at typical with the first LO level (9.35 dB
   after the change below) and a 0.27 V drop.

Malformed netlist line ignored
   ngspice drops a device line it cannot read with a warning and runs on, so
   a bench could simulate a circuit without that device. allquiet/spice.py
   now fails a run whose log says a line was ignored or a model or subcircuit
   was not found.

Compression at 1.08 V and 105 C
   With the LO common mode set on a 0.20 V level, compression at the hot,
   low-supply crossing was 1.37 dB (tt) and 1.42 dB (ff), because the
   conducting switch was in triode at the LO peak even at small signal. The
   level is now 0.10 V (2.5 kohm), which gives 0.20 and 0.33 dB at a cost of
   0.5 dB of gain. A 3.5 kohm level gave 0.53 and 0.78 dB, too close to the
   limit.

mixer_offset not settled in 100 ns
   Six of 30 mismatch samples printed no offset, because the supply current
   still moved by more than 1% between two 40 ns windows. The operating point
   is the crossing state (LO at rest), and the bias nets behind the LO
   couplers take some 20 ns to settle after the LO starts. Smaller coupler
   resistors did not help. The bench now runs 200 ns.

Planted start-up fault not caught
   The start-up post script exited with an error when the reference rested
   at zero, and an error is no catch, so the fault check failed. A run that
   does not earn its figure is now a miss (no figure, exit 0), and only an
   unreadable input is an error.

Bias-step comparison cannot tell the bleeder topologies apart
   A DC step on one quad coupler's bias pin moves one LO line, which drives
   one switch of each pair, and the two pairs cancel. It moved the IF DC by
   no more than the bleeder step did (both numerical noise). The bench now
   also steps the gate of a single switch, in a copy of the netlist.

Switch gate error not cut by the bleeder
   A 1 mV step on the gate of one switch moves the IF DC by 603 uV with the
   bleeder and 658 uV without it, although the quad carries almost no current
   in the commutation window. The charge of the common-node capacitance,
   stepped by the gate error at each commutation, reaches IF with one sign.
   The 120 um switches, the 140 um transconductor and the splitters put a
   large capacitance there. This is open and stands on signoff/pending under
   switch_noise.

Core redesign for switch noise
------------------------------

The failures below were met while the core was resized for the switch-step
cut (own row switch_step_cut, at least 6 dB at every corner). The cut is the
reference mixer's IF DC shift over this mixer's for 1 mV on one switch gate,
from ``benches/bias_step.py``. Each attempt's figures come from the schematic,
from runs of that bench and of ``benches/mixer_tran.py`` on the changed netlist.
The analysis is in doc/switch_noise.rst.

Attempt 1, smaller common node
   Switches 120 to 40 um, splitters 35 to 20 um and the transconductor 140 to
   100 um, each with its replica scaled. The cut rose from 0.79 to 2.10 dB at
   typical and from 0.74 to 1.10 dB at slow_cold, with gain 9.90 and 8.42 dB.
   It missed because the reference mixer's own shift fell almost as much as
   this mixer's (503 against 395 uV at typical), so most of the common-node
   charge is common to both. Kept as the base of the next attempts.

Attempt 2, lower LO amplitude at the quad
   Attempt 1 with 0.6 pF quad couplers, 0.37 V a gate instead of 0.41 V. The
   reference's direct term grows as the amplitude falls, the charge terms do
   not. The cut was 2.73 dB at typical and 1.26 dB at slow_cold, with gain 9.71
   and 8.27 dB. It missed because the charge terms of this mixer (400 uV at
   typical) still exceed half the reference's shift. Kept.

Attempt 3, cascoded transconductor
   Attempt 2 with a 50 um cascode on each transconductor side, its gate 0.48 V
   over the replica's gate from 85 uA in a 5.6 kohm rsil, and 880 ohm loads for
   the gain. The cut was 3.23 dB at typical and 1.66 dB at slow_cold, with gain
   10.22 and 8.06 dB, but -6.03 dB at fast_hot. The cascode's level follows
   1/(mobility R) under constant-gm bias and grows by 1.35 at 105 C, which
   puts the cascode in triode under the common node, and in the reference
   mixer the transconductor too. The common node (0.50 to 0.63 V) cannot hold
   two saturation voltages and keep the switch condition at 1.08 V. Dropped.

Bleeder sink short of its share at slow_cold
   The reference's sinking output for the bleeder had fingers 8% narrower than
   its diode's, for a drain above the diode's. At slow_cold its drain sits
   0.19 V under the diode's Vds, so it gave 0.38 of the transconductor's bias
   current against 0.47. The fingers are now the diode's, which gives 0.43
   there, 0.475 at typical and 0.51 at fast_hot, a bleed pulse about 10%
   stronger and 0.3 to 1 dB more cut.

LO amplitudes of the two mixers apart at fast_hot
   With the sink at its full share, the quad-gate LO amplitude of the reference
   mixer fell 0.11 dB under this mixer's at fast_hot, and the bench printed no
   cut there (its limit is 0.1 dB). The bleeder's gates load the LO source
   differently when the pair is biased off. The 30 um switches and 80 um
   transconductor of the kept core bring it to 0.094 dB. A 0.5 pF quad coupler
   gave more cut at typical but 0.17 dB there, and was not kept.

Bias-step deck without the mixer's wire loads
   The first ``benches/bias_step.sp`` repeated the wiring of mixer.sp by hand
   and left out its wire loads on the RF, LO, output and IF nets. The
   reference shift read 658.1 uV where the mixer's own wiring gives 659.9 uV.
   The bench now builds its decks from circuit/mixer.sp and finds the switch by
   its drain, gate and source nets.

Reference mixer's transconductor in triode
   The switch-step cuts above were printed with the reference mixer's
   transconductor in triode at each crossing, because with the bleeder off its
   common node falls towards the LO replica's 0.10 V level. That raised the
   reference's shift and the cut: 3.88 dB at typical read 2.78 dB with the
   reference's LO common mode raised 0.1 V on a copy, and 2.65 dB at fast_hot
   read -0.64 dB. The bench now withholds the cut when either mixer's
   transconductor falls under Vdsat + 50 mV.

Switch margin taken over the whole LO period
   ``benches/mixer_levels.sp`` took the switch's Vds - Vdsat at every instant,
   so its minimum fell in the off half of the period, where it means nothing,
   and read -47 mV at typical. The deck now counts only instants where the
   switch carries over a quarter of its peak current (157 mV at typical).

Behavioural model
-----------------

Frozen-phase session slowing with every phase
   The first frozen-phase session took 1 s for its first phase and 13 s for
   its eighteenth, because ngspice keeps every plot of the session and each
   analysis searches them. Each phase now ends with ``destroy all`` once its
   files are written, and the session of this mixer is split over two ngspice
   runs of consecutive phases. A corner takes about 7.5 minutes of CPU on the
   extracted core (452 s, ``signoff sim signoff/allquiet.toml model --corner
   typical`` at commit 764c339).

Per-device noise missing from the raw files
   With a ``save`` list, and without a points-per-summary argument, .noise
   writes only the total spectra, and the model found no noise for any
   group. The sessions now save everything and ask for a summary at every
   point, which makes ngspice keep each device's parts, and the model fails
   when a group's device has no noise in the file.

Agreement transient too short for its settling check
   The first 150 ns agreement transient asked the supply current of its
   100 ns Fourier window to match the 100 ns before it, which starts before
   the run, so the model stopped with a window error. The check now compares
   the last 100 LO periods with the 100 before them.

Switch-noise cut short in the model
   The model on the extracted core (clean-clone CI at commit 98990d3) puts
   the cut, unqualified, at 2.29 dB at typical, 0.97 dB at slow_cold and
   0.77 dB at fast_hot, against the 6 dB that switch_noise asks. The cut was
   withheld then because the reference's transconductor is in triode
   (doc/design_review.rst, case M2); under the printing rule of
   doc/model.rst a cut under 6 dB is printed as the upper bound that it is,
   and ``signoff sim`` at commit b0e809c prints the same three figures. The stepped switch moves the quad's current by
   0.60 mA/V with the bleeder and 0.85 mA/V without it at typical, because
   the common-node charge (attempts 1 to 3 above) passes the gate error
   whether or not the quad carries current, and the splitters' own flicker
   adds about 0.9 dB (schematic, typical, ``benches/model.py``). With frozen
   phases alone the cut would read 8.5 dB at typical (CI 98990d3). The row
   stays on signoff/pending with these figures.

CI time
-------

Shorter mixer_tran run against its settling check
   With the stop moved from 300 to 200 ns, the settling check on two 100 ns
   windows compared the Fourier window with the first 100 ns of the run,
   which holds the LO's start, and the supply current differed by more than
   1% in 9 of the 12 sessions (the 300 ns runs at commit e01ab50, cut at
   200 ns). The
   check now compares the last 100 LO periods with the 100 before them, as
   the model's agreement transient does, and the Fourier window stays 100 ns.

Two-tone tool tied to the old stop
   tools/two_tone.py sets its own stop by replacing the deck's line
   ``tran 2p 300n 0 4p``, so it raised a measurement error once the deck
   read 200 ns (tests/test_sweeps.py). It now replaces the 200 ns line.
Model past its time-out at slow_cold
   In the clean clone at commit 7064bb1 the model at slow_cold had not finished after its
   20-minute time-out, so crossing_current had no figure there and the bleeder fault could not
   be caught. A frozen phase on the extracted core took about 42 s at slow_cold with the
   power-down circuit in place, against about 5 s on the schematic. The time-out is now
   40 minutes (doc/ci_time.rst).

Frozen sessions out of memory
   Splitting each corner's frozen sessions into four and two runs, to shorten the model's
   longest chain, put eighteen frozen sessions of about 2 GB each on the machine at once. The
   kernel ended one at fast_hot in the clean clone at commit 6773b69, and the model printed
   nothing there. The split is back to two and one runs.

Truncated-run test tied to the 4 ps line
   The clean clone at commit cb8c673 failed one test: tests/cases/truncated_large_run.patch
   edits the tran line of benches/mixer_tran.sp, which now reads 8 ps, so the patch no longer
   applied. The patch now carries the 8 ps line, and the test applies it with ``--batch`` as
   before.

Every frozen operating point solved from the start
   Each .ac and .noise run solves its operating point again, and in the frozen deck on the
   extracted core the 100 direct Newton iterations failed at most phases, so each took 171
   iterations with gmin stepping, about 0.2 s, 130 times a phase. A .nodeset at every node from
   one earlier operating point brings each run to 5 to 12 iterations (transfers.py), and the
   model at typical prints the same figures to four decimals in 11.4 CPU minutes instead of 27.3
   (doc/model.rst). A session had also grown to 2 GB, because every .ac plot kept all 900
   vectors. The .ac and .dc runs now save only what the session writes.

Noise injections on a floating vss net
   The model's list of devices named the mixer's vss pin as a net of the deck's top level,
   where the mixer's vss is on ground. The injections across devices on vss therefore hung from
   a floating net held only by gmin. The transfers were right, because the injected current
   returns through gmin, but the first seeded operating point met a singular matrix on that net
   and fell back to source stepping and a transient, 1,705 iterations. The device list now takes
   the deck's own nodes at the mixer's ports, and a test holds that no device is left on a net
   named vss.

Power-down mode
---------------

Off current set by the follower gates' tunnelling
   The first power-down circuit had a header in the follower drains only,
   with the loads left on vdd. With en low at fast_hot and the LO at rest it
   drew 15.8 uA, of which 12.8 uA was gate tunnelling of the two 1400/1 um
   followers, whose gates the loads hold at vdd while the sinks hold their
   channels near vss (schematic, .op then 50 ns of ``benches/off.py --corner
   fast_hot --lo-on 0``). A second short-channel header now cuts the loads
   from vdd in off, so out_p and out_n float low and the figure fell to
   3.5 uA.

Quad bias diodes drew most of the typical off current
   The first diode pair on lo_gate_bias (1/10 um PMOS) drew 318 nA of the
   0.90 uA at typical. It is now 0.15/20 um and draws about 28 nA.

Lower quad bias lets the bleeder pump the common nodes over the supply
   With the LO running and en low, the bleeder pair, whose gates rest at vdd
   and swing 0.41 V around it, conducts at each LO trough and pumps charge
   into the bleed node and through the splitters into the common nodes. A
   quad bias of 2/5 of vdd (five diodes) blocked the switches, and the
   common nodes then rose to 1.41 V at fast_hot, 86 mV over the supply
   across the transconductor, while the current was still falling after
   300 ns (schematic, ``benches/off.py`` with a 300 ns stop). At vdd/2 the
   switches pass the pumped charge to out_p and the follower gates, the
   common nodes stay under the supply and the current settles, at 9.7 uA on
   the schematic at fast_hot with a 40 um follower header. The quad bias
   stays near vdd/2. The pump is the largest part of the fast_hot off
   current with the LO running and is not removed.

Follower header cost gain
   A 40/0.13 um follower header dropped 144 mV at the no-LO operating point
   and cost 0.06 dB of gain at typical and 0.09 dB at 1.08 V and 105 C
   (``signoff sim signoff/allquiet.toml mixer_tran --corner typical``,
   extracted core). At 100 um the cost is 0.03 and 0.04 dB, for 0.4 uA more
   off current at fast_hot with the LO running.

Quad coupler pass gate weak at slow_cold
   The first pass gate between quad_bias and lo_gate_bias (2/0.5 um NMOS and
   PMOS) measured 10.5 kohm at slow_cold, because the bias sits near 0.6 V
   where both halves are close to their thresholds at 1.08 V and -40 C
   (.op of the pass gate alone). The PMOS half is now 20 um, 2.4 kohm at
   slow_cold and 1.0 kohm at typical.

Bleeder couplers over the supply in off
   With bias_bleed parked at vdd, the bleeder couplers' gate side rests at
   vdd with about 0.9 of the LO on it, while lo_p and lo_n swing around 0 V.
   Each 3.75 pF coupler then sees the supply plus about a tenth of the LO
   peak, 10 to 16 mV over it at the three corners (``signoff sim
   signoff/allquiet.toml off``, extracted core, commit eaa0485), so
   off_overstress is not met. The three attempts below were made on it, and
   the row is still not met after them.

The figures of the three attempts are from ``signoff sim signoff/allquiet.toml
off --corner CORNER --at lo_on=1`` on the extracted core, LO at 0 dBm. The
off_overstress figure is in mV over the supply, off_current in uA.

=========================== ========== ========== ==========
attempt (commit), figure    typical    slow_cold  fast_hot
=========================== ========== ========== ==========
eaa0485, overstress         +15.6      +13.8      +10.3
eaa0485, current            0.152      0.027      7.66
1 (537d10b), overstress     +1.60      +1.97      +0.105
1 (537d10b), current        0.126      0.014      4.12
2 (6df416c), overstress     +0.109     +1.50      +0.047
2 (6df416c), current        0.125      0.014      4.35
3 (747402d), overstress     +0.068     +0.067     +0.020
3 (747402d), current        0.152      0.035      4.87
3 (0e74efb), overstress     +0.043     +0.040     +0.0023
3 (0e74efb), current        0.152      0.035      4.87
=========================== ========== ========== ==========

Attempt 1, bleeder couplers on their own bias
   The core's bleeder bias port moved to a net of its own (bleeder_bias).
   A pass gate joins it to the couplers' bleed_gate_bias in on, and a second
   pair of 0.15/20 um PMOS diodes holds bleed_gate_bias near vdd/2 in off.
   The bleeder pair is then on in off and holds mid and bleed near vdd, so
   the couplers see about vdd/2 and the pump at the LO trough is gone. The
   worst pair at typical and slow_cold became cascode_gate against vss
   (the cascode filter's rsil body). The bleed node still swings by about
   0.26 V when the bottom device is weak at the LO peak, and the splitters'
   gates carry about 1.7 mV of it onto cascode_gate, which rested 0.2 mV
   under vdd. At fast_hot the worst was the on line, 0.1 mV under vss.

Attempt 2, bleeder replica line parked under vdd
   Both diode pairs now draw their current from bias_bleed, which is parked
   through a weaker switch (0.3/1.1 um, about 40 kohm), so the line sits
   3.2 mV under vdd at typical and 55 mV at fast_hot, where the replica
   output's leakage adds 1.2 uA. The on, off and bias_bleed lines got
   decoupling capacitors. At slow_cold the diodes draw 13 nA and the drop
   was 0.5 mV, so cascode_gate stayed over the supply by 1.5 mV. At typical
   and fast_hot the worst was the off line, about 0.1 mV over vdd, which the
   PMOS halves of the two pass gates couple from the ripple on the
   couplers' bias lines.

Attempt 3, defined sink on the parked line
   A 0.15/200 um PMOS sink (21 to 32 nA at the three corners) and a weaker
   switch (0.3/2.2 um, about 80 kohm) set the drop to 2.6 mV at slow_cold,
   8.5 mV at typical and 112 mV at fast_hot, where the splitters then pass
   more of the bleed node's swing and the off current rose by 0.5 uA. The
   off line's capacitor is now 1 pF. In the first run the sink's
   gate was on the on line, and its 30 um2 of gate coupled the ripple of
   bias_bleed into it. The gate is now on vss, which leaves a few nA in the
   on state. What is still over, at 0.002 to 0.043 mV, is the LO ripple on
   the rail-parked logic lines (off against bias_follower at typical and
   slow_cold, on against vdd at fast_hot). A line driven to a rail with any
   ripple on it goes past that rail, so decoupling makes the excess smaller
   but not zero. off_overstress is not met at any corner. The best figures
   are those of commit 0e74efb.

Terminal voltage in every state
-------------------------------

The rows terminal_voltage, terminal_voltage_off and terminal_voltage_entry hold the largest
voltage between two terminals of any kit device at 1.32 V, on with the LO at 0 dBm and RF at
-18 dBm, off with the LO at 0 dBm, and over the 300 ns after en falls with the LO at 0 dBm. At
typical and slow_cold the supply leaves 120 mV or more of margin. At fast_hot the supply is the
limit itself, so anything that goes past a rail fails. The circuit as built missed all three
rows there (benches at commits 8dde5c5 and dd77914, whose circuits are those of b7e147c,
extracted core).

Terminal voltage rounded onto its limit
   The benches printed every figure with four decimals, so the off state's 1.320002 V at
   fast_hot printed as 1.3200 and read as met against 1.32 V. terminal_voltage_v is now printed
   to 1 uV (allquiet/terminals.py, DECIMALS).

Node saving refused the truncated-run deck
   mixer_tran's -18 dBm session moves its output start by editing the deck's tran line, and the
   first form of that edit matched only an unindented line. The truncated-run test's patch
   indents the line inside an if block, so the edit found nothing and the test failed. The edit
   now takes an indented line too, and a deck whose tran line it cannot read is refused.

Logic lines past the rails at fast_hot
   In the on state the LO ripple on the reference's on line took it 0.375 mV over vdd (the
   gate of xquad_pass_n against its bulk, 1.320375 V), and in off the same line went 2 uV
   under vss (1.320002 V, xon_p). The ripple comes through the pass gates' overlap, and a line
   driven to a rail with any ripple on it goes past that rail. Attempts 1 and 2 below give
   each line a defined offset inside its rail.

Common nodes pumped over the supply on entering off
   About 30 ns after en falls the transconductor is off, while the weak park of bias_bleed
   (80 kohm) lifts the splitters' gate line with a time constant of about 150 ns. In between,
   the bleeder pair, whose gates are still at the on-state bias, drives its current through
   the splitters into the common nodes, which have no path left and rise to the bleed node's
   level, 1.331 V against vss at fast_hot. At typical and slow_cold the worst case of the entry
   is the on-state one (the bleeder pair's gate below vss) until the bias lines have moved.

The figures of the attempts are the largest terminal voltage in V from ``signoff sim
signoff/allquiet.toml BENCH --corner CORNER`` on the extracted core, with ``--at lo_on=1`` for
off and entry. Most entry runs also name the corner's own temperature with ``--at temp``, which
changes nothing but the label. The model figures are from ``signoff sim signoff/allquiet.toml
model --corner typical``. A dash is a case that was not run for that attempt.

============================ ========== ========== ==========
attempt (commit), row        typical    slow_cold  fast_hot
============================ ========== ========== ==========
as built, on                 -          -          1.320375
as built, off                1.200043   -          1.320002
as built, entry              1.2971     -          1.331077
1 (92cdbd7), on              -          -          1.320000
1 (92cdbd7), off             1.200030   1.080032   1.320000
1 (92cdbd7), entry           -          -          1.558998
2 (f458b13), on              -          -          1.320000
2 (f458b13), entry           -          -          1.331094
3 (74058b8), on              1.294488   1.303854   1.320000
3 (74058b8), off             1.200030   1.080032   1.320000
3 (74058b8), entry           1.297091   1.307137   1.322014
============================ ========== ========== ==========

================================ ============ ============ ============
model at typical                 1 (92cdbd7)  2 (f458b13)  3 (74058b8)
================================ ============ ============ ============
crossing_current                 0.0302       0.0302       0.0302
nf_dsb_db                        6.4037       6.4037       6.4037
flicker_corner_mhz               0.1566       0.1566       0.1566
================================ ============ ============ ============

The three attempts print the same model figures to the last digit, so none of them costs
crossing_current, NF or the flicker corner anything that the model resolves. No model run was
made on the circuit as built before attempt 1. For the kept attempt 3 the model at fast_hot
reads 0.0119, 7.1096 dB and 0.1387 MHz, against 0.012, 7.11 dB and 0.139 MHz at commit
b0e809c (doc/model.rst).

Attempt 1, on and off lines inside their rails
   The four enable inverter devices became weak (0.6/2 um PMOS, 0.3/2 um NMOS), and a
   0.15/200 um NMOS with its gate on vdd joins the on and off lines. It draws 0.1 to 0.2 uA
   through whichever halves conduct, so each line rests 1.9 to 4.9 mV inside its rail in both
   states (.op of the inverter pair alone at the three corners). The on and off rows were then
   met at fast_hot, and off_overstress read +0.030, +0.032 and 0 mV. The entry became much
   worse: the weak pull-up raised the off line in about 250 ns into its 1 pF and the headers'
   gates, so the quad's pass gate opened after the reference's outputs had collapsed. The quad
   couplers' bias fell to 0.15 V and a switch saw 1.559 V from gate to common node.

Attempt 2, the halves that enter off at full strength
   xoff_p and xon_n went back to 1/0.13 and 0.5/0.13 um. The halves that hold the on state
   stay weak, so the lines rest 1.9 to 5.1 mV inside their rails in on, and 0.16 to 0.29 mV in
   off, where the ripple is far smaller. The on row stayed met at fast_hot and the entry went
   back to the as-built figure (1.331 V, common nodes).

Attempt 3, a faster park of bias_bleed
   The park became 1.5/2.2 um (16 kohm, five times the first) and the sink on the line
   0.15/30 um (0.15 to 0.2 uA), so that the drop that keeps cascode_gate's ripple under the
   supply stays about as large. From an .op of the two devices alone and the earlier drops we
   expected about 4.3 mV at typical and 2.4 mV at slow_cold, and the off bench reads 5.1 and
   2.9 mV, against a ripple of about 1.7 mV. The splitters now turn off about as fast as the
   transconductor, and on entering off the common nodes peak at 1.316 V at fast_hot. The row
   still misses there by 2 mV: bias_follower undershoots vss by 2.0 mV about 100 ns after the
   crossing, pulled by the sinks' gate-to-drain overlap while the IF pins fall, and the off
   line overshoots vdd by 1.2 mV while it rises. Both are transients of lines that a park
   device drives to a rail. terminal_voltage_entry stays unmet after three attempts, with the
   figures of attempt 3.

Drawing the load and buffer
---------------------------

The layout is layout/load_buffer.py, judged by signoff/load_buffer.toml. The gain figures
below are from ``signoff sim signoff/load_buffer.toml load_buffer_ac`` at commit f55b2f9.

Via3 arrays too dense for V3.b1
   The first layout had Via3 arrays at a pitch of 0.41 um where the wide Metal3 tracks
   meet their Metal4 risers, and KLayout's deck reported 1316 V3.b1 errors: an array of
   more than 3 by 3 vias needs 0.29 um between vias, not 0.22 um. The arrays are now at
   a pitch of 0.50 um, and DRC finds nothing. LVS matched at the first run.

Gain taken as an element of a scalar
   The deck's single-point ``ac lin 1`` gives scalars, and ``gain[0]`` stopped ngspice
   (indexing a scalar). The deck now takes the scalar itself.

Operating point checks lost after the ac run
   The checks were computed after ``op`` and read after ``ac``, which makes a new current
   plot, so ngspice could not find them. They are now read from the op1 plot.

Quad mirror 20% high
   The first stand-in for the quad, 13 fingers against a 4-finger diode at L = 1 um, gave
   0.332 mA a side at typical against 0.277 mA in the whole mixer, because its outputs sit
   about 0.5 V higher in Vds than the diode. With 11 fingers it gives 0.284 mA (schematic)
   and 0.283 mA (extracted), and the output common mode is 0.966 V (schematic) and
   0.959 V (extracted) against the mixer's 0.972 V.

Load current in the mixer
   An earlier bench drove the loads with 0.68 mA a side. The whole mixer on the schematic
   (LO at 0 dBm, RF at -40 dBm, mean over 100 to 200 ns, a scratch copy of
   benches/mixer_levels.sp that was not kept) carries 0.277 mA at typical, 0.301 mA at
   slow_cold and 0.271 mA at fast_hot into each load, with 1.194, 0.821 and 1.653 mA in
   each follower. The bench's mirror from bias_gm moves with the reference, so it gives
   0.218 mA at slow_cold and 0.367 mA at fast_hot. That is -28% and +35% against the
   mixer, whose load current is held nearly flat by the bleeder's share. The follower
   current, which the gain depends on, stays within 4% of the mixer's at each corner.

Extracted load and buffer too costly for the models configuration
   With the load and buffer's layout key in signoff/allquiet.toml, every transient of the
   whole mixer simulated its 507 extracted devices (single fingers of the followers, sinks
   and headers) instead of 12, and mixer_tran at fast_hot took 19.2 CPU minutes against
   6.84 (doc/ci_time.rst). The key was taken out again until the transients are shortened,
   and the models configuration simulates the schematic, which has lost its wire loads. The
   key is back since the command benches fold parallel fingers (section "Drawn leaves in the
   models configuration" below).

Drawing the reference
---------------------

Failures met while drawing the reference (layout/reference.py) and bringing up its row,
reference_startup. DRC and LVS verdicts are from ``signoff run signoff/reference.toml --only
drc,lvs`` on the tree before commit ac8696f, the figures from ``signoff sim
signoff/reference.toml reference_startup`` at commit ac8696f and later.

Narrow fingers not found in their PCells
   The kit's PCell draws a 0.15 um finger with dogbone contact pads: the active area is 0.3 um
   tall at the ends and its Metal1 strips stop 0.02 um short of the pads' edges. The helpers
   looked for strips exactly as tall as the active area and found none, so none of the seven
   0.15 um devices (xen_pull, xline_offset, xpark_bleed_sink and the four half-supply diodes)
   could be drawn. draw_mos now takes the shorter strips when no full-height strip exists,
   which leaves every other device and the core's GDS unchanged. The extraction gives these
   devices w = 0.15 um and the junctions of their pads (as and ad 0.1005 um2, ps and pd
   1.34 um), which circuit/reference.sp now states in place of the 0.051 um2 and 0.98 um of a
   plain 0.15 um finger.

No room for two straps of a one-finger unit
   The 0.5 um one-finger units of xcore_pd and xcore_pm have gate and drain straps within
   0.44 um of each other when each sits at the centre of its span, under the 0.56 um pitch, and
   the script stopped with "no room for the strap of nmos_gate". A stub that finds no room now
   moves one stub in its way to another free x of that stub's own span (layout/channels.py).

Narrow sources open, Metal1 notch
   LVS found the sources of the seven 0.15 um devices open (24 nets in the layout against 17),
   and DRC a 0.02 um Metal1 notch (M1.b) under each, because the source bar stopped at the
   active edge while the strip starts 0.02 um above it. The source bar now reaches the strip.

Drain pads under the Metal1 minimum area
   The Metal1 pad of a drain strip under a via is 0.21 x 0.29 um, 0.061 um2 where the strip
   adds nothing (0.15 um fingers) or little (0.3 um), against 0.09 um2 (M1.d, 16 places). A drain
   pad on an active area under 0.45 um is now 0.32 um wide, widened away from its gate.

Gate strap over the drain bar of a short unit
   On a 0.3 um active area the gate strap starts 0.18 um above the drain's Metal2 bar, against
   0.21 um (M2.b, 4 places). The gate bar of a unit under 0.36 um is lifted by 0.05 um.

Extracted currents 4% under the schematic's
   The drawn xcore_r is 16 rsil segments of 36.25 um in series, the PCell's folding at most
   45 um a segment on the 10 nm grid. Each of the 15 extra joints adds the model's end
   resistance, so the drawn resistor is 8.096 kohm against 7.826 kohm for one 580 um body
   (.op of both at typical, 27 C), and the supply current of reference_startup's operating point
   falls from 246.8 to 236.9 uA at typical and -40 C, bias_gm from 86.2 to 82.6 uA. No DRC or
   LVS rule forces a change, so xcore_r keeps its size and the row is judged on the drawn
   currents. A body of about 560 um (16 segments of 35 um) would restore the schematic's resistance
   at 27 C, if the mixer's rows on the drawn reference need the schematic's currents.
   Fixed later by writing every folded rsil in its schematic as the chain that is drawn, with
   the segment length at which the chain reads the single device's resistance
   (benches/rsil_value.py): xcore_r is 16 x 35.00 um, and benches/reference_match.py at 8bdc289
   reads the four output currents on the extraction within 0.001% of the schematic's. See
   section "The drawn mixer for a receiver".

Drawing the whole mixer
-----------------------

Failures met while layout/mixer.py was drawn, each from ``signoff run signoff/top.toml
--only drc,lef`` unless said otherwise. The early runs placed stand-ins for the load and
buffer and the reference (Metal3 tracks with their port labels), because those blocks were
still being drawn.

Via ends at strap ends (M5.c1, V3.c1, V4.c1)
   The first run found 111 via enclosure errors in the top's own straps. The Metal5 piece
   that joins the left vss band to its lane stopped 0.5 um short of the lane, so the band's
   Via4 array had no Metal5 over it. The IF and en wires ended at the centre of their pin's
   via, and the Metal4 strap into each supply pin ended at the pin's centre while its Via4
   array covered the whole pin. Each strap now runs at least 0.5 um past its last via, and
   the next run was clean.

Lanes with one end
   mixer.py stops when a lane has a single point, which would leave a net open. It stopped on
   en, whose reference exit had a lane but no second point, and on bias_follower and off,
   which join the two blocks above the core and had been given a jog down to the lower
   lanes. en now runs straight from its exit to its pin, and those two nets have upper lanes
   only.

Two blocks with the same kit cell
   KLayout refused the first whole GDS ("A cell with name cmim_l20u_w20u already exists"),
   because the reference holds a 20 um cap_cmim made by the same PCell call as the quad
   couplers', under the same name. Every cell below a block's top now takes the block's name
   as a prefix when mixer.py reads it.

Pins drawn over each other (LVS: if_p with if_n, vdd with en)
   The first LVS run with both blocks drawn found three pairs of ports shorted. Each pin had
   been put at the level of its block's exit, and the IF exits of the load and buffer are
   3.8 um apart, closer than a 6 um pad, so the two IF pads overlapped. The vdd pad's Metal4
   strap crossed the vss trunk on its own layer. Pins on one edge are now spaced by at least
   10 um, each wire steps to its pin's level on a Metal4 jog of its own, and the supply
   pins are reached on Metal5 over the trunks.

Supply branch over a neighbouring exit (LVS: vdd with en)
   The 2 um vdd branch of the reference was centred on its exit, 0.8 um from the en exit,
   which it covered. A branch now keeps its block's strap width where another wire passes
   within 1.6 um, and exits of vdd and vss take the width of the block's strap under the
   label (8.2 um for the load and buffer's vdd), so the current leaves through the block's
   own wide strap.

Vias of the vss band on the vdd trunk (LVS: vdd with vss)
   The loop that drops Via4 arrays from the vss bands onto the trunks ran over the vdd trunk
   too. Only the vss trunks take them now.

LO line over the load and buffer (LVS: lo_n with bias_follower)
   The LO lines ran down on TopMetal1 just outside the coupler columns. The load and buffer,
   at 439 um, is wider than the columns, and the lo_n line crossed the TopMetal1 top plate of
   its 2 pF bias cap, so lo_n took every device of bias_follower. Each LO line now runs
   outside every block and lane, and reaches its couplers' tabs from below.

TopVia1 out of Metal5 at the supply pins (TV1.c)
   The TopVia1 array under each supply pin filled the 6 um pin, but the Metal5 there was the
   4 um branch from the trunk, so the top and bottom rows (20 cuts on vdd and vss) stood
   0.21 um out of the Metal5. The kit's TV1.c is an enclosure check, which measures only the
   cut edges that lie inside Metal5, and it passed the drawn mixer of c4f6d25 (KLayout's
   enclosed check on that GDS, through the klayout module, found no cut). A check of each
   cut for any part outside the metal above and below it (Metal1 only for Cont) found the 20,
   and no other cut. Each supply pin now has Metal5 the size of the pin under its TopVia1
   array (supply_climb in layout/mixer.py), and the same check finds none on the drawn mixer of
   78d77ab.

Drawn leaves in the models configuration
----------------------------------------

signoff/allquiet.toml now simulates the extractions of the core, the load and buffer and the
reference. The figures below are from ``signoff sim signoff/allquiet.toml BENCH --corner C`` on
the tree of commit 88746da with the two layout keys added and each change named, before these
changes were committed.

Extracted fingers too costly, folded
   The load and buffer's 507 extracted devices made mixer_tran 2.8 times as costly (note
   above). The command benches now fold the fingers that an extraction splits: instances of one
   kit MOS model with the same four nets in the same order and the same parameters become one
   instance with the kit's m, which its subcircuit passes to the model's mult
   (allquiet/spice.py, fold_fingers). This is not the merging into one wide device that the
   design review's case R12 found moving the gain by 0.6 dB: each folded finger keeps its own
   width and junctions, and m only counts them. On the extracted core alone, the model at
   typical printed the same twenty figures to every decimal and mixer_tran moved by at most
   0.0001 dB, in 506 CPU seconds instead of 1,065 for both. The load and buffer folds from 484
   MOS instances to 30, the core from 184 to 47 and the reference from 89 to 56, and mixer_tran
   at fast_hot with all three leaves extracted took 7.5 CPU minutes. The deck benches that signoff
   runs itself simulated the extraction unfolded; startup and wakeup became command benches on
   the folded extraction at commit f05481e (doc/ci_time.rst).

Folded fingers hid the model's stepped device
   The first fold also joined fingers with drain and source swapped (the same device, as the
   kit's model is symmetric). ``signoff sim signoff/allquiet.toml model mixer_tran --corner
   typical`` on that tree ended the model with "no finger of common_p/gate_p/vss has its drain
   pin on common_p": the instance kept for the group had its source there, and the model finds
   the transconductor finger that it steps by which pin sits on which net. Fingers now fold only
   with their nets in the same order, and the rerun printed the figures above.

Start-up gate pulled under vss in off at fast_hot
   With the drawn reference, off with the LO at 0 dBm printed terminal_voltage 1.320123 V at
   fast_hot (at most 1.32), on xstart_pull between vdd and startup_gate: startup_gate, held at
   vss in off by a weak park, swung from -0.123 to +0.211 mV. Its strap channel ran beside those
   of lo_gate_bias and bleed_gate_bias (5.4 and 3.0 fF), which in off rest on 30 nA diodes and
   carry 2.2 mV of LO ripple. Attempt 1, 0.6 pF from startup_gate to vss: 1.320023 V. Attempt 2,
   1.2 pF and the start-up gate's and en's tracks at twice the pitch (layout/reference.py,
   QUIET): 1.320004 V. Attempt 3, 0.6 pF from each of lo_gate_bias and bleed_gate_bias to vss
   as well, against the source of the ripple: 1.320000 V and off_overstress 0 mV, as on the
   schematic. The reference is 254.4 x 125.5 um instead of 254.4 x 118.3 um.

en pulled under vss entering off
   Entering off at fast_hot with the LO at 0 dBm, the drawn reference's en track, between those
   of on and off (24 and 11 fF), was pulled 4.65 mV under vss as on fell, so
   terminal_voltage_entry read 1.324650 V against 1.322014 V on the schematic. With en's track at
   twice the pitch (attempt 2 above) it reads 1.322395 V, and with attempt 3 1.322403 V, where
   bias_follower's undershoot sets it, as on the schematic; the row stays unmet (signoff/pending).

Start-up bench's operating point singular on the extracted loads
   benches/startup.sp's .op at slow_cold and -40 C failed on the extracted load and buffer:
   ngspice found the nodes between the loads' rsil segments singular and failed dynamic gmin,
   true gmin and source stepping, so both -40 C cases gave no figure. The deck now sets
   rshunt=1e12 (1 Tohm from every node to ground, about 1 nA in all). The failing deck that
   ``signoff sim signoff/allquiet.toml startup wakeup --corner slow_cold`` wrote, rerun by hand
   with ngspice with only that option added, converged and ran its 41 us in 25 CPU seconds;
   without it the same rerun failed again after 238 CPU seconds. The cause below the symptom
   (why those nodes are singular in the first Newton steps) was not found.

reference_startup's windows too early after the start-up cap
   With 1.2 pF on startup_gate the reference starts up to about 0.8 us after a 1 us ramp ends
   (1.22 to 1.5 us at typical, -40 C), inside the first of the two 1 us windows that the bench
   compared, so five of the six 1 us cases gave no figure ("supply current of the last window
   differs from the window before by more than 1%") and ``signoff run signoff/reference.toml``
   failed on the tree with the cap. The run now stops 4 us after the ramp and compares the last
   two windows; the same command then passed, and so did the clean-clone CI at f05481e.

The drawn mixer for a receiver
------------------------------

Failures met while the drawn metal was held to the kit's current limits, the folded rsil were
written as drawn and the receiver figures were added. Each names the run that showed it.

PCell scripts of two checkouts colliding in /tmp
   ``make layout`` failed with FileNotFoundError on /tmp/via_stack_code_pre.py while another
   checkout drew its layout. The kit's PCell library writes its preprocessed modules under fixed
   names in /tmp. Devices.get now sets TMPDIR to the checkout's build/layout/devices/tmp.

Splitters' source strips over the Metal1 limit
   Each source strip of the bleeder's splitters, Metal1 0.16 um as the PCell draws it, collects
   two fingers, 0.370 mA at fast_hot against 0.36 mA (the table of ``make metal-currents`` at
   commit 052cf95). Metal1 0.4 um is now drawn over those strips.

Core stub pitch taking the room of out_n
   Drawing a vss stub every 1 um also split the quad row's tap stubs, which carry no DC, and left
   out_n no room for its track. Only terminals that carry DC now take the finer pitch.

Load rsil heads over one contact's limit
   Each head of a load rsil is one contact bar 2.86 um long, drawn by the kit's PCell, and carried
   0.308 mA at slow_cold with the LO running (the table at commit c155e1c; 0.311 mA with the rsil
   chains, 818ee82). Counted as one contact, as the table first did, it was 3% over the kit's
   0.3 mA. The kit gives its figure for a minimum contact, so a bar is now
   rated as the row of minimum contacts (0.16 um, 0.18 um apart) that it replaces, eight for
   these heads (2.4 mA), and the table says so.

ngspice vector names from a loop variable
   In a .control foreach, ``$segment.nr1`` reads a variable named segment.nr1 and ``${segment}``
   is not expanded, so the load noise sums of benches/load_buffer_ac.sp over the rsil chains
   failed. They are written out segment by segment.

LO-only session of the extraction not settled at 100 ns
   top_lo_only stopped at 100 ns, like mixer_offset on the schematic, printed no figure: the
   extraction's supply current over the last 97 LO periods differed from the 97 before by more
   than 1% (``signoff sim signoff/top.toml top_lo_only --corner typical`` on the bench's first
   version, before commit edd2467). It now stops at 150 ns.

Other products on the IM2 line
   With the plan's tones (LO 2.43 GHz, 2.46 and 2.47 GHz) the fifth-order product
   3 x 30 - 2 x 40 MHz falls on the 10 MHz IM2 line, and so does a tail of the start from the
   operating point that follows the RF. The symmetric schematic, which has no IM2, read 4.6 uV at
   10 MHz at -40 dBm a tone over 100 to 200 ns, and the first IM2 slopes were 0.85 and 1.37
   (tools/iip2.py's first version, before commit b17fe48).
   Each level now runs with the tones as given and inverted, whose half sum cancels the odd
   orders, the window is 300 to 400 ns, and the 10 MHz term of a run with the RF at rest is
   subtracted.

IM2 off its 2:1 slope at -40 and -30 dBm
   The IM2 of a balanced mixer is the small difference of its two halves and left 2:1 well below
   compression (seed 2 rose 1.51:1 between -40 and -30 dBm a tone while its wanted line rose
   1:1). The levels are -50 and -40 dBm.

IIP2 of small IM2 within the simulator's tolerance (open)
   Six of the 30 samples of ``make iip2`` at commit 55850a6 fail the slope check, each with an
   IM2 of 0.16 uV or less at -50 dBm a tone (IIP2 44 to 58 dBm). At b17fe48, before the rsil
   chains changed the mismatch draws, seven failed in the same way, and two samples were rerun at
   tighter tolerances: seed 14 read IM2 of 0.41 and 1.16 uV at reltol 1e-5 against 0.067 and
   0.225 uV at 1e-4, and seed 11 read 33.7, 29.6 and 33.2 dBm at reltol 1e-4, 1e-5 and 1e-6. The
   10 MHz term carries numerical noise of a few tenths of a uV, so a sample's IIP2 above about
   45 dBm is not resolved. The failed samples are kept and listed; running the 30 at reltol 1e-6
   (about 3.5 CPU minutes a session, 150 sessions) is the next step.

CI over 30 minutes with the rsil chains
   The clean-clone CI of 1fb9dcf took 32.4 minutes and 211 CPU minutes, against 25.4 and 160 at
   f05481e. The coupler chains (eight rsil a coupler) cost the model 54% more: ``signoff sim
   signoff/allquiet.toml model --corner typical -j 3`` took 670 CPU seconds with the chains and
   436 with one rsil a coupler, on the same tree with the machine otherwise idle, and the model
   runs in the spec group, in the bleeder fault and in the tests. top_lo_only added 12.8 CPU
   minutes. The next run (ce41cc5) put every configuration but allquiet, and the tests, at nice
   10: allquiet's spec group fell from 1,501 to 1,204 s and the run to 27.9 minutes, but
   top_lo_only at slow_cold, starved, passed its 20-minute time-out and top failed. top now runs
   at normal priority beside allquiet, and top_lo_only has the 40 minutes that top_tran has.
