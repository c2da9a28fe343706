allquiet-mixer datasheet
========================

allquiet-mixer is a 2.4 GHz double-balanced active down-conversion mixer,
delivered as hard IP for the direct-conversion receiver of an industrial
wireless-sensor chip. It is built on IHP SG13G2 with the 1.2 V MOS, rsil
resistors and cap_cmim capacitors, and converts RF at 2.44 GHz with an LO at
2.43 GHz to a differential IF at 10 MHz. The signal path is a Gilbert cell made
of a pseudo-differential common-source transconductor, an NMOS switching quad,
rsil loads with NMOS source followers as the IF buffer, and a constant-gm beta
multiplier with start-up as the bias reference. The RF and LO reach their gates
through on-chip cap_cmim and rsil couplers.

A switch pair passes its own flicker noise to IF only while it commutates, in
proportion to the current that it carries through the LO crossing. We take that
current away with dynamic current bleeding. One series pair of PMOS hangs from
vdd, its top gate on the positive LO phase and its bottom gate on the negative
one, each through its own 3.75 pF coupler. The pair conducts only while both
gates sit near the LO common mode, that is around each crossing, and is sized
for 2.2 mA there. A PMOS splitter pair with a DC gate bias shares the pulse
equally between the two common nodes (common_p and common_n). The pulse is
meant to stay above 0.8 of the transconductor current across the quad's
commutation window, so the switches carry almost none of it while they change
state. doc/bleed_pulse.png shows this on the schematic at typical
(benches/mixer_levels.sp, drawn by tools/plot_pulse.py). Because one pair feeds
both common nodes, an error in the timing or size of the pulse reaches both
switch pairs alike and leaves the double-balanced quad as common mode.

The bleeder removes the direct switching noise only. A slow gate error of a
switch also steps its common node at every commutation, and the charge of the
node's capacitance reaches IF with the same sign each time. The core was
resized for a small common node (doc/switch_noise.rst), but the behavioural
model still puts the switch-noise cut at 100 kHz well under the 6 dB that the
specification asks (0.40 dB at fast_hot), and after three recorded
attempts the row is out of reach, printed and unmet on signoff/pending. The
model's noise figure (7.11 dB DSB at worst) and flicker corner (0.19 MHz at
worst) meet their rows with a wide margin.

The IP runs from one supply of 1.08 to 1.32 V over -40 to 105 C. One static
input, en, switches it off for a duty-cycled receiver (section Power-down
mode). Its bias is constant-gm with an rsil resistor, so gm·RL tracks over
process, resistor corner and temperature, while the load drop grows at hot. The
load drop was therefore sized at 105 C and 1.08 V.

Block diagram
-------------

.. image:: plots/block_diagram.png
   :alt: Block diagram of allquiet_mixer

The diagram is a generated file, made by
``.venv/bin/python tools/plot_block_diagram.py doc/plots/block_diagram.png``.
The script draws it by hand, not from the netlist, so a change of
circuit/mixer.sp must be carried into it. Solid lines are signals and dashed
lines are bias. The drawn core (circuit/core.sp) contains the transconductor,
the quad and the bleeder. The couplers stay outside it, so that the model can
freeze the LO through their bias pins.

Sizes below are those of the netlists. The currents are the values that each
block was sized for at typical from the gm/ID tables, as the netlists note
them. Simulated figures are under Results.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Sized for, typical
   * - transconductor
     - 2 NMOS, 80/0.13 um, common source, 1:10 replica
     - 0.85 mA a side
   * - switch_quad
     - 4 NMOS, 30/0.13 um, with a replica on a 0.10 V rsil level that sets
       the LO common mode
     - 0.85 mA in a conducting switch
   * - bleeder
     - series PMOS pair of 135/0.13 um, PMOS splitter pair of 20/0.13 um,
       replica of one finger
     - 2.2 mA at the crossing
   * - load_buffer
     - rsil loads of 800 ohm with 2 pF cap_cmim to vdd, NMOS followers of
       1400/1 um on 700/1 um sinks
     - 1.1 mA a follower
   * - reference
     - constant-gm beta multiplier with an rsil resistor and start-up,
       outputs bias_gm, bias_lo, bias_bleed (sinking) and bias_follower
     - 10 uA a branch, 85, 40, 40 and 55 uA out
   * - couplers
     - cap_cmim in series and rsil to a bias net, 2.2 pF and 5 kohm for RF,
       0.6 pF for the quad, 3.75 pF for the bleeder
     -

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - supply
     - ground
   * - rf_p, rf_n
     - input
     - RF, 100 ohm differential source, AC coupled on chip, no termination
   * - lo_p, lo_n
     - input
     - LO sine, 0 dBm available from 100 ohm differential, AC coupled on chip
   * - if_p, if_n
     - output
     - IF, differential, into 1 kohm in parallel with 1 pF, no DC into the
       load. With en low, between vss and the on-state level, settling
       toward vss through the sinks' leakage
   * - en
     - input
     - static CMOS level from vdd, high = on. A weak pull-down inside the IP
       turns a floating pin off. It draws 0.8 uA from the driver when high
       (typical, .op of the pull-down alone)

Operating conditions
--------------------

Gain is the voltage conversion gain from the source's open-circuit RF voltage
to the differential IF voltage. A power in dBm refers to 100 ohm differential.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply (vdd)
     - 1.08 to 1.32 V, one domain
   * - Temperature
     - -40 to 105 C
   * - LO
     - sine at 2.43 GHz, 0 dBm available from 100 ohm differential
       (0.89 V peak differential, open circuit)
   * - RF
     - 2.44 GHz from 100 ohm differential
   * - IF
     - 10 MHz, load 1 kohm in parallel with 1 pF between if_p and if_n
   * - Corner typical
     - tt, 1.20 V, 27 C, typical passives
   * - Corner slow_cold
     - ss, 1.08 V, -40 C, wcs passives
   * - Corner fast_hot
     - ff, 1.32 V, 105 C, bcs passives

Results
-------

Each row is held at the worst of its corners, all three unless the row names
one. Every figure comes from .ci/run in a clean clone at commit 1fb9dcf
(written CI 1fb9dcf below), which runs ``signoff run`` on
signoff/allquiet.toml, core.toml, load_buffer.toml, reference.toml and
top.toml. "Extracted leaves" means signoff/allquiet.toml, where the core
(transconductor, quad, bleeder), the load and buffer and the reference are
simulated as extracted from their layouts, capacitance only, and the couplers
and the top level from their schematics. "Whole extraction" is
signoff/top.toml, the whole drawn mixer extracted. A block's own row is
judged on that block's extraction. The offset row is held on the schematic of
every block, the core's too, as the specification states. Figures of the
model are estimates, because ngspice has no periodic noise analysis. The
model weights .noise results taken at frozen LO phases of the same netlist as
a periodically time-varying system (doc/model.rst). Rows marked own are the
project's, beyond the specification. The power-down rows are in the section
Power-down mode.

.. list-table::
   :header-rows: 1
   :widths: 24 12 11 17 10 10 16

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
     - Run
     - Status
   * - Conversion gain, typical alone (function_typical)
     - at least 6 dB
     - 9.07 dB
     - typical
     - extracted leaves
     - CI 1fb9dcf
     - met
   * - Conversion gain at RF 2.44 GHz, IF 10 MHz, LO 0 dBm (conversion_gain)
     - at least 6 dB
     - 7.78 dB
     - slow_cold
     - extracted leaves
     - CI 1fb9dcf
     - met
   * - Whole mixer's conversion gain, signoff/top.toml (top_gain)
     - at least 6 dB
     - 7.57 dB
     - slow_cold
     - whole extraction
     - CI 1fb9dcf
     - met
   * - LO at the RF pins into the source's 100 ohm, LO at 0 dBm, RF at rest, signoff/top.toml (lo_leakage_rf, own)
     - at most -60 dBm
     - -76.3 dBm
     - slow_cold
     - whole extraction
     - CI 1fb9dcf
     - met
   * - IF offset of the drawn mixer without mismatch, LO at 0 dBm, RF at rest, signoff/top.toml (offset_drawn, own)
     - magnitude at most 3 mV
     - -0.285 mV
     - fast_hot
     - whole extraction
     - CI 1fb9dcf
     - met
   * - DSB noise figure at 10 MHz IF (noise_figure)
     - at most 14 dB
     - 7.12 dB
     - fast_hot
     - model, extracted leaves
     - CI 1fb9dcf
     - met
   * - Flicker corner (flicker_corner)
     - at most 5 MHz
     - 0.21 MHz
     - slow_cold
     - model, extracted leaves
     - CI 1fb9dcf
     - met
   * - Flicker corner, stretch (flicker_corner_stretch)
     - at most 1 MHz
     - 0.21 MHz
     - slow_cold
     - model, extracted leaves
     - CI 1fb9dcf
     - stretch, met, gates nothing
   * - Switch noise at 100 kHz IF under the reference mixer's (switch_noise)
     - at least 6 dB
     - 0.18 dB
     - fast_hot
     - model, extracted leaves
     - CI 1fb9dcf
     - out of reach, pending
   * - Compression at -18 dBm input (compression)
     - at most 1 dB
     - 0.25 dB
     - fast_hot
     - extracted leaves
     - CI 1fb9dcf
     - met
   * - IF offset, 3 sigma of 30 samples, untrimmed (offset)
     - at most 30 mV
     - 6.83 mV
     - fast_hot
     - schematic
     - CI 1fb9dcf
     - met
   * - Power, LO drive excluded (power)
     - at most 6 mW
     - 5.31 mW
     - typical
     - extracted leaves
     - CI 1fb9dcf
     - met
   * - Start-up settling, 1 and 100 us ramps at -40 and 105 C (startup)
     - at most 10 us
     - 3.3 us
     - slow_cold, -40 C, 100 us ramp
     - extracted leaves
     - CI 1fb9dcf
     - met
   * - Reference start-up alone, signoff/reference.toml (reference_startup)
     - at most 10 us
     - 2.7 us
     - slow_cold, -40 C, 100 us ramp
     - extracted reference
     - CI 1fb9dcf
     - met
   * - IF buffer gain at 10 MHz, signoff/load_buffer.toml (buffer_gain)
     - at least -3 dB
     - -1.90 dB
     - fast_hot
     - extracted load and buffer
     - CI 1fb9dcf
     - met
   * - Model gain less the transistors' (model_agreement)
     - within 1 dB
     - 0.37 dB
     - slow_cold
     - model, extracted leaves
     - CI 1fb9dcf
     - met
   * - Core gain, signoff/core.toml (core_gain, own)
     - at least 6 dB
     - 7.81 dB
     - slow_cold
     - extracted core
     - CI 1fb9dcf
     - met
   * - Conversion gain at 1.08 V and 105 C (conversion_gain_hot_low_supply, own)
     - at least 6 dB
     - 8.80 dB
     - 1.08 V, 105 C, worst of tt, ss and ff
     - extracted leaves
     - CI 1fb9dcf
     - met
   * - Compression at 1.08 V and 105 C (compression_hot_low_supply, own)
     - at most 1 dB
     - 0.31 dB
     - 1.08 V, 105 C, worst of tt, ss and ff
     - extracted leaves
     - CI 1fb9dcf
     - met
   * - Switch-step cut (switch_step_cut, own)
     - at least 6 dB
     - 0.83 dB
     - fast_hot
     - model's transients, extracted leaves
     - CI 1fb9dcf
     - out of reach, pending
   * - Bleeder step over switch step (bleeder_step_ratio, own)
     - at most 0.1
     - 0.0017
     - fast_hot
     - model's transients, extracted leaves
     - CI 1fb9dcf
     - met
   * - Residual quad current at the crossings (crossing_current, own)
     - at most 0.2
     - 0.113
     - slow_cold
     - model's transients, extracted leaves
     - CI 1fb9dcf
     - met

The whole extraction reads 0.20 to 0.39 dB under the extracted leaves with
the schematic top: top_gain is 8.76, 7.57 and 9.67 dB and the conversion gain
9.07, 7.78 and 10.07 dB at typical, slow_cold and fast_hot (CI 1fb9dcf).
Every folded rsil is written in its schematic as its drawn segments, so the
drawn reference's currents agree with its schematic's, and the power at
typical is 5.31 mW on the extracted leaves and 5.33 mW on the whole
extraction, against 5.10 and 5.12 mW at f05481e, when the drawn reference's
resistor read 3.45% high.

Receiver figures of the whole extraction, from one LO-only session (LO at
0 dBm, RF source at rest with its 100 ohm, bench top_lo_only, CI 1fb9dcf):

========= ================= ============= ============== ===============
corner    LO at RF pins     IF offset     IF LO line     IF 2LO line
          (dBm, own row     (mV, own row  (uV peak,      (uV peak,
          at most -60)      within 3)     printed)       printed)
========= ================= ============= ============== ===============
typical   -76.6             -0.255        302            2.8
slow_cold -76.3             -0.219        287            2.9
fast_hot  -77.0             -0.285        315            2.6
========= ================= ============= ============== ===============

IIP2 on the schematic at typical over 30 fixed-seed mismatch samples, from
two tones at 2.46 and 2.47 GHz (IM2 at 10 MHz), is 44.1 dBm at the median
and 28.6 dBm at the worst sample (``make iip2`` at commit 55850a6,
doc/sweeps/iip2.rst). Six samples miss the 2:1 slope check where their IM2
is within the simulator's numerical noise, so a figure above about 45 dBm is
not resolved (signoff/pending).

The model's own offset estimate, from threshold mismatch of the input side
alone, is 4.5 to 4.9 mV (CI 1fb9dcf), a lower bound. The switch-noise cut reads 1.92, 0.77 and 0.18 dB
at typical, slow_cold and fast_hot and the switch-step cut 2.73, 1.38 and 0.83 dB. Both are
upper bounds, because the reference mixer's transconductor falls under
Vdsat + 50 mV at each crossing, and both rows are out of reach after three
recorded attempts on the core (doc/switch_noise.rst, doc/attempts).

The crossings of the supply and temperature ranges that the lock's corners do
not cover were run once on the schematic at commit 02307b7
(doc/crossings.rst). Gain and compression held at each of them, and the lowest
gain was 7.92 dB, with ss devices and bcs passives at 1.08 V and -40 C.

Power-down mode
---------------

With en low the reference parks its core's gate lines at the off rails, cuts its start-up and
parks every bias output at the rail that turns its replica off. Pass gates cut the quad and
bleeder couplers' bias from the core's bias lines, and two long PMOS diodes hold each near
vdd/2, so the LO can keep running for another block. Two short-channel PMOS headers cut the
loads and the followers from vdd. doc/power_down.rst gives the design and its recorded
attempts at the terminal-voltage rows. The rows below are the project's own, from the
clean-clone CI run at commit 1fb9dcf, with the core, the load and buffer and the reference
extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Status
   * - Supply current with en low, LO at rest (off_current, off_current_hot)
     - 1 uA at typical, 10 uA
     - 0.440 uA
     - 0.273 uA
     - 4.59 uA
     - met
   * - Supply current with en low, LO at 0 dBm
     - 1 uA at typical, 10 uA
     - 0.445 uA
     - 0.273 uA
     - 4.60 uA
     - met
   * - Supply current 5 us after en crosses vdd/2, LO at rest, at -40 / 105 C
       (off_entry)
     - at most 10 uA
     - 0.54 / 1.57 uA
     - 0.35 / 0.60 uA
     - 0.85 / 4.67 uA
     - met
   * - Largest terminal voltage, on, RF at -18 dBm (terminal_voltage)
     - at most 1.32 V
     - 1.297 V
     - 1.307 V
     - 1.320 V
     - met
   * - Largest terminal voltage, en low, LO at 0 dBm (terminal_voltage_off)
     - at most 1.32 V
     - 1.200 V
     - 1.080 V
     - 1.320 V
     - met
   * - Largest terminal voltage over 300 ns entering off, LO at 0 dBm
       (terminal_voltage_entry)
     - at most 1.32 V
     - 1.300 V
     - 1.310 V
     - 1.3224 V
     - unmet at fast_hot after three attempts, pending
   * - Largest terminal voltage less the supply, en low, LO at 0 dBm
       (off_overstress)
     - at most 0 mV
     - +0.018 mV
     - +0.013 mV
     - 0 mV
     - unmet after three attempts, pending
   * - Wake-up from en crossing vdd/2, LO off, at -40 / 105 C (wakeup)
     - at most 5 us
     - 0.92 / 1.11 us
     - 1.50 / 1.74 us
     - 0.58 / 0.72 us
     - met

The excess of off_overstress is LO ripple of a few hundredths of a mV on the reference's parked
bias_gm line. Entering off at fast_hot, bias_follower undershoots vss by 2.4 mV about 100 ns
after en crosses vdd/2, so that row misses by 2.4 mV (doc/power_down.rst, doc/failures.rst).
Both stand on signoff/pending. No kit device sees more than 1.32 V on or off, but waking or
powering up with the LO running fails that rule. Wake-up is slower than on the schematic leaves
(0.23 to 0.71 us at CI fccf22c); the caps that the drawn reference gained on its start-up gate
and coupler bias lines (doc/failures.rst, drawn leaves in the models configuration) are the
likely cause, which no run has separated.

On the present circuit the gain is not within 1 dB 0.1 us after en rises (failing): the IF
output returns only once the reference has started, which the 1.2 pF on its start-up gate delays.

Curves
------

.. figure:: plots/gain_lo_power.png
   :alt: Conversion gain against LO power

   Conversion gain against available LO power at the three corners, from
   transient runs of the whole mixer with the core as extracted (``make
   sweep-lo``, tools/sweeps.py, whose table doc/sweeps/gain_lo_power.rst names
   the commit), drawn by tools/plot_sweeps.py.

The gain falls under 6 dB at every corner by an LO of -4 dBm, so the mixer
has about 2 dB of margin on LO drive under the nominal 0 dBm. Over supply and
temperature (tt devices, doc/sweeps/gain_supply_temperature.rst) the gain
stays between 7.92 and 9.88 dB, and the supply power rises to 6.6 mW at
1.32 V and 105 C, which the power row, held at typical, does not cover.

.. figure:: plots/gain_rf_power.png
   :alt: Conversion gain against RF input power

   Conversion gain against available RF input power at typical and
   slow_cold, from transient runs of the whole mixer with the core as
   extracted (``make sweep-rf``, tools/sweeps.py, whose table
   doc/sweeps/gain_rf_power.rst names the commit), drawn by
   tools/plot_sweeps.py.

.. figure:: plots/noise_if.png
   :alt: Output noise and noise figure against IF

   Output noise density, its white floor and DSB noise figure against IF at
   typical on the extracted core, a model estimate (``make model-sweeps``,
   tools/model_sweeps.py with benches/model.py, table
   doc/sweeps/model_noise_if.rst), drawn by tools/plot_model.py.

.. figure:: core_layout.png
   :alt: Drawn core

   The drawn core, 79.1 x 204.5 um (16,190 um2 in signoff run
   signoff/core.toml at CI 1fb9dcf), drawn by tools/plot_layout.py from the
   GDS that layout/core.py writes (make layout-plot).

.. figure:: mixer_layout.png
   :alt: Whole drawn mixer

   The whole mixer, 540.6 x 542.6 um (293,308 um2 in signoff run
   signoff/top.toml at CI 1fb9dcf): the core at the bottom between the
   coupler columns, the load and buffer and the reference above it, RF pins
   at the bottom, LO at the top, IF at the left, vdd, vss and en at the right
   (doc/mixer_layout.rst). Drawn by tools/plot_layout.py from the GDS that
   layout/mixer.py writes (make layout-plot).

Changes from the published 0.13 um design
-----------------------------------------

The technique follows the 2.4 GHz mixer of the master's thesis
*Single-Supply-Voltage PHEMT LNAs and Direct-Conversion Mixers with Flicker
Noise Improvement for WLAN Applications* (Institute of Communication
Engineering, National Chiao Tung University, 2009), Section 4.2, "2.4 GHz
Gilbert down-converter (CS) with dynamic LO-stage bias current bleeding". That
mixer was built in 0.13 um bulk CMOS for a 1.2 V supply (Table 7 of the
thesis). Ours must hold every row from 1.08 to 1.32 V and from -40 to 105 C,
with only resistors and capacitors as passives. We made the following changes.

Transconductor without a tail source
   Each side of the transconductor is a common-source NMOS (80/0.13 um) whose
   DC current is set by a 1:10 replica, with no tail device under the pair.
   That frees one saturation voltage under the common nodes, which sit at only
   0.47 to 0.64 V at the crossing (schematic, benches/mixer_op.sp at commit
   a02a186, doc/switch_noise.rst). A cascode on the transconductor, tried for
   switch noise, went into triode at fast_hot and was dropped, because at 1.08
   to 1.32 V the common node cannot hold two saturation voltages and the
   switch's headroom at every corner.

Long-channel followers and bias devices
   The kit's NMOS threshold falls from 0.50 V at L = 0.13 um to 0.20 V at L =
   10 um (PMOS -0.47 and -0.36 V, the kit's process specification). Only the
   transconductor, the switches and the bleeder, which work at 2.44 GHz, stay
   at L = 0.13 um. The IF followers are 1400/1 um on 700/1 um sinks, and the
   reference uses L = 0.5 to 2 um, with 10 um for the start-up pull-up. The
   follower's Vgs at slow_cold is 0.37 V against a budget of 0.38 V (schematic,
   benches/mixer_levels.sp at slow_cold, doc/design_review.rst). A 100/0.5 um
   follower needed 0.52 V there (schematic, doc/failures.rst). The published
   design used a common-source output buffer biased by resistors, to keep the
   buffer's flicker noise out of its measurement (thesis Section 4.2.1). Ours
   is the source follower that the specification asks for, and its noise enters
   the model at IF.

Load drop sized at 105 C and 1.08 V
   The constant-gm reference keeps gm·RL steady, but the load drop then scales
   as 1/(mobility·R). Mobility falls at hot faster than the rsil resistance
   rises (3100 ppm/K in the kit's process specification), so the drop grows by
   roughly a third from 27 to 105 C, where the supply may be 1.08 V. The loads
   are 800 ohm, and the quad's LO common mode comes from a switch replica
   standing on a 0.10 V rsil level, low enough for that crossing. The own rows
   at 1.08 V and 105 C hold gain at 9.01 dB and compression at 0.30 dB at worst
   (extracted, CI 98990d3). The conducting switch still leaves saturation at
   the LO peak there, by 72 mV with ff devices (schematic,
   benches/mixer_levels.sp, doc/crossings.rst), and that condition stands on
   signoff/pending.

Bleeder driven by the LO, shared through a splitter
   The published bleeder (thesis Section 4.2.1 and its Figure 4.15) senses the
   ripple of the switching stage's common-source node, a full-wave rectified
   wave at twice the LO frequency. The ripple and the overdrive of two PMOS
   set the drain voltage of a third, a latch-type switch that is off at the
   ripple's peak and injects current at its trough. Its PMOS must be fast
   enough for twice the LO frequency, and because the latch offers no virtual
   ground at RF, a resonant inductor is placed between the two common-source
   nodes. The thesis expects dynamic bleeding to cut the flicker corner
   without costing gain or linearity, at the price of a large LO power, and
   reports that the effect was not observed before the circuit failed (Section
   4.2.4).

   We drive the series PMOS pair straight from the LO through its own
   couplers. Its timing then comes from the LO crossing itself rather than
   from the common node, whose level and swing move with the load drop, the LO
   common mode and the corner, all of which had to be set for the 1.08 V,
   105 C crossing. The pulse is made from the same 0 dBm of available LO that
   drives the quad. The splitter's DC-biased PMOS keep common_p and common_n
   apart at RF without an inductor, which the kit does not model. One pair
   serves both nodes, so its own noise leaves the double-balanced quad as
   common mode. The thesis draws the same conclusion about its bleeders in
   Chapter 5. The bleeder's own IF shift is 3e-4 of a switch's (own row
   bleeder_step_ratio, extracted, CI 98990d3).

Core resized for switch noise
   The first core had 120 um switches, a 140 um transconductor, 35 um splitters
   and 3 pF quad couplers. Its switch-step cut was 0.79 dB at typical
   (schematic, commit 6b2cccf, doc/switch_noise.rst), because the common-node
   capacitance passes a switch's gate error to IF as charge, which the bleeder
   does not remove. The thesis's analysis of indirect switching noise (Section
   3.1.3) points at the same node, where wider switches add capacitance faster
   than they lower their own noise. After three recorded attempts the core
   keeps 30 um switches, an 80 um transconductor, 20 um splitters and 0.6 pF
   quad couplers. Its cut rose to 3.88 dB at typical, 1.95 dB at slow_cold and
   2.65 dB at fast_hot (schematic at commit a02a186, signoff sim bias_step).
   Those cuts were printed with the reference mixer's transconductor in triode
   at each crossing. With the reference's LO common mode raised 0.1 V on a copy
   of the schematic they read 2.78, 1.97 and -0.64 dB, and the bench now
   withheld the cut in that state. The cut is now printed under the same rule
   as the switch-noise cut (an upper bound under 6 dB is printed), from the
   model's LO-running transients, and both rows are out of reach and stay
   unmet on signoff/pending.

Comparison with the published design
------------------------------------

The published figures are typed in from Table 7 of the thesis, which gives a
pre-layout simulation and two measurements. Its on-wafer measurement was made
at RF 1.01 GHz. Table 7 states neither its gain definition nor its IF load,
and does not say whether its noise figure is single- or double-sideband, so
the gain and noise rows compare in magnitude only. Our gain is a voltage gain
referred to the source's open-circuit voltage, into an RF input with no
termination.

.. list-table::
   :header-rows: 1
   :widths: 16 15 15 15 39

   * - Quantity
     - Published, simulation
     - Published, on wafer
     - Published, on board
     - allquiet-mixer
   * - Technology
     - 0.13 um bulk CMOS
     - 0.13 um bulk CMOS
     - 0.13 um bulk CMOS
     - IHP SG13G2, 1.2 V MOS
   * - Supply
     - 1.2 V
     - 1.2 V
     - 1.2 V
     - 1.08 to 1.32 V
   * - RF, LO, IF
     - 2.4, 2.39, 0.01 GHz
     - 1.01, 1, 0.01 GHz
     - 2.4, 2.39, 0.01 GHz
     - 2.44, 2.43, 0.01 GHz
   * - LO power
     - not given
     - not given
     - not given
     - 0 dBm available from 100 ohm differential
   * - Conversion gain
     - 3.8 dB
     - 5 dB
     - 6 dB
     - 7.78 dB at slow_cold, 9.07 dB at typical (extracted leaves, CI
       1fb9dcf); 7.57 and 8.76 dB on the whole extraction (top_gain)
   * - Noise figure at 10 MHz IF
     - 15.3 dB
     - not given
     - 13.4 dB
     - 7.12 dB DSB at fast_hot, 6.40 dB at typical (model, extracted leaves,
       CI 1fb9dcf)
   * - White-noise figure
     - 13.8 dB
     - 12 dB
     - 12.8 dB
     - not printed
   * - Flicker corner
     - not given
     - not given
     - 4 MHz (Chapter 5, not in Table 7)
     - 0.21 MHz at slow_cold (model, extracted leaves, CI 1fb9dcf)
   * - Switch-noise cut at 100 kHz IF
     - not given
     - not observed (Section 4.2.4)
     - not given
     - 1.92 dB at typical, 0.77 dB at slow_cold and 0.18 dB at fast_hot
       (model, extracted leaves, CI 1fb9dcf), against the specification's
       6 dB; out of reach, see below
   * - Input 1 dB compression
     - -12 dBm
     - -16 dBm
     - not given
     - -11.0 dBm at typical, -11.2 dBm at slow_cold (extracted core, make
       sweep-rf, doc/sweeps/gain_rf_power.rst); 0.25 dB of compression at
       -18 dBm at fast_hot (extracted leaves, CI 1fb9dcf)
   * - IIP3
     - 2 dBm
     - not given
     - not given
     - -3.0 dBm at typical (extracted, two-tone transients at -30 dBm a
       tone, ``make two-tone``, doc/sweeps/iip3.rst, whose third-order line
       at 5 MHz is also the IM2 line, signoff/pending); the model gives none
       (doc/design_review.rst, case M1)
   * - IIP2
     - not given
     - not given
     - not given
     - 44.1 dBm median, 28.6 dBm at the worst of 30 mismatch samples
       (schematic, typical, ``make iip2`` at 55850a6, doc/sweeps/iip2.rst)
   * - Power
     - 17.4 mW
     - 14.4 mW
     - 14.4 mW
     - 5.31 mW at typical, LO drive excluded (extracted leaves, CI 1fb9dcf)
   * - Area
     - 0.85 x 0.89 mm2, chip
     - 0.85 x 0.89 mm2, chip
     - 0.85 x 0.89 mm2, chip
     - 540.6 x 542.6 um (0.29 mm2), the whole drawn mixer without pads
       (layout, signoff run signoff/top.toml at CI 1fb9dcf); the core
       16,190 um2, the load and buffer 74,866 um2 and the reference
       31,604 um2

Switch noise against the literature
   The switch-noise row asks for a cut of at least 6 dB at 100 kHz, and our
   best figures are those above, with the reference mixer's transconductor
   in triode at the crossings, so each cut is an upper bound. The thesis
   expected its bleeder to cut the flicker corner and reports that the
   effect was not observed before its circuit failed (Section 4.2.4). The
   published bleeding mixer with a large flicker cut that we cite (Park, Lee,
   Kim and Laskar, "Design and analysis of low flicker-noise CMOS mixers for
   direct-conversion receivers", IEEE Trans. Microwave Theory and
   Techniques, 2006) places inductors that resonate the node between the
   bleeder and the switches. The capacitance of that node is what limits
   our cut, because it passes a switch's slow gate error to IF as charge
   (doc/switch_noise.rst). The kit has no inductor
   model and the specification names no inductor, so we made no attempt
   beyond the three recorded ones (doc/attempts), and the row stays printed
   and unmet on signoff/pending. We cite the paper by its title and did not
   read it here.
