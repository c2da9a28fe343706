Crossings of the supply and temperature ranges
==============================================

The mixer's bias comes from a constant-gm beta multiplier with an rsil
resistor, so the transconductor current rises at hot and with low-resistance
passives. The load drop grows at hot, and the supply sets how much drop fits.
The lock holds three corners (typical, slow_cold, fast_hot) and two own rows at
1.08 V and 105 C. The specification's ranges (1.08 to 1.32 V, -40 to 105 C)
allow other combinations, and passive corners can fall against the transistors.
We ran each block's shortest bench once at six such crossings, outside
signoff, with the lock's three corners beside them from the same tree.

Every figure here is from the schematic (every MOS with junction areas,
estimated wire loads), ngspice 45 with the kit's models, at commit 02307b7
(the circuit of a02a186, narrower switches and transconductor). These are
schematic runs, not extracted ones. ``make -k -j3 crossings`` repeats them and
writes each printed output to ``build/crossings/NAME/``, where NAME is the
crossing in lower case. The commands are listed at the end.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Name
     - Devices
     - Supply
     - Temperature
     - Passives (res, cap, hbt)
     - What it tests
   * - typical
     - tt
     - 1.20 V
     - 27 C
     - typ
     - lock corner, for comparison
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - lock corner, for comparison
   * - fast_hot
     - ff
     - 1.32 V
     - 105 C
     - bcs
     - lock corner, for comparison
   * - X1
     - ss
     - 1.32 V
     - -40 C
     - wcs
     - slow and cold at the high supply
   * - X2
     - ff
     - 1.08 V
     - 105 C
     - bcs
     - fast and hot at the low supply (the own rows' fast_hot case)
   * - X3
     - ff
     - 1.32 V
     - 105 C
     - wcs
     - fast devices against slow passives
   * - X4
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - slow devices against fast passives
   * - X5
     - ff
     - 1.08 V
     - -40 C
     - typ
     - fast devices cold at the low supply, where the constant-gm bias moves the other way
   * - X6
     - ss
     - 1.08 V
     - 105 C
     - wcs
     - slow devices hot at the low supply

The Python benches and ``tools/sim.py`` take the passive corners as
``--res``, ``--cap`` and ``--hbt`` outside signoff. The mixer has no HBT, so
the hbt line is loaded for completeness only.

Whole mixer
-----------

``benches/mixer_tran.py``, RF 2.44 GHz at -40 and -18 dBm, LO 2.43 GHz at
0 dBm, IF 10 MHz, two ngspice sessions. The specification asks for a gain of at
least 6 dB and a compression of at most 1 dB, and the design budgets 8 dB of
gain on the schematic to leave margin for extraction. Power is held at typical
only (at most 6 mW).

.. list-table::
   :header-rows: 1

   * - Case
     - gain_db
     - compression_db
     - power_mw
     - gate_over_emf_db
   * - typical
     - 9.40
     - 0.16
     - 5.34
     - -1.19
   * - slow_cold
     - 8.20
     - 0.13
     - 3.33
     - -1.02
   * - fast_hot
     - 10.34
     - 0.29
     - 8.35
     - -1.38
   * - X1
     - 9.22
     - 0.13
     - 5.10
     - -1.14
   * - X2
     - 9.79
     - 0.32
     - 5.88
     - -1.23
   * - X3
     - 10.98
     - 0.18
     - 6.03
     - -1.12
   * - X4
     - 7.92
     - 0.17
     - 4.69
     - -1.21
   * - X5
     - 8.66
     - 0.13
     - 4.67
     - -1.20
   * - X6
     - 9.40
     - 0.24
     - 3.66
     - -0.96

Gain and compression hold at every crossing. The 8 dB budget holds everywhere
except X4, with 7.92 dB (slow devices against bcs passives). That crossing has
the lowest gain we saw, 0.28 dB under slow_cold, of which about 0.19 dB is the
RF coupler divider, which we take to be the 0.9 x capacitance of the bcs
couplers (gate_over_emf_db -1.21 against -1.02 dB). X3 draws 6.03 mW, which is over the typical limit, but the power row
applies at typical only.

Switch-noise transfer
---------------------

``benches/bias_step.py``, five LO-running sessions: the IF DC shift from a
1 mV step in series with one switch gate (xm_pp), in this mixer and in the
reference mixer. switch_cut_db is printed only when the two mixers' quad-gate LO
amplitudes agree within 0.1 dB. The own row switch_step_cut asks for at least
6 dB and is unmet at the lock's corners already (signoff/pending).

.. list-table::
   :header-rows: 1

   * - Case
     - switch_cut_db
     - switch_shift_uv
     - reference_switch_shift_uv
     - quad_gate_ratio_db
     - bleeder_ratio
   * - typical
     - 3.88
     - -333
     - -521
     - -0.023
     - 0.0000
   * - slow_cold
     - 1.95
     - -318
     - -397
     - -0.059
     - 0.0000
   * - fast_hot
     - 2.65
     - -347
     - -470
     - 0.094
     - 0.0000
   * - X1
     - 3.29
     - -316
     - -461
     - -0.044
     - 0.0000
   * - X2
     - no figure
     - -368
     - -281
     - 0.113
     - 0.0000
   * - X3
     - 1.17
     - -421
     - -482
     - 0.030
     - 0.0000
   * - X4
     - 3.45
     - -276
     - -410
     - -0.038
     - 0.0000
   * - X5
     - 3.53
     - -300
     - -451
     - -0.040
     - 0.0000
   * - X6
     - -1.24
     - -408
     - -353
     - -0.007
     - 0.0000

The cut misses 6 dB at every crossing, as at the lock's corners. Two crossings
are worse than a miss:

- X6 prints -1.24 dB. This mixer's shift (408 uV) is larger than the reference
  mixer's (353 uV), so the bleeder adds to the switch's gate error there.
- X2 prints no switch_cut_db, because the quad-gate LO amplitudes differ by
  0.113 dB. The shifts beside it (368 uV against 281 uV) point the same way as
  at X6.

Both are the crossings at 105 C and 1.08 V, where the conducting switch leaves
saturation at the LO peak (see switch headroom below). The bleeder's own shift
is under the printed resolution everywhere (bleeder_ratio 0.0000 against a
limit of 0.1).

Reference start-up
------------------

``benches/startup.sp`` run by ``tools/sim.py`` with ``ramp_us`` of 1 and 100,
then ``benches/startup.py`` on the run folder. The limit is settle_us of at
most 10 us, and a run that prints nothing is a miss.

.. list-table::
   :header-rows: 1

   * - Case
     - settle_us, 1 us ramp
     - settle_us, 100 us ramp
   * - typical
     - 0.13
     - 2.86
   * - slow_cold
     - 0.15
     - 3.34
   * - fast_hot
     - 0.11
     - 2.30
   * - X1
     - 0.16
     - 3.16
   * - X2
     - 0.10
     - 2.48
   * - X3
     - 0.19
     - 2.28
   * - X4
     - 0.08
     - 3.56
   * - X5
     - 0.11
     - 3.02
   * - X6
     - 0.11
     - 2.98

The reference starts at every crossing, and the slowest case is X4 with the
100 us ramp (3.56 us).

Load buffer
-----------

``benches/load_buffer_ac.sp`` with circuit/load_buffer.sp alone, operating
point lines. Note that the bench drives the loads with its own fixed currents
(0.68 mA a side into out_p and out_n, 55 uA into the sink diode), so it follows
the transistor, resistor and temperature corners but not the constant-gm bias
or the bleeder's share of the load current. Voltages in mV.

.. list-table::
   :header-rows: 1

   * - Case
     - out_cm
     - load_drop
     - if_cm
     - follower_vgs
     - sink_vdsat
     - sink_margin
     - supply_ma
   * - typical
     - 657
     - 543
     - 375
     - 282
     - 137
     - 238
     - 2.08
   * - slow_cold
     - 589
     - 491
     - 242
     - 347
     - 110
     - 133
     - 1.81
   * - fast_hot
     - 739
     - 581
     - 528
     - 211
     - 171
     - 357
     - 2.33
   * - X1
     - 829
     - 491
     - 457
     - 373
     - 110
     - 347
     - 2.10
   * - X2
     - 499
     - 581
     - 315
     - 184
     - 171
     - 144
     - 2.11
   * - X3
     - 551
     - 769
     - 365
     - 186
     - 171
     - 194
     - 2.16
   * - X4
     - 709
     - 371
     - 347
     - 363
     - 110
     - 237
     - 1.95
   * - X5
     - 649
     - 431
     - 367
     - 283
     - 111
     - 256
     - 2.10
   * - X6
     - 311
     - 769
     - 92
     - 219
     - 170
     - -78
     - 1.53

The follower's Vgs stays under the 0.38 V budget at the cold crossings (X1
0.373 V, X4 0.363 V). At X6 the bench's fixed 0.68 mA drops 0.77 V across the
wcs loads at 105 C, and the sink ends in triode (sink_margin -78 mV, if_cm
92 mV). At X3 the same drop leaves 194 mV. In the whole mixer the load carries
less current and the sink keeps 138 mV at X6 (mixer_levels below), so this is a
miss of the block bench with its fixed drive, not of the mixer.

Switch headroom
---------------

``benches/mixer_levels.sp`` at rf_dbm = -18, whole mixer with the LO running,
least values over 100 to 200 ns. switch_margin_min is Vds - Vdsat of xm_pp,
gm_margin_min that of the transconductor's xm_p, sink_margin_min the follower
sink's. Voltages in mV.

.. list-table::
   :header-rows: 1

   * - Case
     - out_cm
     - if_cm
     - lo_cm
     - common_low
     - common_high
     - switch_margin_min
     - gm_margin_min
     - sink_margin_min
   * - typical
     - 940
     - 621
     - 673
     - 207
     - 699
     - -47
     - 22
     - 319
   * - slow_cold
     - 825
     - 457
     - 701
     - 131
     - 564
     - 33
     - -25
     - 207
   * - fast_hot
     - 1049
     - 781
     - 652
     - 290
     - 814
     - -98
     - 71
     - 422
   * - X1
     - 1082
     - 683
     - 725
     - 172
     - 690
     - 146
     - 11
     - 413
   * - X2
     - 761
     - 529
     - 628
     - 239
     - 669
     - -231
     - 23
     - 185
   * - X3
     - 979
     - 739
     - 610
     - 260
     - 754
     - -139
     - 53
     - 376
   * - X4
     - 844
     - 461
     - 733
     - 147
     - 596
     - 35
     - -21
     - 208
   * - X5
     - 829
     - 524
     - 630
     - 165
     - 632
     - -45
     - -10
     - 260
   * - X6
     - 740
     - 462
     - 681
     - 197
     - 607
     - -189
     - 7
     - 138

Note that in these runs switch_margin_min was taken over the whole LO period. At the instant
of the minimum, xm_pp carries no current (its ids in the deck's own
``mixer_levels.txt``), because the other switch of the pair lifts the common
node while xm_pp is off. The printed figure is therefore not the conducting
switch's headroom, and it is negative at typical and fast_hot too. To separate
the two, we ran a scratch copy of the deck once at each case with out_p, out_n
and the common node written out (not kept in the project), and took Vds - Vdsat
only while a switch carries more than a quarter of its peak current. The deck
now does the same itself (``benches/mixer_levels.sp`` after these runs: it
gives 157 mV at typical and -72 mV at X2, as below):

- X2: -72 mV (Vds 191 mV, Vdsat 262 mV), in triode for 28% of its on time.
- X6: -59 mV (Vds 172 mV, Vdsat 231 mV), in triode for 20% of its on time.
- Every other case keeps at least 99 mV (X3), with 157 mV at typical and
  121 mV at slow_cold.

So the conducting switch leaves saturation at the LO peak and the IF trough at
both crossings of 105 C and 1.08 V. At those crossings the constant-gm bias
and the hot mobility raise the load drop, out_cm falls to 0.74 to 0.76 V, and
the LO peak lifts the common node to 0.61 to 0.67 V, while Vdsat of a 30 um
switch at 0.8 to 1.1 mA is 0.23 to 0.26 V. Gain and compression still hold
there (9.79 and 0.32 dB at X2, 9.40 and 0.24 dB at X6).

The transconductor drain misses its budget of Vdsat + 50 mV at its lowest point
in every case but fast_hot (71 mV) and X3 (53 mV), and goes under Vdsat at
slow_cold (-25 mV), X4 (-21 mV) and X5 (-10 mV). The lock corner slow_cold shares
this, so it is not a case of the crossings alone. The follower sink keeps at least 138 mV everywhere (X6).

What held and what did not
--------------------------

- Gain of at least 6 dB, compression of at most 1 dB and start-up within
  10 us held at all six crossings.
- The 8 dB gain budget missed at X4 (7.92 dB).
- The switch-step cut missed 6 dB at every crossing. At X6 it is negative
  (-1.24 dB), and at X2 the bench gives no figure.
- The conducting switch is in triode at the LO peak at X2 and X6.
- The load-buffer bench's sink is in triode at X6 under its fixed drive
  currents. The mixer's own sink keeps 138 mV there.

What was done with each case:

- X6 is now a case of the own rows at 1.08 V and 105 C: their corners take
  slow_cold too (ss devices, wcs passives), beside typical and fast_hot.
- The conducting switch's triode at X2 and X6 is recorded as an unmet headroom
  condition in doc/design_review.rst (case N1). No LO common mode also keeps the
  transconductor's drain margin at slow_cold with the present load drop, and
  the compression rows at 1.08 V and 105 C cover its effect (0.32 dB at most).
- X4's gain of 7.92 dB meets the 6 dB row but not the 8 dB budget kept for the
  extraction. It stands on signoff/pending, because a row there would need a
  corner of its own.
- The switch-step cut figures above were printed before the bench learned to
  withhold the cut when either mixer's transconductor falls under Vdsat + 50 mV
  (design review case N3). With that rule the reference mixer's transconductor,
  in triode at each crossing, withholds the cut at the lock's corners. The
  shifts stand as printed.

Commands
--------

Each command was run once, through ``make -k -j3 crossings``. Every recipe line
runs one ngspice session at a time (bias_step with ``--jobs 1``).

typical::

   .venv/bin/python benches/mixer_tran.py --corner typical --vdd 1.20 --temp 27 --res typ --cap typ --hbt typ --folder build/crossings/typical/mixer_tran > build/crossings/typical/mixer_tran.txt 2>&1
   .venv/bin/python benches/bias_step.py --corner typical --vdd 1.20 --temp 27 --res typ --cap typ --hbt typ --jobs 1 --folder build/crossings/typical/bias_step > build/crossings/typical/bias_step.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner typical --vdd 1.20 --temp 27 --res typ --cap typ --hbt typ --param ramp_us=1 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/typical/startup_1us > build/crossings/typical/startup_1us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/typical/startup_1us 1.20 > build/crossings/typical/startup_1us.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner typical --vdd 1.20 --temp 27 --res typ --cap typ --hbt typ --param ramp_us=100 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/typical/startup_100us > build/crossings/typical/startup_100us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/typical/startup_100us 1.20 > build/crossings/typical/startup_100us.txt 2>&1
   .venv/bin/python tools/sim.py benches/load_buffer_ac.sp --corner typical --vdd 1.20 --temp 27 --res typ --cap typ --hbt typ --cells circuit/load_buffer.sp --folder build/crossings/typical/load_buffer > build/crossings/typical/load_buffer.txt 2>&1
   .venv/bin/python tools/sim.py benches/mixer_levels.sp --corner typical --vdd 1.20 --temp 27 --res typ --cap typ --hbt typ --param rf_dbm=-18 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/typical/mixer_levels > build/crossings/typical/mixer_levels.txt 2>&1

slow_cold::

   .venv/bin/python benches/mixer_tran.py --corner slow_cold --vdd 1.08 --temp -40 --res wcs --cap wcs --hbt wcs --folder build/crossings/slow_cold/mixer_tran > build/crossings/slow_cold/mixer_tran.txt 2>&1
   .venv/bin/python benches/bias_step.py --corner slow_cold --vdd 1.08 --temp -40 --res wcs --cap wcs --hbt wcs --jobs 1 --folder build/crossings/slow_cold/bias_step > build/crossings/slow_cold/bias_step.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner slow_cold --vdd 1.08 --temp -40 --res wcs --cap wcs --hbt wcs --param ramp_us=1 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/slow_cold/startup_1us > build/crossings/slow_cold/startup_1us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/slow_cold/startup_1us 1.08 > build/crossings/slow_cold/startup_1us.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner slow_cold --vdd 1.08 --temp -40 --res wcs --cap wcs --hbt wcs --param ramp_us=100 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/slow_cold/startup_100us > build/crossings/slow_cold/startup_100us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/slow_cold/startup_100us 1.08 > build/crossings/slow_cold/startup_100us.txt 2>&1
   .venv/bin/python tools/sim.py benches/load_buffer_ac.sp --corner slow_cold --vdd 1.08 --temp -40 --res wcs --cap wcs --hbt wcs --cells circuit/load_buffer.sp --folder build/crossings/slow_cold/load_buffer > build/crossings/slow_cold/load_buffer.txt 2>&1
   .venv/bin/python tools/sim.py benches/mixer_levels.sp --corner slow_cold --vdd 1.08 --temp -40 --res wcs --cap wcs --hbt wcs --param rf_dbm=-18 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/slow_cold/mixer_levels > build/crossings/slow_cold/mixer_levels.txt 2>&1

fast_hot::

   .venv/bin/python benches/mixer_tran.py --corner fast_hot --vdd 1.32 --temp 105 --res bcs --cap bcs --hbt bcs --folder build/crossings/fast_hot/mixer_tran > build/crossings/fast_hot/mixer_tran.txt 2>&1
   .venv/bin/python benches/bias_step.py --corner fast_hot --vdd 1.32 --temp 105 --res bcs --cap bcs --hbt bcs --jobs 1 --folder build/crossings/fast_hot/bias_step > build/crossings/fast_hot/bias_step.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner fast_hot --vdd 1.32 --temp 105 --res bcs --cap bcs --hbt bcs --param ramp_us=1 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/fast_hot/startup_1us > build/crossings/fast_hot/startup_1us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/fast_hot/startup_1us 1.32 > build/crossings/fast_hot/startup_1us.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner fast_hot --vdd 1.32 --temp 105 --res bcs --cap bcs --hbt bcs --param ramp_us=100 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/fast_hot/startup_100us > build/crossings/fast_hot/startup_100us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/fast_hot/startup_100us 1.32 > build/crossings/fast_hot/startup_100us.txt 2>&1
   .venv/bin/python tools/sim.py benches/load_buffer_ac.sp --corner fast_hot --vdd 1.32 --temp 105 --res bcs --cap bcs --hbt bcs --cells circuit/load_buffer.sp --folder build/crossings/fast_hot/load_buffer > build/crossings/fast_hot/load_buffer.txt 2>&1
   .venv/bin/python tools/sim.py benches/mixer_levels.sp --corner fast_hot --vdd 1.32 --temp 105 --res bcs --cap bcs --hbt bcs --param rf_dbm=-18 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/fast_hot/mixer_levels > build/crossings/fast_hot/mixer_levels.txt 2>&1

X1::

   .venv/bin/python benches/mixer_tran.py --corner slow_cold --vdd 1.32 --temp -40 --res wcs --cap wcs --hbt wcs --folder build/crossings/x1/mixer_tran > build/crossings/x1/mixer_tran.txt 2>&1
   .venv/bin/python benches/bias_step.py --corner slow_cold --vdd 1.32 --temp -40 --res wcs --cap wcs --hbt wcs --jobs 1 --folder build/crossings/x1/bias_step > build/crossings/x1/bias_step.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner slow_cold --vdd 1.32 --temp -40 --res wcs --cap wcs --hbt wcs --param ramp_us=1 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x1/startup_1us > build/crossings/x1/startup_1us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/x1/startup_1us 1.32 > build/crossings/x1/startup_1us.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner slow_cold --vdd 1.32 --temp -40 --res wcs --cap wcs --hbt wcs --param ramp_us=100 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x1/startup_100us > build/crossings/x1/startup_100us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/x1/startup_100us 1.32 > build/crossings/x1/startup_100us.txt 2>&1
   .venv/bin/python tools/sim.py benches/load_buffer_ac.sp --corner slow_cold --vdd 1.32 --temp -40 --res wcs --cap wcs --hbt wcs --cells circuit/load_buffer.sp --folder build/crossings/x1/load_buffer > build/crossings/x1/load_buffer.txt 2>&1
   .venv/bin/python tools/sim.py benches/mixer_levels.sp --corner slow_cold --vdd 1.32 --temp -40 --res wcs --cap wcs --hbt wcs --param rf_dbm=-18 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x1/mixer_levels > build/crossings/x1/mixer_levels.txt 2>&1

X2::

   .venv/bin/python benches/mixer_tran.py --corner fast_hot --vdd 1.08 --temp 105 --res bcs --cap bcs --hbt bcs --folder build/crossings/x2/mixer_tran > build/crossings/x2/mixer_tran.txt 2>&1
   .venv/bin/python benches/bias_step.py --corner fast_hot --vdd 1.08 --temp 105 --res bcs --cap bcs --hbt bcs --jobs 1 --folder build/crossings/x2/bias_step > build/crossings/x2/bias_step.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner fast_hot --vdd 1.08 --temp 105 --res bcs --cap bcs --hbt bcs --param ramp_us=1 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x2/startup_1us > build/crossings/x2/startup_1us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/x2/startup_1us 1.08 > build/crossings/x2/startup_1us.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner fast_hot --vdd 1.08 --temp 105 --res bcs --cap bcs --hbt bcs --param ramp_us=100 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x2/startup_100us > build/crossings/x2/startup_100us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/x2/startup_100us 1.08 > build/crossings/x2/startup_100us.txt 2>&1
   .venv/bin/python tools/sim.py benches/load_buffer_ac.sp --corner fast_hot --vdd 1.08 --temp 105 --res bcs --cap bcs --hbt bcs --cells circuit/load_buffer.sp --folder build/crossings/x2/load_buffer > build/crossings/x2/load_buffer.txt 2>&1
   .venv/bin/python tools/sim.py benches/mixer_levels.sp --corner fast_hot --vdd 1.08 --temp 105 --res bcs --cap bcs --hbt bcs --param rf_dbm=-18 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x2/mixer_levels > build/crossings/x2/mixer_levels.txt 2>&1

X3::

   .venv/bin/python benches/mixer_tran.py --corner fast_hot --vdd 1.32 --temp 105 --res wcs --cap wcs --hbt wcs --folder build/crossings/x3/mixer_tran > build/crossings/x3/mixer_tran.txt 2>&1
   .venv/bin/python benches/bias_step.py --corner fast_hot --vdd 1.32 --temp 105 --res wcs --cap wcs --hbt wcs --jobs 1 --folder build/crossings/x3/bias_step > build/crossings/x3/bias_step.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner fast_hot --vdd 1.32 --temp 105 --res wcs --cap wcs --hbt wcs --param ramp_us=1 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x3/startup_1us > build/crossings/x3/startup_1us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/x3/startup_1us 1.32 > build/crossings/x3/startup_1us.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner fast_hot --vdd 1.32 --temp 105 --res wcs --cap wcs --hbt wcs --param ramp_us=100 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x3/startup_100us > build/crossings/x3/startup_100us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/x3/startup_100us 1.32 > build/crossings/x3/startup_100us.txt 2>&1
   .venv/bin/python tools/sim.py benches/load_buffer_ac.sp --corner fast_hot --vdd 1.32 --temp 105 --res wcs --cap wcs --hbt wcs --cells circuit/load_buffer.sp --folder build/crossings/x3/load_buffer > build/crossings/x3/load_buffer.txt 2>&1
   .venv/bin/python tools/sim.py benches/mixer_levels.sp --corner fast_hot --vdd 1.32 --temp 105 --res wcs --cap wcs --hbt wcs --param rf_dbm=-18 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x3/mixer_levels > build/crossings/x3/mixer_levels.txt 2>&1

X4::

   .venv/bin/python benches/mixer_tran.py --corner slow_cold --vdd 1.08 --temp -40 --res bcs --cap bcs --hbt bcs --folder build/crossings/x4/mixer_tran > build/crossings/x4/mixer_tran.txt 2>&1
   .venv/bin/python benches/bias_step.py --corner slow_cold --vdd 1.08 --temp -40 --res bcs --cap bcs --hbt bcs --jobs 1 --folder build/crossings/x4/bias_step > build/crossings/x4/bias_step.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner slow_cold --vdd 1.08 --temp -40 --res bcs --cap bcs --hbt bcs --param ramp_us=1 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x4/startup_1us > build/crossings/x4/startup_1us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/x4/startup_1us 1.08 > build/crossings/x4/startup_1us.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner slow_cold --vdd 1.08 --temp -40 --res bcs --cap bcs --hbt bcs --param ramp_us=100 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x4/startup_100us > build/crossings/x4/startup_100us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/x4/startup_100us 1.08 > build/crossings/x4/startup_100us.txt 2>&1
   .venv/bin/python tools/sim.py benches/load_buffer_ac.sp --corner slow_cold --vdd 1.08 --temp -40 --res bcs --cap bcs --hbt bcs --cells circuit/load_buffer.sp --folder build/crossings/x4/load_buffer > build/crossings/x4/load_buffer.txt 2>&1
   .venv/bin/python tools/sim.py benches/mixer_levels.sp --corner slow_cold --vdd 1.08 --temp -40 --res bcs --cap bcs --hbt bcs --param rf_dbm=-18 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x4/mixer_levels > build/crossings/x4/mixer_levels.txt 2>&1

X5::

   .venv/bin/python benches/mixer_tran.py --corner fast_hot --vdd 1.08 --temp -40 --res typ --cap typ --hbt typ --folder build/crossings/x5/mixer_tran > build/crossings/x5/mixer_tran.txt 2>&1
   .venv/bin/python benches/bias_step.py --corner fast_hot --vdd 1.08 --temp -40 --res typ --cap typ --hbt typ --jobs 1 --folder build/crossings/x5/bias_step > build/crossings/x5/bias_step.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner fast_hot --vdd 1.08 --temp -40 --res typ --cap typ --hbt typ --param ramp_us=1 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x5/startup_1us > build/crossings/x5/startup_1us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/x5/startup_1us 1.08 > build/crossings/x5/startup_1us.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner fast_hot --vdd 1.08 --temp -40 --res typ --cap typ --hbt typ --param ramp_us=100 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x5/startup_100us > build/crossings/x5/startup_100us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/x5/startup_100us 1.08 > build/crossings/x5/startup_100us.txt 2>&1
   .venv/bin/python tools/sim.py benches/load_buffer_ac.sp --corner fast_hot --vdd 1.08 --temp -40 --res typ --cap typ --hbt typ --cells circuit/load_buffer.sp --folder build/crossings/x5/load_buffer > build/crossings/x5/load_buffer.txt 2>&1
   .venv/bin/python tools/sim.py benches/mixer_levels.sp --corner fast_hot --vdd 1.08 --temp -40 --res typ --cap typ --hbt typ --param rf_dbm=-18 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x5/mixer_levels > build/crossings/x5/mixer_levels.txt 2>&1

X6::

   .venv/bin/python benches/mixer_tran.py --corner slow_cold --vdd 1.08 --temp 105 --res wcs --cap wcs --hbt wcs --folder build/crossings/x6/mixer_tran > build/crossings/x6/mixer_tran.txt 2>&1
   .venv/bin/python benches/bias_step.py --corner slow_cold --vdd 1.08 --temp 105 --res wcs --cap wcs --hbt wcs --jobs 1 --folder build/crossings/x6/bias_step > build/crossings/x6/bias_step.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner slow_cold --vdd 1.08 --temp 105 --res wcs --cap wcs --hbt wcs --param ramp_us=1 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x6/startup_1us > build/crossings/x6/startup_1us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/x6/startup_1us 1.08 > build/crossings/x6/startup_1us.txt 2>&1
   .venv/bin/python tools/sim.py benches/startup.sp --corner slow_cold --vdd 1.08 --temp 105 --res wcs --cap wcs --hbt wcs --param ramp_us=100 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x6/startup_100us > build/crossings/x6/startup_100us.log 2>&1
   .venv/bin/python benches/startup.py build/crossings/x6/startup_100us 1.08 > build/crossings/x6/startup_100us.txt 2>&1
   .venv/bin/python tools/sim.py benches/load_buffer_ac.sp --corner slow_cold --vdd 1.08 --temp 105 --res wcs --cap wcs --hbt wcs --cells circuit/load_buffer.sp --folder build/crossings/x6/load_buffer > build/crossings/x6/load_buffer.txt 2>&1
   .venv/bin/python tools/sim.py benches/mixer_levels.sp --corner slow_cold --vdd 1.08 --temp 105 --res wcs --cap wcs --hbt wcs --param rf_dbm=-18 --cells circuit/coupler.sp circuit/transconductor.sp circuit/switch_quad.sp circuit/bleeder.sp circuit/load_buffer.sp circuit/reference.sp --folder build/crossings/x6/mixer_levels > build/crossings/x6/mixer_levels.txt 2>&1
