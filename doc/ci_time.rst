CI time
=======

The CI run (.ci/run) runs every configuration in signoff/ side by side on the machine's 8 cores,
and every ngspice session is single-threaded, so the run is CPU-bound. A clean clone at commit
67fcf8e took 41 minutes with about 18 sessions on the cores for most of it. We removed the
simulation that was done twice and the transient length that the settling did not need. No row,
corner, ``at`` case or mismatch sample was dropped, and the benches still share no results and
write no cache.

- core_tran (signoff/core.toml) runs its -40 dBm session alone (``benches/mixer_tran.py
  --gain-only``), because core_gain reads only the small-signal gain.
- bias_step has left signoff/allquiet.toml. The model's LO-running transients already step one
  switch gate in both mixers and the bleeder's top device in this mixer, so the model prints
  switch_cut_db and bleeder_ratio, which the rows switch_step_cut and bleeder_step_ratio now
  read. benches/bias_step.py stays for make findings and make crossings.
- mixer_tran runs its two drive levels in two ngspice sessions side by side, so a corner takes
  one session's time instead of two.
- mixer_tran stops at 200 ns instead of 300 ns. The Fourier window stays 100 ns (243 LO, 244
  RF and one IF period), and the settling check compares the supply current of the last
  100 LO periods with the 100 before them.

The shorter stop was checked on the 300 ns runs of commit e01ab50 at all three corners, at the
nominal supply and at 1.08 V and 105 C, with the waveforms cut at 200 ns. The largest moves
were 0.0056 dB of gain (fast_hot), 0.0009 dB of compression (slow_cold at 1.08 V, 105 C) and
0.009% of supply current, against the 0.02 dB and 0.1% allowed. The 200 ns runs at commit
b0e809c give the same figures as the cut waveforms to the fourth decimal. A 150 ns stop would
move the gain by up to 0.022 dB and the supply current by up to 0.13%, so it was not taken.

Times
-----

A session's time runs from its deck's write to its log's write in the run folder, because the
logs of these decks, whose analyses run from a control section, carry no ngspice time line.
Every run was made with other sessions on the machine (a load of 7 to 8 on the 8 cores) and at
most four of ours at a time. "Before" is commit e01ab50: ``signoff sim signoff/allquiet.toml
mixer_tran --corner X`` on a copy of the tree, and benches/bias_step.py in that copy with the
header and cells of the same signoff run (the extracted core), two cases at a time, because
``signoff sim`` runs all five at once. core_tran had the same deck and netlist as mixer_tran's
nominal sessions before, and its times are theirs. "After" is ``signoff sim`` at commit
b0e809c. The model's sessions did not change, so one set of runs serves before and after. The
fault's reruns are the model's at the corners of the row that the fault fails (switch_noise
before, crossing_current after, each at three corners), timed here at typical with the patch
on a copy of the tree.

.. list-table::
   :header-rows: 1

   * - bench
     - sessions a corner
     - minutes a session
     - CPU minutes, typical / slow_cold / fast_hot
     - wall minutes a corner
   * - mixer_tran, before (300 ns, levels in turn)
     - 4
     - 3.6 to 4.1
     - 15.5 / 15.2 / 15.7
     - 7.8 / 7.7 / 8.1
   * - mixer_tran, after (200 ns, levels side by side)
     - 4
     - 2.4 to 2.7
     - 10.8 / 9.6 / 10.5
     - 2.8 / 2.5 / 2.8
   * - core_tran, before (two levels in turn)
     - 2
     - 3.6 to 4.1
     - 7.8 / 7.7 / 7.7
     - 7.8 / 7.7 / 7.7
   * - core_tran, after (-40 dBm alone, 200 ns)
     - 1
     - 2.3 to 2.6
     - 2.3 / 2.3 / 2.6
     - 2.3 / 2.3 / 2.6
   * - bias_step, before (120 ns a case)
     - 5
     - 1.5 to 1.8
     - 7.9 / 8.7 / 8.6
     - 1.7 / 1.8 / 1.8
   * - bias_step, after
     - 0
     - none
     - 0 / 0 / 0
     - 0
   * - model, before and after
     - 6
     - 0.4 to 2.0
     - 7.3 / 8.0 / 7.5
     - 3.2 / 3.8 / 3.4
   * - fault bleeder_on_quad_bias, model rerun, before and after
     - 6
     - 0.4 to 2.3
     - 9.2 at typical
     - 4.3 at typical
   * - clean-clone .ci/run, wall time
     - about 18 at a time before
     - not counted
     - not counted
     - 41 before (commit 67fcf8e), after to be filled in from the next clean-clone run

Over the three corners the changed benches take 38 CPU minutes instead of 95, which is about
7 minutes of the 8 cores. mixer_offset (30 samples at each corner, on the schematic, 0.48
minutes for the nominal session at typical) and startup did not change and are not in the
table.
