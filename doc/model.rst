Behavioural model
=================

The behavioural model is not built yet. Its rows (noise_figure, flicker_corner,
flicker_corner_stretch, switch_noise, model_agreement) stand on signoff/pending
until it is. This note holds the rules that it must follow, so that the figures
it prints mean what the rows say.

Structure
---------

The model is a Python program with numpy and scipy, run by signoff as the
command bench ``model``. It writes its own decks from ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` and exits non-zero when a simulation fails.

- The mixer is split at the quad's outputs. The input side (couplers,
  transconductor, quad, bleeder, reference, with out_p and out_n held at AC
  ground) is frozen at LO phases taken from the gate waveforms of a short
  LO-only transient of the same netlist at the same corner. The phases are
  applied as DC offsets at the couplers' bias pins, which is why the couplers
  stay outside the core.
- At least 8 phases lie within 0.3 rad of each crossing, weighted by their
  spacing, and every figure moves by less than 0.2 dB when the count doubles.
- Each noise source enters through the Fourier coefficient, over the phases,
  of its signed transfer to the quad's differential output current in each
  band where it enters (k fLO +- fIF, k = 0 to 5), times its .noise density.
- The output side (load_buffer with the IF load) gives the transimpedance and
  its own noise at IF.
- DSB NF uses source resistors held at 290 K. The flicker corner is the IF
  frequency at which the whole density is twice the white floor.

Rules from the plan's second review
-----------------------------------

Low-frequency transfers of the switches and the bleeder come from LO-running
transients, not from frozen phases. A slow gate error on one switch steps the
common node at every commutation, and the charge of the common-node
capacitance reaches IF with one sign each time (up to 2 C fLO v). A
frozen-phase .ac sees almost none of it, and the switch-noise cut would read
several dB too good. The model therefore runs short LO-running transients
with a small DC offset in series with each quad and bleeder gate, and uses the
resulting IF DC shifts with the .noise densities in switch_noise_cut_db and
flicker_corner_mhz, for both mixers.

The reference mixer for switch_noise_cut_db is this netlist with the bleeder
turned off by taking its couplers' bias pins to vdd, so the bleeder gates
still load the LO as they do in the real mixer. The figure is printed only
when the quad-gate LO amplitude of the two mixers agrees within 0.1 dB, so a
reference with a weaker LO (which would be noisier) cannot inflate the cut.
