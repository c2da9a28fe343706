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
     - 41 before (commit 67fcf8e); 42 at commit 7064bb1, with the power-down benches (below)

Over the three corners the changed benches take 38 CPU minutes instead of 95, which is about
7 minutes of the 8 cores. mixer_offset (30 samples at each corner, on the schematic, 0.48
minutes for the nominal session at typical) and startup did not change and are not in the
table.

With the power-down mode
------------------------

The power-down mode added two benches and made the model slower, and the clean clone at commit
7064bb1 took 42 minutes (2,537 s), over the 30 that CI aims at. One run outside CI
(``make wakeup-gain``, one session) ran beside it for its first 24 minutes, so the machine was
not otherwise idle. The stages took 4.5 minutes for the venv, tests and layout, 23.4 minutes
for allquiet's spec group and 14.8 minutes for its faults, with signoff/core.toml alongside.
The model at slow_cold ran past its 20-minute time-out there, which left crossing_current
without a figure and the bleeder fault without a catch, so its time-out is now 40 minutes.

The times below are each session's wall time in that run, from deck write to log write, with
every configuration on the 8 cores at once, so they are longer than a session alone takes.

.. list-table::
   :header-rows: 1

   * - bench, run at 7064bb1
     - sessions a corner
     - wall minutes a session
     - session minutes, typical / slow_cold / fast_hot
   * - off (new; LO at rest and at 0 dBm, 120 ns)
     - 2
     - 1.3 to 2.7
     - 3.4 / 4.8 / 3.4
   * - wakeup (new; -40 and 105 C, LO off)
     - 2
     - about 0.2 (run alone at commit eaa0485)
     - not timed in this run
   * - mixer_offset (30 samples, 200 ns at 7064bb1, 120 ns since)
     - 30
     - 0.7 to 2.0
     - 35.2 / 27.2 / 21.5
   * - mixer_tran (levels side by side, 200 ns)
     - 4
     - 3.2 to 7.4
     - 20.3 / 21.4 / 20.1
   * - core_tran (signoff/core.toml)
     - 1
     - 6.8 to 7.4
     - 6.8 / 7.4 / 7.2
   * - model
     - 6
     - 0.7 to 11.2
     - 36.3 / timed out / 31.0
   * - fault bleeder_on_quad_bias, model at three corners
     - 18 in all
     - 0.3 to 11.8
     - 73.1 in all

The model's frozen-phase sessions on the extracted core are the long pole. Run alone at
slow_cold (``signoff sim signoff/allquiet.toml model --corner slow_cold``, the commit after
7064bb1) the model took 12.4 minutes of wall time and 34 CPU-minutes, where a frozen phase took
about 42 s against about 5 s on the schematic. Leaving the reference's power-down devices out of
the noise groups moved no model figure (the model at typical printed the same NF, flicker corner
and cuts to four digits) and did not make it fast. Splitting the frozen sessions finer (four and
two runs a corner) ran the machine out of memory at commit 6773b69: a frozen session grows to
about 2 GB, and the kernel ended one at fast_hot, so the split is back to two and one.
mixer_offset now stops at 120 ns: on the 90 runs of 7064bb1 cut at 120 ns, the 3 sigma offset
moved by at most 0.008 mV and each sample by at most 0.010 mV, and every run passed the
settling check.

The last clean clone, at commit 5833a5c with the machine otherwise idle, passed in 35.6 minutes
(2,134 s; allquiet's spec group 20.6 minutes, its faults 11.5 minutes, both faults caught).
CI within 30 minutes is therefore not reached. The next step is the model's frozen phase on
the extracted core, whose cost grew with the power-down circuit and which sets both the spec
group's tail and the fault's reruns.
