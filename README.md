# allquiet-mixer

allquiet-mixer is a 2.4 GHz double-balanced active down-conversion mixer, hard IP for the
direct-conversion receiver of a wireless-sensor chip, on IHP SG13G2 with the 1.2 V MOS, rsil
resistors and cap_cmim capacitors. It is a Gilbert cell with dynamic current bleeding: one
LO-driven series PMOS pair feeds the transconductor's current into both common nodes while the
LO crosses, so the switching quad carries little current while it commutates. Its main figure is
a flicker corner at IF of 5 MHz or less. Supply 1.08 to 1.32 V, -40 to 105 C.

```
  lo_p/lo_n ──couplers──┬──> switch_quad (4 NMOS, 120 um) ──> out_p/out_n ──> load_buffer ──> if_p/if_n
                        │         ^ common_p/common_n            (rsil 800 ohm,   (NMOS followers
                        │         │                                2 pF to vdd)    into 1 kohm || 1 pF)
                        └──> bleeder: series PMOS pair ─> bleed ─> PMOS splitter pair ─┘
  rf_p/rf_n ──couplers─────> transconductor (2 NMOS, common source, 0.85 mA a side)
  reference (constant-gm beta multiplier, rsil, start-up) ──> bias currents to each block's replica
```

The plot below shows the technique at typical (schematic, `benches/mixer_levels.sp`, drawn by
`tools/plot_pulse.py`, which generates doc/bleed_pulse.png). At each LO crossing the bleeder's pulse
takes over the transconductor's current, and the switch pair on that common node carries almost
none while it commutates.

![Bleed pulse and quad current over two LO periods](doc/bleed_pulse.png)

## Results

The first circuit is built in transistors (schematic, with junction areas and estimated wire
loads); no block is drawn yet. Figures are from `signoff run signoff/allquiet.toml` on the
schematic, at the corners of the lock: typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C,
wcs passives) and fast_hot (ff, 1.32 V, 105 C, bcs passives). Rows of the model are not measured
yet, because the behavioural model is not built.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Conversion gain, typical (function_typical) | at least 6 dB | 9.35 dB | typical | schematic | met |
| Conversion gain | at least 6 dB | 7.54 dB | slow_cold | schematic (the row asks for extracted) | met on the schematic |
| Compression at -18 dBm | at most 1 dB | 0.10 dB | fast_hot | schematic (the row asks for extracted) | met on the schematic |
| IF offset, 3 sigma of 30 samples | at most 30 mV | 7.47 mV | typical | schematic | met |
| Power, LO drive excluded | at most 6 mW | 5.01 mW | typical | schematic | met |
| Start-up settling | at most 10 us | 3.32 us | slow_cold, -40 C, 100 us ramp | schematic | met |
| Gain at 1.08 V, 105 C (own row) | at least 6 dB | 9.26 dB | tt devices | schematic | met |
| Compression at 1.08 V, 105 C (own row) | at most 1 dB | 0.33 dB | ff devices, bcs | schematic | met |
| DSB noise figure at 10 MHz | at most 14 dB | | | model | not measured, pending |
| Flicker corner | at most 5 MHz | | | model | not measured, pending |
| Flicker corner, stretch | at most 1 MHz | | | model | not measured |
| Switch noise cut at 100 kHz | at least 6 dB | | | model | not measured, pending |
| Model against transistors, gain | within 1 dB | | | model | not measured, pending |

Every unmet row and every part not built yet stands in [signoff/pending](signoff/pending). Note
that LO-running transients of the schematic show the bleeder cutting a switch's low-frequency gate
error by only 0.8 dB (doc/design_review.rst), so the switch-noise row is at risk.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| rf_p, rf_n | input | RF, 100 ohm differential source, AC coupled on chip, no termination |
| lo_p, lo_n | input | LO sine, 0 dBm available from 100 ohm differential, AC coupled on chip |
| if_p, if_n | output | IF, differential, into 1 kohm in parallel with 1 pF, no DC into the load |

## Use

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with a
venv (numpy, scipy, matplotlib and pytest from PyPI), GNU make, patch, and `signoff`, the
sign-off command installed on the machine. Only a run whose last line is SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed stands on signoff/pending.

The whole-mixer transient at typical, printing gain, compression and power:

    make sim

The tests:

    make test

`make signoff` runs `signoff run` on every configuration in signoff/, `make gmid` regenerates the
gm/ID tables in gmid/tables, and `make findings` repeats the runs recorded in
doc/design_review.rst. CI (`.ci/run`) runs the tests and then signoff, and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit | one subcircuit a file: coupler, transconductor, switch_quad, bleeder, load_buffer, reference, with core.sp and mixer.sp (top `allquiet_mixer`) above them |
| benches | ngspice decks: mixer_tran, mixer_offset, startup (the signoff benches), block benches and the runs of the design review |
| allquiet | Python: running ngspice at a corner, and the measurements of the benches |
| gmid | gm/ID table generator and the generated tables (sg13_lv_nmos and sg13_lv_pmos, L = 0.13 to 2 um, three corners) |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review, design failures, behavioural model rules |
| tests | tests of the measurements and benches; tests/faults holds planted faults, tests/cases test inputs |
