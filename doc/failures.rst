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
