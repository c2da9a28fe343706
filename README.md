# allquiet-mixer

allquiet-mixer is a 2.4 GHz double-balanced active down-conversion mixer, hard IP for the
direct-conversion receiver of a wireless-sensor chip, on IHP SG13G2 with the 1.2 V MOS, rsil
resistors and cap_cmim capacitors. It is a Gilbert cell with dynamic current bleeding: one
LO-driven series PMOS pair feeds the transconductor's current into both common nodes while the
LO crosses, so the switching quad carries little current while it commutates. Its main figure is
a flicker corner at IF of 5 MHz or less. Supply 1.08 to 1.32 V, -40 to 105 C.

```
  lo_p/lo_n ──couplers──┬──> switch_quad (4 NMOS, 30 um) ──> out_p/out_n ──> load_buffer ──> if_p/if_n
                        │         ^ common_p/common_n            (rsil 800 ohm,   (NMOS followers
                        │         │                                2 pF to vdd)    into 1 kohm || 1 pF)
                        └──> bleeder: series PMOS pair ─> bleed ─> PMOS splitter pair ─┘
  rf_p/rf_n ──couplers─────> transconductor (2 NMOS, 80 um, common source, 0.85 mA a side)
  reference (constant-gm beta multiplier, rsil, start-up) ──> bias currents to each block's replica
```

The plot below shows the technique at typical (schematic, `benches/mixer_levels.sp`, drawn by
`tools/plot_pulse.py`, which generates doc/bleed_pulse.png). At each LO crossing the bleeder's pulse
takes over the transconductor's current, and the switch pair on that common node carries almost
none while it commutates.

![Bleed pulse and quad current over two LO periods](doc/bleed_pulse.png)

The bleeder removes the quad's direct switching noise, but a switch's slow gate error also
reaches IF through the charge of the common-node capacitance, which the bleeder does not remove.
The core was resized for a small common node (doc/switch_noise.rst). The switch-step cut, the
transistor-level measure of what the bleeder does for switch noise, is still well short of the
6 dB that the switch-noise row asks. After three recorded attempts on the core, that row is
marked out of reach: it is printed at every corner and stays unmet.

## Results

Figures are from .ci/run in a clean clone at commit 1fb9dcf (written CI 1fb9dcf), which runs
`signoff run` on signoff/allquiet.toml, core.toml, load_buffer.toml, reference.toml and top.toml,
at the corners of the lock: typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs
passives) and fast_hot (ff, 1.32 V, 105 C, bcs passives). The source column says what was
simulated: "extracted leaves" is signoff/allquiet.toml, where the core, the load and buffer and
the reference are simulated as extracted from their layouts (capacitance only) and the couplers
and the top level from their schematics; "whole extraction" is signoff/top.toml, the whole drawn
mixer extracted; a block's own configuration simulates that block's extraction. Noise figures
come from the behavioural model (`benches/model.py`, doc/model.rst), which runs on the same
netlist at each corner. ngspice has no periodic noise analysis, so every noise figure is an
estimate from .noise at frozen LO phases.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Conversion gain, typical (function_typical) | at least 6 dB | 9.07 dB | typical | extracted leaves | met |
| Conversion gain | at least 6 dB | 7.78 dB | slow_cold | extracted leaves | met |
| Whole mixer's gain, signoff/top.toml (top_gain) | at least 6 dB | 7.57 dB (typical 8.76, fast_hot 9.67) | slow_cold | whole extraction | met |
| LO at the RF pins into the source's 100 ohm, LO at 0 dBm, RF at rest (own row lo_leakage_rf, signoff/top.toml) | at most -60 dBm | -76.3 dBm | slow_cold | whole extraction | met |
| IF offset of the drawn mixer, no mismatch, LO at 0 dBm, RF at rest (own row offset_drawn, signoff/top.toml) | magnitude at most 3 mV | -0.285 mV | fast_hot | whole extraction | met |
| Compression at -18 dBm | at most 1 dB | 0.25 dB | fast_hot | extracted leaves | met |
| IF offset, 3 sigma of 30 samples at each corner | at most 30 mV | 6.83 mV | fast_hot | schematic, as the row states | met |
| Power, LO drive excluded | at most 6 mW | 5.31 mW | typical | extracted leaves | met |
| Start-up settling | at most 10 us | 3.3 us | slow_cold, -40 C, 100 us ramp | extracted leaves | met |
| Reference start-up alone, signoff/reference.toml (reference_startup) | at most 10 us | 2.7 us | slow_cold, -40 C, 100 us ramp | extracted reference | met |
| IF buffer gain, signoff/load_buffer.toml (buffer_gain) | at least -3 dB | -1.90 dB | fast_hot | extracted load and buffer | met |
| Core gain, signoff/core.toml (core_gain) | at least 6 dB | 7.81 dB | slow_cold | extracted core | met |
| Gain at 1.08 V, 105 C, tt, ss and ff (own row) | at least 6 dB | 8.80 dB | ss, 1.08 V, 105 C | extracted leaves | met |
| Compression at 1.08 V, 105 C, tt, ss and ff (own row) | at most 1 dB | 0.31 dB | ff, 1.08 V, 105 C | extracted leaves | met |
| DSB noise figure at 10 MHz | at most 14 dB | 7.12 dB | fast_hot | model, extracted leaves | met |
| Flicker corner | at most 5 MHz | 0.21 MHz | slow_cold | model, extracted leaves | met |
| Flicker corner, stretch | at most 1 MHz | 0.21 MHz | slow_cold | model, extracted leaves | met |
| Switch noise cut at 100 kHz | at least 6 dB | 0.18 dB | fast_hot | model, extracted leaves | out of reach, pending |
| Model against transistors, gain | within 1 dB | 0.37 dB | slow_cold | model and extracted leaves | met |
| Switch-step cut (own row switch_step_cut) | at least 6 dB | 0.83 dB | fast_hot | model's transients, extracted leaves | out of reach, pending |
| Bleeder step over switch step (own row) | at most 0.1 | 0.0017 | fast_hot | model's transients, extracted leaves | met |
| Residual quad current at the crossings (own row crossing_current) | at most 0.2 | 0.113 | slow_cold | model's transients, extracted leaves | met |
| Off current, LO at rest and at 0 dBm (own row off_current) | at most 1 uA | 0.445 uA | typical, LO at 0 dBm | extracted leaves | met |
| Off current at every corner (own row off_current_hot) | at most 10 uA | 4.60 uA | fast_hot, LO at 0 dBm | extracted leaves | met |
| Supply current 5 us after en falls, LO at rest, -40 and 105 C (own row off_entry) | at most 10 uA | 4.67 uA | fast_hot, 105 C | extracted leaves | met |
| Largest terminal voltage, on, -18 dBm (own row terminal_voltage) | at most 1.32 V | 1.320 V | fast_hot | extracted leaves | met |
| Largest terminal voltage, off, LO at 0 dBm (own row terminal_voltage_off) | at most 1.32 V | 1.320 V | fast_hot | extracted leaves | met |
| Largest terminal voltage, 300 ns entering off, LO at 0 dBm (own row terminal_voltage_entry) | at most 1.32 V | 1.3224 V | fast_hot | extracted leaves | unmet after three attempts, pending |
| Terminal voltage over the supply in off, LO at 0 dBm (own row off_overstress) | at most 0 mV | +0.018 mV | typical | extracted leaves | unmet after three attempts, pending |
| Wake-up from en, LO off, -40 and 105 C (own row wakeup) | at most 5 us | 1.74 us | slow_cold, 105 C | extracted leaves | met |

The whole extraction reads 0.20 to 0.39 dB under the extracted leaves with the schematic top
(top_gain 8.76, 7.57 and 9.67 dB against conversion gain 9.07, 7.78 and 10.07 dB at typical,
slow_cold and fast_hot): that is the cost of the top's wiring and of the drawn couplers
(doc/mixer_layout.rst). Every folded rsil is now written in its schematic as its drawn segments,
so the drawn reference's currents agree with its schematic's and the power at typical is
5.31 mW on the extracted leaves and 5.33 mW on the whole extraction (CI 1fb9dcf), against 5.10
and 5.12 mW at f05481e, when the drawn reference read 3.45% high. The straps widened for the
kit's current limits cost about 0.1 dB of the whole extraction's gain (doc/mixer_layout.rst).

For a direct-conversion receiver, the whole extraction with the LO at 0 dBm and the RF source at
rest sends -76.6, -76.3 and -77.0 dBm of LO out of the RF pins into the source's 100 ohm and
holds its own IF offset at -0.255, -0.219 and -0.285 mV at typical, slow_cold and fast_hot,
without mismatch (bench top_lo_only, CI 1fb9dcf). The LO line left at the IF pins is 302, 287
and 315 uV peak differential, the 2LO line 2.8, 2.9 and 2.6 uV. IIP2 on the schematic at
typical over 30 mismatch samples (`make iip2`, doc/sweeps/iip2.rst, commit 55850a6) has a median
of 44.1 dBm and a worst sample of 28.6 dBm. Six samples miss the 2:1 slope check where their
IM2 is within the simulator's numerical noise, so IIP2 above about 45 dBm is not resolved; that
check stands on signoff/pending.

The switch-noise cut is printed at every corner: 1.92, 0.77 and 0.18 dB at typical, slow_cold and fast_hot (CI 1fb9dcf),
far under 6 dB. After three recorded attempts on the core the row is out of reach and stays
printed and unmet (doc/switch_noise.rst, doc/attempts). The reference mixer's transconductor
is in triode at the crossings (its Vds - Vdsat falls to -16 mV at typical and -41 mV at fast_hot), which inflates the
reference's noise, so each cut is an upper bound; the model would withhold a cut at or over
6 dB in that state. The bleeder takes the quad's current away at the crossings (the quad keeps
3% of the reference's current there at typical), but a switch's slow gate error still
reaches IF through the common-node charge, and the splitters add flicker of their own
(doc/failures.rst). Frozen phases alone would have read 8.3 dB at typical, which is why
the model takes the switches' low-frequency transfer from LO-running transients.

The switch-step cut is the reference mixer's quad current shift over this mixer's for 1 mV on
one switch gate, from the model's LO-running transients: 2.73, 1.38 and 0.83 dB at the three corners, under
the same printing rule. The bleeder fault (its couplers' bias pins on the quad's LO bias net) is
caught by the residual quad current, which it raises from 0.03 to 0.80 at typical
(doc/model.rst). Every unmet row and every part not built yet stands in
[signoff/pending](signoff/pending).

The mixer has a power-down mode (doc/power_down.rst). With en low it draws at most 4.60 uA at
fast_hot and 0.445 uA at typical, with the LO at rest or running, and 5 us after en falls at
most 4.67 uA (CI 1fb9dcf, extracted leaves). No kit device sees more than 1.32 V on or off, but
waking or powering up with the LO running fails that rule. Entering off at fast_hot a parked
bias line undershoots vss by 2.4 mV, and in off the largest terminal voltage at typical and
slow_cold is still a few hundredths of a mV over the corner's supply, from LO ripple on a line
parked at a rail; both stand on signoff/pending. After en rises the supply current settles
within 1.74 us, against 0.71 us on the schematic leaves (CI fccf22c); the caps that the drawn
reference gained on its start-up gate and coupler bias lines are the likely cause, which no run
has separated. On the present circuit the gain is not within 1 dB 0.1 us after en rises
(failing): the IF output returns only once the reference has started, which the 1.2 pF on its
start-up gate delays.

CI (`.ci/run` on 8 cores) took 24.2 minutes and 180 CPU minutes on a clean clone at commit
78d77ab with the machine otherwise idle (26.4 minutes at 10d1ebb), within its 30 minutes, with every configuration but
allquiet and the tests at a lower priority (doc/ci_time.rst). The couplers' rsil chains cost the
behavioural model 54% more and the receiver bench adds 13 CPU minutes, so with every
configuration at one priority it took 32.4 minutes (1fb9dcf). At f05481e, before both, it took 25.4 minutes and 160 CPU minutes. On 2 cores the same work needs
at least about 110 minutes.

The crossings of the supply and temperature ranges (slow and cold at 1.32 V, fast and hot at
1.08 V, passives against transistors) were run once on the schematic and are recorded in
doc/crossings.rst. The conducting switch leaves saturation at the LO peak at 1.08 V and 105 C,
where compression still holds at 0.32 dB, and the gain at ss, 1.08 V, -40 C with bcs passives is
7.92 dB, under the 8 dB kept for the extraction's margin.

The mixer has no logic. The LO is a sine from outside the IP, and the only digital input is en,
a static level that two inverters in the reference buffer. The mixer has no trim, register or
clock, so nothing in it is clocked or decided digitally. The project therefore has no RTL,
no logic bench with its reset test, and no OpenROAD flow, and signoff/allquiet.toml gives every
cell the reason "it has no logic".

The datasheet, with the main curves and the comparison with the published 0.13 um design, is
doc/datasheet.rst.

## Layout

The core is drawn by `layout/core.py`, a gdstk script that places the kit's own PCells (made one
at a time by `layout/device.py` under `$PYTHON_EXE`) and draws the straps by hand. The
transconductor pair, each switch pair and the splitter pair are common-centroid, the bleeder's
series pair sits on the axis, and every array has dummies at its ends and its own taps. The core
is 79.1 x 204.5 um (16,190 um2), clean in KLayout DRC and matched by netgen LVS (signoff run
signoff/core.toml). Its extraction puts 459 fF of wiring capacitance on the core (CI 1fb9dcf),
against 413 fF before its straps were widened for the kit's current limits.

![Drawn core](doc/core_layout.png)

The load and IF buffer is drawn by `layout/load_buffer.py` over the same helpers (`layout/draw.py`,
`layout/netlist.py`). Each rsil load is a chain of ten 33.14 um segments in its schematic, and the
segments are laid A B B A with the other load's, so both share one centroid, and each filter capacitor sits beside its own output end. The
followers form one common-centroid array, and the sinks another with the sink diode at its centre,
both with dummies. Its own row, buffer_gain (the followers' gain from out to IF at 10 MHz, at least
-3 dB), is judged by signoff/load_buffer.toml on the extraction, with the buffer biased from the
reference's schematic and a kit mirror from bias_gm standing in for the quad.

The reference is drawn by `layout/reference.py`: the beta multiplier's pair and its mirrors
common-centroid, each output mirror in the array of the device that it copies, its rsil folded
as the schematic's chain of 16 segments, and the start-up, enable and park devices in rows beside it. The start-up gate and en run on
tracks at twice the pitch, and the start-up gate and both coupler bias lines carry decoupling
caps, because the drawn tracks coupled LO ripple onto the parked start-up gate in off
(doc/failures.rst). Its row, reference_startup (signoff/reference.toml), loads each output with
a copy of the replica that it feeds and counts only a start that reaches the operating point's
currents.

The whole mixer, `allquiet_mixer`, is drawn by `layout/mixer.py` from the three drawn blocks and
the six couplers, which it draws from the kit's cap_cmim and rsil beside the pins that they serve
(doc/mixer_layout.rst). RF enters at the bottom edge, the LO at the top, the IF at the left and
vdd, vss and en at the right, on TopMetal2 pads. The LO lines run on TopMetal1 outside every
block, with vss bands between the LO and RF couplers. `layout/lef.py` writes its LEF abstract, and
signoff/top.toml judges the whole extraction: DRC, LVS against the whole schematic, the LEF, and
top_gain, mixer_tran's -40 dBm session on the whole extracted mixer.

![Whole mixer](doc/mixer_layout.png)

| Block | Size (um) | Area (um2) |
|---|---|---|
| core | 79.1 x 204.5 | 16,190 |
| load and buffer | 439.3 x 170.4 | 74,866 |
| reference | 254.4 x 124.2 | 31,604 |
| whole mixer, with the couplers and pins | 540.6 x 542.6 | 293,308 |

The areas are signoff's figures in the clean-clone CI at commit 1fb9dcf (layout). The published
0.13 um design gives only its chip, 0.85 x 0.89 mm (0.76 mm2 with pads); the drawn mixer
without pads is 0.29 mm2. The load and buffer sets the width, and the outline is about 2.4 times
the three blocks' area, because the couplers stand in columns beside the core and the blocks are
stacked on one axis.

Every rsil longer than 45 um is written in its schematic as the chain of segments that is drawn,
at the segment length where the chain reads the single device's resistance
(`benches/rsil_value.py`), so schematic and extraction agree on it: the reference's output
currents on its extraction are within 0.001% of its schematic's (`benches/reference_match.py`).
Every strap, contact and via array that carries DC is within the kit's maximum current density
at 105 C at the largest current over the three corners. The layout scripts record what they draw,
and `make metal-currents` writes the table of every DC path in doc/mixer_layout.rst.

Every drawn block is DRC clean in KLayout and matched by netgen LVS in its own configuration
(signoff/core.toml, signoff/load_buffer.toml, signoff/reference.toml, signoff/top.toml), and
signoff/allquiet.toml simulates the extractions of the core, the load and buffer and the reference
(capacitance only) with the couplers' schematic.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| rf_p, rf_n | input | RF, 100 ohm differential source, AC coupled on chip, no termination |
| lo_p, lo_n | input | LO sine, 0 dBm available from 100 ohm differential, AC coupled on chip |
| if_p, if_n | output | IF, differential, into 1 kohm in parallel with 1 pF, no DC into the load; with en low, between vss and the on-state level, settling toward vss through the sinks' leakage |
| en | input | static CMOS level from vdd, high = on; a weak pull-down inside the IP turns a floating pin off (0.8 uA from the driver when high, typical) |

## Use

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, a Python with the
klayout module in `$PYTHON_EXE` (for the kit's PCells), Python 3.11 with a venv (numpy, scipy,
matplotlib, pytest and gdstk from PyPI), GNU make, patch, and `signoff`, the sign-off command
installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed stands on signoff/pending.

The whole-mixer transient at typical, printing gain, compression and power:

    make sim

The tests:

    make test

`make wakeup-gain` runs the one-off whole-mixer transient from en rising (about 6 us, outside
CI). `make layout` draws the core, the load and buffer and the reference into build/gds/, then the
whole mixer (build/gds/allquiet_mixer.gds) and its LEF abstract (build/lef/allquiet_mixer.lef);
`make layout-plot` draws doc/core_layout.png and doc/mixer_layout.png from them. `make signoff` runs `signoff run` on every configuration
in signoff/, `make gmid` regenerates the gm/ID tables in gmid/tables, `make findings` repeats the
runs recorded in doc/design_review.rst and doc/switch_noise.rst, and `make -k -j3 crossings`
repeats the runs of doc/crossings.rst. `make sweeps` repeats the transistor sweeps of
doc/sweeps/ (gain against LO power, RF power, supply and temperature), and `make model-sweeps`
the model's (NF against LO power, output noise and NF against IF); `make model-grid` runs the
model with its phase grid doubled and shifted by half a step. CI (`.ci/run`) draws every block and the
whole mixer, runs signoff on every configuration in signoff/ side by side with the tests beside
them, and prints signoff/pending. Every ngspice session that the project's scripts start leaves its CPU time, wall
time and peak memory in a `.cpu` file beside its log, and `tools/ci_time.py build/signoff/allquiet
build/signoff/core` sums them by bench and corner. The command benches fold the fingers that an
extraction splits into one instance with the kit's m (allquiet/spice.py, fold_fingers), which
leaves their figures unchanged and halves their CPU time on the extracted core (doc/ci_time.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit | one subcircuit a file: coupler, transconductor, switch_quad, bleeder, load_buffer, reference, with core.sp and mixer.sp (top `allquiet_mixer`) above them |
| benches | ngspice decks and command benches: mixer_tran, mixer_offset, startup, model, off, entry and wakeup (the signoff benches), bias_step and wakeup_gain (outside signoff), block benches and the runs of the design review |
| allquiet | Python: running ngspice at a corner, the measurements of the benches, DC steps at the mixer's gates, and the behavioural model (allquiet/model: phases, transfers, noise, figures) |
| layout | the gdstk scripts of the drawn blocks (core.py, load_buffer.py, reference.py) and of the whole mixer (mixer.py, with blocks.py reading the blocks' ports), the LEF writer (lef.py), and their shared helpers: device.py (the kit's PCells under `$PYTHON_EXE`), netlist.py (kit devices of a subcircuit) and draw.py (units, taps, passives, rows, channel straps, labels) |
| gmid | gm/ID table generator and the generated tables (sg13_lv_nmos and sg13_lv_pmos, L = 0.13 to 2 um, three corners) |
| signoff | the configurations, the locked limits and the pending list |
| doc | datasheet, design review, design failures, switch noise at the common node, power-down mode, CI time, crossings, behavioural model, sweep tables, plots |
| tools | sweeps on transistors and on the model, the term split of the switch-step shift, plots, junction areas, one-deck runs, CPU minutes of signoff runs |
| tests | tests of the measurements, benches and layout script; tests/faults holds planted faults, tests/cases test inputs |
