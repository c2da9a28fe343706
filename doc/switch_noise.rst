Switch noise at the common node
===============================

The bleeder was meant to cut the quad's low-frequency noise by taking the
transconductor's current while the quad commutates. We measure what it does
with LO-running transients: a 1 mV DC step in series with the gate of one
switch (drain out_p, gate quad_gate_p, source common_p) moves the IF DC level,
and the same step in the reference mixer (this netlist with the bleeder
couplers' bias pins on vdd) moves it by more. The ratio in dB is the
switch-step cut. The model prints it as ``switch_cut_db`` from its own
LO-running transients, at the quad's output current, and the own row
``switch_step_cut`` holds it (at least 6 dB at every corner, out of reach with
the switch_noise row's records). ``benches/bias_step.py`` reads the same cut from
the IF DC level, outside signoff (make findings, make crossings). It is
the transistor-level counterpart of the switch_noise row, because a slow gate
error is what the quad's flicker noise is.

Unless a figure says otherwise it comes from the schematic (junction areas,
estimated wire loads), ngspice 45 with the kit's models, typical corner.

How a gate error reaches IF
---------------------------

We folded the switch currents and the common node over the LO period, with and
without the step (first circuit, typical, the probes of ``bias_step.sp`` with
the switch currents saved). Three terms carry the error:

- Direct term. The step moves the crossing of one pair by v/(2A) of phase, so
  the pair's current that is switched near the crossing lands on the other
  output. This is the term the bleeder removes. It is about I v/(pi A) of
  differential current for a quad that carries its current I through the
  crossing, A being the LO amplitude at each gate.
- Common-node charge. While the stepped switch conducts, the common node sits
  v higher. At the end of each bleed pulse the switch that takes over pulls
  the node down to its own level, so the stepped switch delivers C v more
  charge once a period. Between its on phase and the next pulse the node keeps
  its extra v, because both switches are off while the bleeder runs, and the
  other switch then removes it. Both charges land with the same sign in the
  differential output, up to 2 C v fLO. In the reference mixer the node
  follows the gates through the crossing, but it dips at every crossing
  (common-node capacitance supplies the transconductor while both switches
  are half on) and the same charges flow through the switches.
- Output conductance. Every device with its drain on the node (transconductor,
  splitter) changes its current by g v while the node is stepped, and the
  conducting switch carries that to its output for half a period.

With 440 fF of effective common-node capacitance in the first circuit, the
charge term was as large as the reference's direct term, so the reference
mixer's own shift was mostly charge too. The bleeder removes only the direct
term and leaves the charge terms, and at the first circuit's sizes the cut was
0.8 dB.

Term split
----------

``tools/switch_terms.py`` runs the four transients of the bench on copies of
the netlist with one change each. Ideal elements are allowed in these copies
only. First circuit (the sizes of commit 6b2cccf, 120 um switches, 140 um
transconductor, 35 um splitters, 3 pF quad couplers), typical.

.. list-table::
   :header-rows: 1

   * - Change on a copy
     - This mixer (uV)
     - Reference (uV)
     - Cut (dB)
   * - none
     - -602
     - -660
     - 0.79
   * - -100 fF on each common node
     - -466
     - -556
     - 1.54
   * - +150 fF on each common node
     - -786
     - -842
     - 0.59
   * - transconductor output conductance cancelled (0.83 mS)
     - -637
     - -536
     - -1.51
   * - splitter output conductance cancelled (0.56 mS)
     - -632
     - -592
     - -0.58
   * - both conductances cancelled
     - -641
     - -297
     - -6.69
   * - quad LO amplitude x0.7 (1.4 pF on each quad gate)
     - -504
     - -822
     - 4.25
   * - node pulled to 0.38 V (10 mS) inside the commutation window, this mixer only
     - -378
     - -660 (unchanged reference)
     - 4.84
   * - common nodes tied (10 mS) inside the bleed window
     - -418
     - -660
     - 3.96, gain 2.3 dB

The capacitance slope is about 1.4 uV per fF in this mixer and 1.0 uV per fF
in the reference. Cancelling the conductances makes the cut worse, because in
the reference the conductance term adds to the direct term. Lowering the quad's
LO amplitude helps, because the reference's direct term grows as 1/A while the
charge terms do not. Erasing the node's memory inside the pulse removes about
a third of this mixer's shift, but a tie between the common nodes also erases
the RF charge that the node holds through the bleed pulse, and the gain falls
from 9.4 to 2.3 dB, so it is not a usable fix.

Attempts
--------

Each attempt is a distinct change of the core, with the cut and the gain at
typical and slow_cold, from the measurements of ``benches/bias_step.py`` and
``benches/mixer_tran.py`` on the changed netlist (schematic, with the wire
loads of the time). Attempts 1 and 3 ran on copies edited by a scratch script
that the project does not keep; attempt 2 is commit 5a22425, its successor
with the bleeder at full share dbbd752 and the kept core a02a186, each
repeatable with ``benches/bias_step.py --corner CORNER`` at that revision. The
cut at fast_hot is given too, because it decided the choice.

.. list-table::
   :header-rows: 1

   * - Core
     - Cut typical
     - Cut slow_cold
     - Cut fast_hot
     - Gain typical / slow_cold
   * - First circuit
     - 0.79 dB
     - 0.74 dB
     - -3.29 dB
     - 9.35 / 7.54 dB
   * - 1: smaller common node (switches 40 um, splitters 20 um, transconductor 100 um)
     - 2.10 dB
     - 1.10 dB
     - -0.69 dB
     - 9.90 / 8.42 dB
   * - 2: as 1, quad couplers 0.6 pF (LO 0.37 V a gate)
     - 2.73 dB
     - 1.26 dB
     - 1.35 dB
     - 9.71 / 8.27 dB
   * - 3: as 2, 50 um cascode on the transconductor, 880 ohm loads
     - 3.23 dB
     - 1.66 dB
     - -6.03 dB
     - 10.22 / 8.06 dB
   * - 2 with the bleeder's bias at its full share
     - 3.40 dB
     - 1.58 dB
     - 2.31 dB (not printed, see below)
     - 9.39 / 8.16 dB
   * - Kept: as the row above, 30 um switches, 80 um transconductor
     - 3.88 dB
     - 1.95 dB
     - 2.65 dB
     - 9.40 / 8.20 dB

The cascode takes the transconductor's drain junction, its Cgd and its output
conductance off the common node. It was dropped because its level (85 uA in
5.6 kohm over the replica's gate) grows with 1/(mobility R) under constant-gm
bias, by 1.35 at 105 C, which puts the cascode in triode under the common
node, and the reference mixer's transconductor with it. At 1.08 to 1.32 V the
common node (0.50 to 0.63 V at the crossing) cannot hold two saturation
voltages and a switch's headroom at every corner.

Raising the bleeder's sink to its full share made the bleed pulse about 10%
stronger and added 0.3 to 1 dB of cut, but at fast_hot the quad-gate LO
amplitude of the two mixers then differed by 0.11 dB, more than the 0.1 dB that
the bench allows before it prints a cut. With the narrower switches and
transconductor of the kept core the difference is 0.094 dB and the cut is
printed. The kept core's figures are from ``signoff sim signoff/allquiet.toml
bias_step`` and ``mixer_tran`` at each corner.

The reference mixer's own operating point
-----------------------------------------

With the bleeder off, each switch carries half the transconductor's current at
the crossing, near its replica's density, so the reference mixer's common node
dips towards the 0.10 V level of the LO common-mode replica, and its
transconductor spends 13% of the period in triode at typical and 24% at
fast_hot (design review, case N3). A transconductor in triode has a large
output conductance, which raises the reference's shift: with the reference's
LO common mode raised 0.1 V on a copy, the kept core's cut reads 2.78 dB at
typical, 1.97 dB at slow_cold and -0.64 dB at fast_hot. The cuts in the tables
above were printed before this was found. The bench now prints each mixer's
least transconductor Vds - Vdsat and withholds the cut when either falls under
50 mV, so at the lock's corners it prints the shifts and no cut.

Why 6 dB is out of reach here
-----------------------------

With the memory term present the cut is roughly (2Q + D + G_ref) / (2Q + G),
where Q = C v fLO is the charge term, D the reference's direct term and G the
conductance terms. A cut of 6 dB needs D larger than 2Q plus the conductance
terms, that is an effective common-node capacitance under about
I / (2 pi A fLO), 150 fF at typical and 95 fF at slow_cold (the constant-gm
bias gives the transconductor 0.53 mA there).

On attempt 2 with the bleeder at its full share, 100 fF of ideal negative
capacitance on each common node (``tools/switch_terms.py baseline
common_minus_100f --revision dbbd752``, typical) moves this mixer's shift from -371 to -243 uV and the reference's from -548 to -527 uV, a
cut of 6.74 dB. So the reference is now mostly direct term and the charge
terms still dominate this mixer. Narrower switches (30 um) and a narrower
transconductor (80 um) gave 3.53 and 3.71 dB at typical, both together 3.88 dB
(the kept core), and a 0.5 pF quad coupler on top 4.27 dB, which was not kept
because the two mixers' LO amplitudes then differ by 0.17 dB at fast_hot.
On the kept core the same 100 fF leaves the node with a negative capacitance
and the transient stops, so its common node holds under 100 fF, and the
memory through the pulse doubles what that charge does. Little is gained per
step, because what is left is spread over the transconductor's drain and Cgd,
the switches' junctions and overlaps, the splitter's drain and the wire, each
of which costs gain or headroom when it shrinks. The row stays on
signoff/pending with its best figure.

Core after the redesign
-----------------------

Operating point of the whole mixer with the LO at rest (the crossing state,
bleeder carrying all of the transconductor's current), schematic at commit
a02a186, ``tools/sim.py benches/mixer_op.sp --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Node
     - typical
     - slow_cold
     - fast_hot
   * - RF gate bias (gm_gate_bias)
     - 0.531 V
     - 0.598 V
     - 0.459 V
   * - LO common mode at the quad (lo_gate_bias)
     - 0.673 V
     - 0.701 V
     - 0.652 V
   * - Bleeder pair gate bias (bleed_gate_bias)
     - 0.318 V
     - 0.189 V
     - 0.465 V
   * - Bleeder sink drain (bias_bleed)
     - 0.270 V
     - 0.160 V
     - 0.392 V
   * - Common node
     - 0.574 V
     - 0.469 V
     - 0.640 V
   * - Transconductor current a side
     - 1.03 mA
     - 0.70 mA
     - 1.48 mA

The transconductor carries more at the crossing than its 0.85 mA mean, because
the bleeder lifts the common node and with it the pair's drain.

.. list-table:: Kept core, schematic at commit a02a186, signoff sim at each corner
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Switch-step cut (bias_step)
     - 3.88 dB (-333 / -521 uV)
     - 1.95 dB (-318 / -397 uV)
     - 2.65 dB (-347 / -470 uV)
   * - Bleeder step over switch step
     - under 1e-4
     - under 1e-4
     - under 1e-4
   * - Conversion gain (mixer_tran)
     - 9.40 dB
     - 8.20 dB
     - 10.34 dB
   * - Compression at -18 dBm
     - 0.16 dB
     - 0.13 dB
     - 0.29 dB
   * - Gain and compression at 1.08 V, 105 C
     - 9.48 dB, 0.25 dB
     - 
     - 9.79 dB, 0.32 dB (ff)
