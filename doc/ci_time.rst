CI time
=======

.ci/run draws every block and the whole mixer (``make layout``), then runs signoff on every
configuration in signoff/ side by side (allquiet, core, load_buffer, reference and top), with the
tests beside them. signoff starts up to 8 bench runs of each configuration at once, some benches
start two or three ngspice sessions of their own, and every session is single-threaded, so the
run is CPU-bound on the machine's 8 cores. The whole of .ci/run aims at 30 minutes. The last
section gives the present figures; the sections before it record how CI got there.

Earlier runs
------------

A clean clone at commit 67fcf8e took 41 minutes. Since then core_tran runs its -40 dBm session
alone, bias_step has left signoff (the model's LO-running transients give switch_cut_db and
bleeder_ratio), and mixer_tran runs its two drive levels side by side and stops at 200 ns instead
of 300 ns. On the 300 ns runs of commit e01ab50 cut at 200 ns, the gain moved by at most
0.0056 dB, the compression by 0.0009 dB and the supply current by 0.009%. Over the three corners
those benches went from 95 to 38 CPU minutes (commit b0e809c).

The power-down benches (off, wakeup) came with commit 7064bb1, whose clean clone took
42 minutes. The model at slow_cold ran past its 20-minute time-out there, and the time-out is now
40 minutes. Splitting the model's frozen sessions into four and two runs (6773b69) ran the
machine out of memory, because a frozen session on the extracted core holds about 2 GB, so
5833a5c went back to two and one. mixer_offset stops at 120 ns since 6773b69, which moved the
3 sigma offset by at most 0.008 mV. A clean clone at 5833a5c took 35.6 minutes, and one at
fd686e4, with the same circuits and benches, took 34.6 minutes (tests 3.0, allquiet's spec group
20.5, its faults 10.7).

Cost of each bench at fd686e4
-----------------------------

We ran every bench that CI runs, one corner and one ``at`` case at a time, at commit b7e147c.
Its circuits, benches and configurations are those of fd686e4, and only the locked limits'
comments and out_of_reach records differ. Each run was

::

   /usr/bin/time -f "%U %S %e %M" signoff sim signoff/allquiet.toml BENCH --corner C -j 1 --at NAME=VALUE

with signoff/core.toml for core_tran, after ``make layout``. Every bench simulates the extracted
core, except mixer_offset, which simulates the schematic as its row states. The planted faults
were run the same way in a copy of the tree with the fault's patch applied. The figures are:

- CPU minutes, the user plus system time of the whole ``signoff sim``, which includes about 2 s of
  signoff's own extraction and Python a run.
- Minutes a session, from the write of the session's deck to the write of its log in the run
  folder.
- Peak memory a session, the largest resident size of each ngspice process, read from /proc every
  3 s, in MB of 1024 kB. The ``%M`` of a run is that of its largest process, which is signoff itself (113 MB) for
  every bench but the model.

Other work shared the machine while we ran (load average 2.5 to 26 on the 8 cores), and at most
three of our sessions ran at once. Wall minutes are therefore longer than a session alone takes,
and the CPU minutes are the figures to compare. The model's base run from the tests, repeated at
a load of 19, took 188.7 CPU seconds against 188.0 s at a load of 2.7, so the CPU time barely
depends on the load. The machine was nevertheless slower for us than for the clean clone at
fd686e4, as the model's run at slow_cold alone took 22.1 minutes here, which is more than that
clone's whole spec group.

Sessions a corner are counted from the configurations:

- mixer_tran runs two points, the corner's own supply and temperature (function_typical,
  conversion_gain, compression and power) and 1.08 V, 105 C (the two hot, low-supply rows). Each
  point runs its two drive levels in two sessions side by side, which gives 4 sessions.
- mixer_offset runs 30 fixed-seed samples, one session each. We ran ``--samples 2``, which runs
  samples 1 and 2 with the seeds that CI gives them, and the corner's figure is 15 times that run.
- The model runs 6 sessions, three at a time: the gain transient and the two LO-running
  transients (this mixer and the reference mixer), then this mixer's frozen phases in two sessions
  and the reference's in one.
- startup runs at -40 and 105 C with 1 and 100 us ramps, 4 sessions.
- off runs once for each lo_on (0 and 1), which off_current, off_current_hot and off_overstress
  share, 2 sessions.
- wakeup runs at -40 and 105 C, 2 sessions.
- core_tran (signoff/core.toml) runs the -40 dBm session alone, 1 session.
- The fault startup_zero_current reruns the startup row, 4 sessions a corner, and
  bleeder_on_quad_bias reruns crossing_current, which is the model's 6 sessions a corner.
  core_wrong_strap runs make layout and LVS, and no simulation.

That is 48 sessions a corner in allquiet's spec group, 144 in all, with 3 for core_tran and 30
for the faults. The "after" column is left for the changes that follow.

.. list-table::
   :header-rows: 1

   * - bench
     - sessions a corner
     - minutes a session, before
     - CPU minutes, typical / slow_cold / fast_hot, before
     - peak memory a session, before
     - after
   * - mixer_tran
     - 4
     - 3.5 to 4.2
     - 14.8 / 15.8 / 15.0
     - 33 MB
     - 6.84 / 7.21 / 6.84, sessions up to 5.4 minutes, 46 MB (the -18 dBm session saves every node)
   * - mixer_offset (30 samples, 15 times two)
     - 30
     - 0.52 to 0.65
     - 17.3 / 19.0 / 17.3
     - 21 MB
     - 6.95 / 7.17 / 6.33 (all 30 samples), sessions up to 0.9 minutes, 28 MB
   * - model
     - 6
     - 0.35 to 18.2
     - 28.5 / 44.8 / 19.7
     - 1,986 MB (this mixer's frozen phases)
     - 7.57 / 7.80 / 7.55 in 9 sessions, sessions up to 6.1 minutes, 249 MB
   * - startup
     - 4
     - 0.13 to 0.49
     - 1.4 / 1.3 / 1.3
     - 31 MB
     - not recorded (a deck that signoff runs), unchanged
   * - off
     - 2
     - 1.4 to 3.2
     - 3.9 / 5.4 / 3.8
     - 67 MB
     - 3.00 / 3.01 / 2.91, sessions up to 2.3 minutes, 67 MB
   * - wakeup
     - 2
     - 0.13 to 0.18
     - 0.4 / 0.3 / 0.4
     - 31 MB
     - not recorded (a deck that signoff runs), unchanged
   * - core_tran (signoff/core.toml)
     - 1
     - 4.0 to 4.3
     - 4.0 / 4.3 / 4.2
     - 33 MB
     - 1.86 / 2.05 / 1.82, 33 MB
   * - fault startup_zero_current (startup)
     - 4
     - 0.13 to 0.49
     - 1.2 / 1.3 / 1.4
     - 31 MB
     - not recorded (a deck that signoff runs), unchanged
   * - fault bleeder_on_quad_bias (model)
     - 6
     - 1.7 to 11.8 (slow_cold)
     - 28.5 / 31.0 / 19.7, typical and fast_hot counted as the model's
     - 1,986 MB
     - 7.95 / 7.99 / 7.89 (all three run), 249 MB
   * - make test (once)
     - three model runs on the schematic (27 sessions) and the other tests' short runs
     - up to 1.9
     - 16.0 in all
     - 637 MB
     - 9.3 in all (run alone at 6c9d576), beside signoff in .ci/run
   * - entry (new)
     - 3
     - none before
     - none before
     - none before
     - 4.35 / 5.27 / 4.35, the LO-running session up to 5.2 minutes, 123 MB
   * - reference_startup (signoff/reference.toml, new)
     - 4
     - none before
     - none before
     - none before
     - 0.21 / 0.21 / 0.21, sessions 0.5 to 0.7 s (1 us ramp) and 1.6 to 1.7 s (100 us ramp), 22 MB
   * - fault startup_zero_current (reference_startup, new)
     - 4
     - none before
     - none before
     - none before
     - 0.25 / 0.23 / 0.21, with make layout and LVS in the copy

The model's sessions, in minutes from deck to log with CPU minutes in parentheses, and the
bleeder fault's rerun at slow_cold beside them:

.. list-table::
   :header-rows: 1

   * - session
     - typical
     - slow_cold
     - fast_hot
     - fault, slow_cold
     - peak memory
   * - gain transient (130 ns)
     - 2.8 (2.7)
     - 2.8 (2.5)
     - 2.5 (2.4)
     - 2.5 (2.5)
     - 32 MB
   * - this mixer's LO-running transient
     - 3.4 (3.2)
     - 3.8 (3.6)
     - 3.1 (3.1)
     - 3.2 (3.1)
     - 41 MB
   * - reference's LO-running transient
     - 1.9 (1.8)
     - 1.8 (not read)
     - 1.7 (1.7)
     - 1.7 (1.7)
     - 33 MB
   * - this mixer's frozen phases, two sessions
     - 9.4 (9.3), 10.8 (10.7)
     - 18.2 (17.7), 17.5 (17.1)
     - 6.1 (5.9), 6.1 (5.9)
     - 11.8 (11.4), 10.6 (10.2)
     - 1,986 MB
   * - reference's frozen phases
     - 0.78 (0.68)
     - 2.2 (1.9)
     - 0.35 (0.32)
     - 2.2 (1.9)
     - 348 MB
   * - whole run, wall (CPU)
     - 14.3 (28.5)
     - 22.1 (44.8)
     - 9.3 (19.7)
     - 15.1 (31.0)
     - 1,986 MB

Changes
-------

No row, corner, ``at`` case or sample was dropped, the bleeder fault still reruns the model at
every corner, and every bench still simulates the extraction as signoff gives it. The changes,
each with the run that shows what it moved:

- The model's frozen phases. Devices on the mixer's vss pin now sit on the deck's ground (their
  injections hung from a floating net), a .nodeset at every node from one operating point seeds
  each .ac and .noise run (5 to 12 Newton iterations instead of up to 171), and the .ac and .dc
  plots keep only the vectors that the session writes. ``signoff sim signoff/allquiet.toml
  model --corner typical`` at b7e147c and at e84755d printed the same twenty figures to four
  decimals, in 11.4 CPU minutes instead of 27.3 and with 254 MB instead of 2.03 GB in the largest
  session (doc/model.rst). At slow_cold and fast_hot the seeded model took 11.0 and 10.6 CPU
  minutes against 44.8 and 19.7, and printed NF 5.53 and 7.11 dB and switch-noise cuts 0.93 and
  0.40 dB, the figures of the clean clones at 6773b69 and 7064bb1 as the docs give them.
- mixer_offset stops at 100 ns instead of 120 ns. The 90 runs of ``signoff run
  signoff/allquiet.toml`` at commit 7cb754e, cut at 100 ns, all passed the settling check, each
  sample's offset moved by at most 0.0066 mV and each corner's 3 sigma by at most 0.0054 mV. At
  90 ns the settling check failed, so that stop was not taken.
- mixer_offset, mixer_tran, core_tran and the model's gain transient (the decks
  benches/mixer_offset.sp and benches/mixer_tran.sp) take steps of at most 8 ps instead of 4 ps,
  which halves their time points. On mixer_tran at the three corners and at 1.08 V and 105 C
  (``signoff sim`` with the 8 ps line on commit 87c577e, against the 4 ps runs of the table above
  at b7e147c, whose circuits are the same), gain moved by 0.009 to 0.012 dB (lower), compression
  by at most 0.002 dB and power by at most 0.02%. The largest terminal voltage of the -18 dBm
  session read 0.07 mV (typical) and 0.10 mV (slow_cold) lower, against margins of 25 and 16 mV
  (8 ps on commit de9d849 against 4 ps at 74058b8, the same circuit). On mixer_offset samples 1 to 5 at each
  corner (``signoff sim ... --samples 5`` at f78985c against the clean-clone run at 2f07cf8) each
  offset moved by at most 0.037 mV, about 0.6% of the 3 sigma figure. The off and entry benches
  keep 4 ps steps, because their rows read maxima of a few hundredths of a mV (off_overstress).
  tools/two_tone.py keeps 4 ps for its intermodulation products.
- The tests run beside the signoff runs in .ci/run instead of before them.
- Every session that allquiet.spice.run starts writes NAME.cpu (CPU seconds, wall seconds and
  peak resident kB) beside its log, and ``tools/ci_time.py`` sums these by stage, bench and
  corner. The "after" figures below come from these records in the last clean-clone run. The
  deck benches that signoff runs itself (startup, wakeup and the entry bench's deck part) leave
  no record, and their figures are the "before" ones, because they did not change.
- New in this run: the entry bench (one LO-running session of 307 ns and two LO-at-rest
  sessions a corner, for terminal_voltage_entry and off_entry), and the -18 dBm session of
  mixer_tran saves every device node from 99 ns on (62 MB instead of 37 MB at typical).
- New with the drawn reference: signoff/reference.toml, whose row runs reference_startup on the
  extracted reference at -40 and 105 C with 1 and 100 us ramps, and whose start-up fault reruns
  that row. Its rows in the table are the user plus system time of ``/usr/bin/time signoff sim
  signoff/reference.toml reference_startup --corner C --at temp=T --at ramp_us=R`` at commit
  b603bee, summed over the four cases (the fault's in a copy of the tree with its patch applied
  and ``make layout`` run). The session times are ngspice alone, rerun on the decks that signoff
  wrote. The whole ``signoff run signoff/reference.toml -j 2`` (DRC, LVS, the row at three
  corners and the fault) took 62.1 CPU seconds and 34 s of wall time at commit d8612ab. These
  are not in the totals below.

We did not change the phase count or the frozen-phase DC sweep, because the frozen sessions are
no longer on the critical path.

Totals
------

The table summed over the corners, with mixer_offset at 15 times its two samples and the
bleeder fault at typical and fast_hot counted as the model's own figure there (at slow_cold its
rerun took 0.69 of the model's CPU minutes, so these two are likely high):

.. list-table::
   :header-rows: 1

   * - part of .ci/run
     - CPU minutes, before
     - after
   * - allquiet's spec group
     - 210.5
     - 92.3, with the new entry bench (14.0)
   * - core_tran (signoff/core.toml)
     - 12.5
     - 5.7
   * - faults (startup_zero_current 3.8, bleeder_on_quad_bias 79.2)
     - 83.0
     - 27.6 (startup_zero_current 3.8, bleeder_on_quad_bias 23.8)
   * - make test
     - 16.0
     - 9.4
   * - make venv and make layout
     - 0.6
     - 0.6
   * - total
     - 322.6
     - 135.6

With every core busy all the time, that is at least 40.3 minutes on 8 cores and 161 minutes on
2 cores before, and 17.0 and 68 minutes after. The after column sums the session records of the
last clean-clone run below, with startup, wakeup and the startup fault at their "before" figures
and make test from a run of pytest alone on 8 cores before the 8 ps decks. ``/usr/bin/time`` on
the whole of that .ci/run gave 132.1 CPU minutes. signoff/core.toml's DRC and LVS, the core_wrong_strap fault (make layout and LVS) and
signoff's copies of the tree for the faults are not included.

The stages run one after another, and each lasts at least its longest chain of sessions or its
CPU minutes over 8 cores, whichever is longer:

- make test, a 3.8-minute chain (1.2 minutes of tests, then test_model_circuit's slowest model
  run, 2.6 minutes) against 2.0 minutes of CPU on 8 cores.
- allquiet's spec group beside signoff/core.toml, a 22.1-minute chain (the model at slow_cold)
  against (210.5 + 12.5) / 8 = 27.9 minutes of CPU.
- The faults, a 15.1-minute chain (the bleeder fault's model at slow_cold) against 10.4 minutes
  of CPU.

That adds up to about 47 minutes at the speed that we measured, against the 34.6 minutes of the
clean clone at fd686e4, so the clone's machine ran about a third faster. The shares carry over
from one machine to the other, and the minutes do not.

Critical path and savings, before
---------------------------------

The model at slow_cold is on the critical path twice. In the spec group its LO-running
transient (3.8 minutes) and then its first frozen session (18.2 minutes) make a 22.1-minute
chain, against 14.3 minutes for the model at typical, 9.3 at fast_hot and at most 4.3 minutes for
a session of any other bench. At the speed that we measured the group is CPU-bound, so a CPU
minute saved anywhere in it shortens the group until it reaches that chain. In the faults the
bleeder fault's model at slow_cold sets the stage at 15.1 minutes. With the tests' 3.8 minutes in
front, 25 minutes can't be reached at this speed on any number of cores unless the frozen
sessions get shorter or leave the fault stage.

These are the places to save CPU minutes without dropping a row, corner, ``at`` case or sample,
cheapest first:

- The bleeder fault's reruns cost 79 CPU minutes, a quarter of CI. The fault is aimed at
  crossing_current, whose figure comes from the two LO-running transients alone (the quad current
  of both mixers folded onto one LO period), yet each rerun runs the whole model with its gain
  transient and three frozen sessions. If the row read a bench of the two LO-running transients,
  a rerun would cost about 5 CPU minutes a corner instead of 20 to 31. That saves about
  65 CPU minutes in the faults, of which about 15 come back if the spec group then runs the two
  transients twice, and the fault stage's chain falls from 15.1 to about 3.8 minutes.
- The frozen sessions take 36.7 of the model's 44.8 CPU minutes at slow_cold, 20.7 of 28.5 at
  typical and 12.1 of 19.7 at fast_hot, 69 CPU minutes in the spec group and nearly as many
  again in the faults. Each .ac in a frozen phase recomputes the operating point from scratch,
  which one trial found to be where the time goes (architecture, "Verification"). We did not
  repeat that trial.
- mixer_offset's 90 sessions take 54 CPU minutes. They are not on the critical path on 8 cores,
  but on 2 cores they alone take 27 minutes. The 120 ns stop was taken with the settling check
  and the offset of every sample compared, and a shorter one needs the same evidence.
- core_tran repeats mixer_tran's -40 dBm session at the corner's own supply and temperature on
  the same netlist (4.0 to 4.3 CPU minutes a corner), and the model's gain transient is the same
  session stopped at 130 ns (2.4 to 2.7 CPU minutes a corner, and again in each bleeder fault
  rerun). That is 20 CPU minutes in the spec groups and about 8 in the faults, which only sharing
  results between benches would save.
- make test takes 16.0 CPU minutes, 13.9 of them in test_model_circuit's three model runs on the
  schematic. The runs with ten times and a tenth of the RF couplers' resistance take 5.4 CPU
  minutes each against 3.1 for the base run, because their frozen sessions take three times as
  long (1.7 to 1.9 minutes against 0.6). In the rest of the suite the truncated large-signal
  test takes 54 s and every other test under 3 s (``pytest --durations=15``). The tests' chain
  would leave the critical path if .ci/run started signoff beside them, at no CPU cost.

Of these savings we took the frozen sessions' operating points, the tests beside signoff, and
mixer_offset's shorter run, and we halved the time points of the mixer_tran and mixer_offset
decks (section Changes). The bleeder fault still reruns the whole model, because its planted
fault must move a figure of the model, and core_tran and the model's gain transient still repeat
mixer_tran's -40 dBm session, because benches share no results.

Last clean-clone run
--------------------

A clean clone of commit fccf22c, with HOME from ``mktemp -d``, CI=true and the machine otherwise
idle, ran ``bash .ci/run`` in 21.1 minutes (1,267 s) and exited 0: 214 tests passed and one
listed miss, SIGNOFF OPEN allquiet (every failure on signoff/pending), SIGNOFF PASS core. It used
132.1 CPU minutes. The clone had no shared/ beside it, so signoff reported the lock as not
applicable; ``signoff lock`` in the work tree passes. The later commits change documents only.

.. list-table::
   :header-rows: 1

   * - stage
     - wall minutes
   * - make venv and make layout
     - 0.5
   * - make test, beside the signoff runs
     - 5.1
   * - allquiet's spec group, beside signoff/core.toml (DRC, LVS, extraction and core_tran, 5.7
       minutes)
     - 16.1
   * - allquiet's faults
     - 4.5
   * - whole .ci/run
     - 21.1

The spec group's tail was the entry bench's LO-running sessions, which signoff started 11 minutes
into the group (the bench is listed last in signoff/allquiet.toml), and the faults' was the bleeder
fault's three model reruns, 3.3 minutes each.


The drawn load and buffer
-------------------------

signoff/load_buffer.toml adds DRC, LVS, extraction and one small-signal deck a corner: its
whole run took 19.8 CPU seconds at commit 45b1249, and each load_buffer_ac session about 1.1 s.

Its extraction has 507 devices (the 1400 um followers, the 700 um sinks and the headers split into
single fingers) where the schematic has 12. We ran the two benches that carry the longest
transients once at fast_hot with the extracted load and buffer in signoff/allquiet.toml (the
layout key added by hand, commit 45b1249 otherwise), with ``/usr/bin/time`` on ``signoff sim``:

.. list-table::
   :header-rows: 1

   * - bench at fast_hot
     - CPU minutes, schematic load and buffer (clean-clone run at 6fba9c9)
     - CPU minutes, extracted load and buffer
   * - mixer_tran, four sessions
     - 6.84
     - 19.2
   * - off, lo_on = 1 only
     - about 1.5 (2.91 for both cases)
     - 5.3

Every transient costs about three times as much, so the spec group's 92 CPU minutes would grow to
roughly 250 and the whole .ci/run to about 40 minutes on 8 cores. signoff/allquiet.toml therefore
still simulates the load and buffer's schematic (now without its wire loads, which LVS refuses),
and the extraction enters it once the benches are shortened by the means listed above
(signoff/pending, load_buffer_in_models). The figures printed by those two runs were unchanged
to the rows' decimals (terminal_voltage 1.32 V, off_overstress 0 mV, gain 10.40 dB at fast_hot).
Since commit 9037f31 the key is in, with the fingers folded (last section).

The whole mixer drawn
---------------------

signoff/top.toml adds DRC, LVS, extraction and the LEF check of allquiet_mixer (about 30 s in
all) and top_tran, one -40 dBm session of mixer_tran a corner on the whole extraction. The
extraction holds 874 devices. In ``signoff run signoff/top.toml -j 2`` at commit bee8f36 (two
sessions at once on a shared machine) the sessions took 685 CPU seconds at typical, 928 at
slow_cold and 611 at fast_hot (their mixer_tran.cpu records), 37.5 CPU minutes for the whole run
and 21.9 minutes of wall time. In .ci/run that adds about 37 CPU minutes beside the spec group,
and the slow_cold session, 15.5 minutes alone, is longer than the model at slow_cold (11.0 CPU
minutes since its seeded frozen phases), so it may set the length of .ci/run.
The same sessions on the schematic take about 22 s each. With the fingers folded (last section), they take 4.5 to 5.0 CPU
minutes each in the clean-clone run of f05481e.


The drawn leaves in the models configuration
--------------------------------------------

signoff/allquiet.toml now simulates the extractions of the core, the load and buffer and the
reference. Extracted, the leaves hold 757 MOS fingers where their schematics have 63 devices, and
with the load and buffer alone extracted mixer_tran cost 2.8 times as much (section above).

Every bench of signoff/allquiet.toml is now a command that folds those fingers back
(allquiet/spice.py, fold_fingers): the instances of one kit MOS model with the same four nets in
the same order and the same parameters become one instance with the kit's m, which the kit's
subcircuit passes to the model's mult, so each finger is still simulated with its own width and
junctions and m only counts them. This is not the merging into one wide multi-finger device that
the design review's case R12 found moving the whole mixer's gain by 0.6 dB. The folded netlists
hold 30 MOS instances for the load and buffer (484 fingers), 47 for the core (184) and 56 for the
reference (89). A run under a mismatch header (mixer_offset, on the schematic) folds nothing,
because each finger draws its own sample there.

What folding changed, each from a recorded run:

- The model and mixer_tran at typical on the extracted core alone (``signoff sim
  signoff/allquiet.toml model mixer_tran --corner typical`` at commit 88746da against the same at
  f59ef46, unfolded): the model printed the same twenty figures to every decimal, mixer_tran's
  gain moved by 0.0001 dB (9.1851 against 9.1852 dB) and its compression, power and terminal
  voltage not at all; 506 CPU seconds for both benches instead of 1,065.
- startup and wakeup, which signoff ran as decks on the unfolded extraction, are command benches
  since commit f05481e. At slow_cold (``signoff sim signoff/allquiet.toml startup wakeup --corner
  slow_cold`` on that commit against the clean-clone CI at 3480019, the same circuits unfolded) the
  startup figures read 1.1561, 1.3119, 3.3 and 2.9 us against 1.1429, 1.3270, 3.3 and 2.9 us
  (1 us ramp at -40 and 105 C, then 100 us ramp at -40 and 105 C); wakeup read 1.502 and 1.7539 us against 1.4152 and 1.7459 us. The settle
  times are read on the run's own time points, so a different step sequence moves them by up to
  0.09 us; each row's worst figure (3.3 and 1.75 us) moved by at most 0.008 us. Their sessions took
  5 to 16 CPU seconds instead of about 27 to 125 s.

The figures below are the session records of the clean-clone run of commit f05481e
(``tools/ci_time.py``), in CPU minutes a corner, typical / slow_cold / fast_hot, with the
clean-clone run of fccf22c (schematic load and buffer and reference, unfolded core; startup,
wakeup and the startup fault from the table at the top, where they left no record) beside them:

.. list-table::
   :header-rows: 1

   * - bench
     - sessions a corner
     - CPU minutes, fccf22c
     - CPU minutes, f05481e
     - longest session, minutes (wall, with the machine full)
     - peak memory a session
   * - model
     - 9
     - 7.57 / 7.80 / 7.55
     - 9.11 / 10.34 / 9.04
     - 8.1
     - 191 MB
   * - mixer_tran
     - 4
     - 6.84 / 7.21 / 6.84
     - 7.10 / 8.44 / 7.14
     - 7.1
     - 50 MB
   * - entry
     - 3
     - 4.35 / 5.27 / 4.35
     - 4.47 / 5.35 / 4.39
     - 5.3
     - 175 MB
   * - off
     - 2
     - 3.00 / 3.01 / 2.91
     - 3.19 / 3.23 / 2.97
     - 2.6
     - 83 MB
   * - startup
     - 4
     - 1.4 / 1.3 / 1.3
     - 0.72 / 0.71 / 0.70
     - 0.36
     - 29 MB
   * - wakeup
     - 2
     - 0.4 / 0.3 / 0.4
     - 0.17 / 0.21 / 0.19
     - 0.11
     - 29 MB
   * - mixer_offset (schematic, 30 samples)
     - 30
     - 6.95 / 7.17 / 6.33
     - 7.97 / 8.93 / 7.80
     - 1.1
     - 29 MB
   * - core_tran (signoff/core.toml)
     - 1
     - 1.86 / 2.05 / 1.82
     - 0.87 / 0.95 / 0.86
     - 3.5
     - 30 MB
   * - top_tran (signoff/top.toml, new)
     - 1
     - none before
     - 4.53 / 5.01 / 4.47
     - 10.8
     - 30 MB
   * - fault bleeder_on_quad_bias (model)
     - 9
     - 7.95 / 7.99 / 7.89
     - 8.16 / 8.17 / 8.35
     - 3.1
     - 191 MB
   * - fault startup_zero_current (startup)
     - 4
     - 1.2 / 1.3 / 1.4
     - 0.76 / 0.73 / 0.71
     - 0.49
     - 32 MB

Summed, allquiet's spec group took 102.2 CPU minutes (92.3 at fccf22c), its faults 26.9 (27.6),
core_tran 2.7 (5.7) and top_tran 14.0 (none); signoff/load_buffer.toml and signoff/reference.toml
simulate only short decks that signoff runs itself and leave no record (their spec checks took 16
and 23 s of wall time). ``/usr/bin/time`` on the whole .ci/run gave 159.9 CPU minutes, against
132.1 at fccf22c. The extracted leaves cost the models' benches 1 to 25% more than the schematic
leaves with the core unfolded did; mixer_offset does not simulate the extraction, and its
sessions ran with the machine fuller than before. On 2 cores the run needs at least about
80 minutes.

Last clean-clone run, with the drawn leaves
-------------------------------------------

A clean clone of commit f05481e, with HOME from ``mktemp -d``, CI=true and the machine otherwise
idle, ran ``bash .ci/run`` in 25.4 minutes (1,522 s) and exited 0: 272 tests passed and one
listed miss, SIGNOFF OPEN allquiet (every failure on signoff/pending), SIGNOFF PASS core,
load_buffer, reference and top. The clone had no shared/ beside it, so signoff reported the lock
as not applicable. The stages, from signoff's report and the test summary:

.. list-table::
   :header-rows: 1

   * - stage
     - wall minutes
   * - make test, beside the signoff runs
     - 6.5
   * - allquiet's spec group, beside the other four configurations (top's spec check 11.1
       minutes, core's 3.6)
     - 19.5
   * - allquiet's faults
     - 4.7
   * - whole .ci/run, with make venv and make layout
     - 25.4

A clean clone of commit e92dc77, which shares a few helpers between the benches and layout
scripts and changes no circuit, bench result or layout (its commit says how that was checked), ran
the same way in 21.5 minutes (1,288 s) and 136.6 CPU minutes and exited 0, with every figure of
the five reports the same as at f05481e and the same verdicts; its session records sum to 124.6
CPU minutes against 145.7. Its allquiet spec group took 16.7 minutes and its faults 3.9. The two
runs differ only in the machine's speed on the day, so the table above keeps f05481e's, the
slower, figures.

signoff starts allquiet's benches in the order of the file, which now lists the longest sessions
first (model, mixer_tran, entry), so that the entry bench's LO-running sessions no longer start in
the group's last minutes. The clean clone of 3480019, the same circuits with startup and wakeup
still decks and the benches in the old order, took 26.7 minutes and 181.9 CPU minutes.

Rsil chains and the receiver bench
----------------------------------

Three changes added CPU time: every folded rsil is a chain of segments in its schematic, so the
couplers, which signoff/allquiet.toml simulates as schematic, carry eight rsil each instead of
one; top.toml gained top_lo_only, one 150 ns LO-only session of the whole extraction a corner;
and the core's wider straps add wiring capacitance. The model is the bench that the chains cost
most: ``signoff sim signoff/allquiet.toml model --corner typical -j 3`` took 670 CPU seconds with
the chains and 436 s with one rsil a coupler, on the same tree with the machine otherwise idle.
The model runs in allquiet's spec group, in the bleeder fault and three times in the tests.

Session records of the clean-clone run of 1fb9dcf (``tools/ci_time.py``), CPU minutes a corner,
typical / slow_cold / fast_hot, against f05481e:

.. list-table::
   :header-rows: 1

   * - bench
     - CPU minutes, f05481e
     - CPU minutes, 1fb9dcf
   * - model
     - 9.11 / 10.34 / 9.04
     - 12.90 / 14.73 / 12.90
   * - mixer_tran
     - 7.10 / 8.44 / 7.14
     - 6.88 / 8.10 / 6.92
   * - entry
     - 4.47 / 5.35 / 4.39
     - 4.83 / 5.77 / 4.78
   * - off
     - 3.19 / 3.23 / 2.97
     - 3.13 / 3.48 / 3.25
   * - mixer_offset (schematic, 30 samples)
     - 7.97 / 8.93 / 7.80
     - 9.52 / 12.15 / 8.87
   * - fault bleeder_on_quad_bias (model)
     - 7.95 / 7.99 / 7.89
     - 11.45 / 11.24 / 11.25
   * - top_tran
     - 4.53 / 5.01 / 4.47
     - 4.25 / 8.73 / 4.23
   * - top_lo_only (new)
     - none
     - 3.13 / 6.48 / 3.14
   * - core_tran
     - 0.87 / 0.95 / 0.86
     - 0.87 / 0.97 / 0.86

top_lo_only's session takes 165 and 188 CPU seconds at typical and slow_cold alone
(``signoff sim signoff/top.toml top_lo_only --corner C -j 1`` at 8a3a0d0); the slow_cold
sessions of top ran while the machine was fullest.

Three clean clones, each with HOME from ``mktemp -d``, CI=true and the machine otherwise idle:

.. list-table::
   :header-rows: 1

   * - commit
     - priorities
     - allquiet spec, faults (s)
     - whole run
     - result
   * - 1fb9dcf
     - all equal
     - 1,501, 375
     - 32.4 minutes, 211 CPU minutes
     - exit 0; SIGNOFF PASS core, load_buffer, reference and top, SIGNOFF OPEN allquiet
   * - ce41cc5
     - all but allquiet at nice 10
     - 1,204, 383
     - 27.9 minutes, 201 CPU minutes
     - exit 1; top_lo_only at slow_cold passed its 20-minute time-out, so top failed
   * - eeadc19
     - top and allquiet at nice 0, the rest at nice 10; top_lo_only 40 minutes
     - 1,486, 421
     - 33.1 minutes, 224 CPU minutes
     - exit 0; SIGNOFF PASS core, load_buffer, reference and top, SIGNOFF OPEN allquiet; 362 tests passed and one listed miss
   * - 810453e
     - all but allquiet at nice 10; top_lo_only 40 minutes
     - 1,030, 382
     - 24.8 minutes, 184 CPU minutes
     - exit 0; the same verdicts and tests

Every figure of the five reports was the same in the three runs, except top's at slow_cold at
ce41cc5, which gave none. The present scheduling puts every configuration but allquiet, and
the tests, at nice 10, with top_lo_only's 40-minute time-out, and its clean clone (810453e) ran
in 24.8 minutes, within the 30.

Clean clone of 10d1ebb
----------------------

A clean clone of commit 10d1ebb, with HOME from ``mktemp -d``, CI=true, the present priorities
and the machine otherwise idle, ran ``bash .ci/run`` in 26.4 minutes (1,583 s) and 192 CPU
minutes and exited 0: 362 tests passed and one listed miss (18.0 minutes at nice 10), SIGNOFF
OPEN allquiet on its four pending rows, SIGNOFF PASS core, load_buffer, reference and top.
allquiet's spec group took 1,089 s and its faults 371 s, top's spec check 1,510 s. Each figure
that the reports print (for example lo_leakage_rf -76.26 dBm and offset_drawn -0.285 mV at their
worst corners, off_overstress +0.0177 mV, terminal_voltage_entry 1.322378 V) is the same as at
1fb9dcf.

Session records of that run (``tools/ci_time.py`` on build/signoff/allquiet, top, core,
load_buffer and reference), CPU minutes a corner, typical / slow_cold / fast_hot:

.. list-table::
   :header-rows: 1

   * - bench
     - sessions a corner
     - CPU minutes
     - peak memory
   * - model
     - 9
     - 11.36 / 12.87 / 11.30
     - 217 MB
   * - fault bleeder_on_quad_bias (model)
     - 9
     - 11.27 / 11.19 / 11.31
     - 217 MB
   * - mixer_offset (schematic, 30 samples)
     - 30
     - 8.51 / 9.70 / 7.51
     - 28 MB
   * - mixer_tran
     - 4
     - 6.22 / 7.20 / 6.22
     - 63 MB
   * - entry
     - 3
     - 4.00 / 4.85 / 3.95
     - 250 MB
   * - off
     - 2
     - 2.75 / 3.01 / 2.62
     - 114 MB
   * - startup
     - 4
     - 0.57 / 0.59 / 0.60
     - 29 MB
   * - fault startup_zero_current (startup)
     - 4
     - 0.80 / 0.69 / 0.69
     - 29 MB
   * - wakeup
     - 2
     - 0.16 / 0.16 / 0.16
     - 29 MB
   * - top_tran
     - 1
     - 4.04 / 8.08 / 3.86
     - 29 MB
   * - top_lo_only
     - 1
     - 2.88 / 5.82 / 2.87
     - 28 MB
   * - core_tran
     - 1
     - 0.86 / 0.96 / 0.85
     - 29 MB

load_buffer_ac and reference_startup, and the startup fault's rerun of reference_startup, are
decks that signoff runs itself, so they leave no session record. The sessions sum to 170.5 CPU
minutes of the 192; the rest is make venv, make layout, DRC, LVS, extraction and the tests.

Clean clone of 78d77ab
----------------------

A clean clone of commit 78d77ab (Metal5 under each supply pin's whole TopVia1 array), with HOME
from ``mktemp -d``, CI=true, the present priorities and the machine otherwise idle, ran ``bash
.ci/run`` in 24.2 minutes (1,453 s) and 180 CPU minutes and exited 0: 363 tests passed and one
listed miss (16.2 minutes at nice 10), SIGNOFF OPEN allquiet on its four pending rows, SIGNOFF
PASS core, load_buffer, reference and top. allquiet's spec group took 1,006 s and its faults
367 s, top's spec check 1,392 s. The figures that the reports print are those of 10d1ebb (for
example lo_leakage_rf -76.26 dBm and offset_drawn -0.285 mV at their worst corners,
off_overstress +0.0177 mV, terminal_voltage_entry 1.322378 V).

Session records of that run (``tools/ci_time.py`` on build/signoff/allquiet, top, core,
load_buffer and reference), CPU minutes a corner, typical / slow_cold / fast_hot:

.. list-table::
   :header-rows: 1

   * - bench
     - sessions a corner
     - CPU minutes
     - peak memory
   * - model
     - 9
     - 10.11 / 11.94 / 10.12
     - 216 MB
   * - fault bleeder_on_quad_bias (model)
     - 9
     - 10.99 / 11.13 / 11.07
     - 217 MB
   * - mixer_offset (schematic, 30 samples)
     - 30
     - 7.17 / 7.95 / 6.80
     - 28 MB
   * - mixer_tran
     - 4
     - 6.11 / 6.92 / 5.94
     - 63 MB
   * - entry
     - 3
     - 4.10 / 4.88 / 4.01
     - 250 MB
   * - off
     - 2
     - 2.69 / 3.01 / 2.67
     - 114 MB
   * - startup
     - 4
     - 0.52 / 0.53 / 0.53
     - 29 MB
   * - fault startup_zero_current (startup)
     - 4
     - 0.55 / 0.58 / 0.59
     - 29 MB
   * - wakeup
     - 2
     - 0.17 / 0.17 / 0.17
     - 29 MB
   * - top_tran
     - 1
     - 4.45 / 7.57 / 4.50
     - 30 MB
   * - top_lo_only
     - 1
     - 3.18 / 5.63 / 3.22
     - 29 MB
   * - core_tran
     - 1
     - 0.72 / 0.80 / 0.71
     - 29 MB

load_buffer_ac and reference_startup, and the startup fault's rerun of reference_startup, are
decks that signoff runs itself, so they leave no session record. The sessions sum to 162.2 CPU
minutes of the 180; the rest is make venv, make layout, DRC, LVS, extraction and the tests.
