Power-down mode
===============

The mixer is switched off by one pin, en, a static CMOS input from the mixer's own supply
(high = on). A weak NMOS inside the reference pulls en to vss, so a floating pin reads as off.
The reference does the switching and every other block follows its bias line, with four
exceptions that need their own devices: the quad couplers' bias, the bleeder couplers' bias,
the loads and the followers.

Off state
---------

With en low the reference drives ``off`` high and ``on`` low from two static inverters, and
then:

- parks its core's gate lines at the off rails (pmos_gate to vdd, nmos_gate to vss), so the
  beta multiplier carries no current,
- cuts the start-up pull-up (its gate is on ``off``) and holds startup_gate at vss, so the kick
  device cannot fight the parks,
- parks bias_gm, bias_lo and bias_follower at vss, which turns off the replica of each block.
  The transconductor and the follower sinks then have Vgs = 0,
- parks bias_bleed a few mV under vdd, which turns off the bleeder's replica and holds the
  splitters' gate (cascode_gate) just under the supply,
- opens a pass gate between the core's LO bias (quad_bias) and the quad couplers' bias
  (lo_gate_bias). Two equal long PMOS diodes hold lo_gate_bias near vdd/2, so that the LO
  swing of about 0.37 V around it keeps every switch terminal pair under the supply,
- opens a second pass gate between the core's bleeder gate bias (bleeder_bias) and the
  bleeder couplers' bias (bleed_gate_bias), which a second diode pair holds near vdd/2. The
  bleeder pair is then on, with the LO swinging its gates 0.41 V around vdd/2, and holds mid
  and bleed near vdd while the splitters stay off. Each bleeder coupler sees about vdd/2.

In the on state the pass gates carry no DC, because the couplers' bias pins draw none. The quad
pass gate is about 1.0 kohm at typical and 2.4 kohm at slow_cold, where the bias sits near
0.6 V and the NMOS half is close to its threshold, so the PMOS half is the wider one. The
bleeder pass gate has the same sizes, and its bias sits higher, at 0.7 to 0.9 V, where the
PMOS half conducts alone.

The park of bias_bleed is a 1.5/2.2 um PMOS switch (about 16 kohm). Both diode pairs draw
their current from bias_bleed, and a 0.15/30 um PMOS with its gate on vss sinks 0.15 to 0.2 uA
more, so the line sits 5.1 mV under vdd at typical and 2.9 mV at slow_cold. At fast_hot the
replica output's leakage of about 1.2 uA takes it 31 mV under vdd. The drop keeps the LO
ripple of about 1.7 mV that the splitters put on cascode_gate under the supply. The park is
strong so that the splitters turn off about as fast as the transconductor when en falls (see
Entering off). The on, off and bias_bleed lines carry cap_cmim decoupling (0.15 pF, 1 pF and
0.6 pF), because the LO reaches them through gate overlap. The drawn reference adds 1.2 pF on the start-up gate and 0.6 pF
on each coupler bias line (lo_gate_bias, bleed_gate_bias), because its tracks coupled the bias
lines' LO ripple onto the parked start-up gate (doc/failures.rst, drawn leaves in the models
configuration).

The same ripple would take the on and off lines past their rails, so neither line is driven
exactly to a rail. A 0.15/200 um NMOS with its gate on vdd joins the two lines and draws 0.1
to 0.2 uA through whichever inverter halves conduct. The halves that hold the on state (xon_p,
xoff_n) are weak, 0.6/2 and 0.3/2 um, so in on each line rests 1.9 to 5.1 mV inside its rail.
The halves that enter off (xoff_p, xon_n) keep their full strength, so the parks and pass gates
switch within nanoseconds of en falling. In off the lines rest 0.16 to 0.30 mV inside their
rails, against a ripple of under 0.05 mV.

In the load_buffer two short-channel PMOS headers, both gated by ``off``, cut the loads and the
follower drains from vdd. Short channels are used because the kit's PMOS threshold is higher at
L = 0.13 um than at long L. Each header carries both sides, so its drop and its noise are common
mode in the on state.

The load header is needed because the loads would otherwise hold the follower gates at vdd.
The followers' 2 x 1400 um2 of gate oxide then tunnels about 6 uA a follower into the IF nodes
at fast_hot, and the sinks carry it to vss. The follower header stops the followers from
feeding the sinks' subthreshold current. No device is placed in the sinks' sources, which have
about 50 mV of Vds margin at the IF trough.

Pins in off
-----------

========== =================================================== ===========================
pin        level with en low                                   set by
========== =================================================== ===========================
en         vss (floating pin pulled down)                      xen_pull, 0.15/30 um NMOS
if_p, if_n between vss and the on-state IF level; settled      follower sinks against the
           off, 0.4 to 1.5 mV (see below)                      headers' leakage
rf_p, rf_n transconductor gates at vss through the RF          bias_gm parked at vss
           couplers
lo_p, lo_n no DC path; quad and bleeder couplers' bias near    diode pairs in the
           vdd/2                                               reference
========== =================================================== ===========================

out_p and out_n are internal. They float between the load header's leakage and the follower
gates' tunnelling, at 0.24 V (slow_cold) to 0.62 V (fast_hot) with the LO at rest (.op of the
schematic with en low).

With en high, xen_pull (0.15/30 um) draws 0.79 uA from the en driver at typical, 0.68 uA at
slow_cold and 0.82 uA at fast_hot, and 1.01 uA at the typical models at -40 C (.op of the
device alone).

The IF level in the table is the settled off level of the off bench, which starts from the
off operating point. After the mixer was on, or after a supply ramp with en low, the IF pins
discharge only through the sinks' leakage. They were still at 268 mV (typical) and 263 mV
(slow_cold) 360 ns after en fell, and 264 mV 40 us after a 1 us supply ramp with en low at
slow_cold and -40 C, falling about 0.43 mV/us. A receiver must therefore take the IF pins in
off as anywhere between vss and their on-state level.

Entering off
------------

The off rows hold the settled off state. Entering it is held by benches/entry.sp, which starts
from the on operating point (en high, benches/mixer_nodesets.sp), lets the LO run 12 periods and
drives en low through its 1 kohm source in 1 ns. With the LO at 0 dBm (lo_on = 1) the bench
prints the largest terminal voltage over the 300 ns (729 LO periods) after en crosses vdd/2.
With the LO at rest (lo_on = 0) it runs 5 us past the crossing in long steps and prints the
supply current 5 us after the crossing, as the mean of the 100 ns that end there. The current is
still falling at that time, so the mean reads slightly high, and no single time step sets it.
Either case prints nothing when the supply current before the edge is under 1 mA, because a
mixer that rests off from the start would enter nothing.

When en falls, the off line rises within nanoseconds and the parks and pass gates switch. The
transconductor is off about 30 ns later. The splitters' gate line follows the park of
bias_bleed, and with the first 80 kohm park it took about 150 ns. In between, the bleeder pair,
whose gates are still at the on-state bias, drove its current through the splitters into the
common nodes, which rose to 1.331 V at fast_hot. With the 16 kohm park they peak at 1.316 V.

Figures at commit 74058b8 from ``signoff sim signoff/allquiet.toml entry --corner CORNER --at
lo_on=1 --at temp=T`` (T the corner's own temperature) and ``--at lo_on=0 --at temp=-40,105``,
extracted core:

================================== ============ ============ ============== ========
row (figure)                       typical      slow_cold    fast_hot       limit
================================== ============ ============ ============== ========
terminal_voltage_entry, LO 0 dBm   1.297091 V   1.307137 V   1.322014 V     1.32 V
where                              bleeder top  bleeder top  xout_follower
                                   gate to vdd  gate to vdd  vdd to
                                                             bias_follower
off_entry at -40 C, LO at rest     0.544 uA     0.344 uA     0.846 uA       10 uA
off_entry at 105 C, LO at rest     1.571 uA     0.601 uA     4.679 uA       10 uA
================================== ============ ============ ============== ========

On the circuit as built (commits 8dde5c5 and dd77914) the entry read 1.2971 V at typical and
1.331077 V at fast_hot, and off_entry 0.312 and 4.798 uA at fast_hot at -40 and 105 C.

At typical and slow_cold the worst case over the 300 ns is the on state's: the bleeder pair's
gate, which the LO takes below vss while its bias is still at the on-state level. At fast_hot
the row still misses by 2.0 mV. About 100 ns after the crossing bias_follower undershoots vss
by 2.0 mV, pulled by the sinks' gate-to-drain overlap while the IF pins fall, and while the off
line rises it overshoots vdd by 1.2 mV. terminal_voltage_entry stands on signoff/pending after
three recorded attempts (doc/failures.rst).

Terminal voltage in every state
-------------------------------

No kit device may see more than 1.32 V, the top of the supply range, between any two of its
terminals in any state. Waking (en rising) or powering up with the LO running fails this rule:
until the reference has started, the quad gates swing under vss, and at fast_hot out_p and out_n
rise above vdd. Each state has its own row, because a row reads one bench's figure:

- terminal_voltage: on, from mixer_tran's -18 dBm session, over its 100 ns gain window (243 LO
  periods and one IF period, so the IF peak is in it),
- terminal_voltage_off: off with the LO at 0 dBm, over the off bench's last 24 LO periods,
- terminal_voltage_entry: the 300 ns after en falls, LO at 0 dBm (Entering off above).

Each bench saves every node of every kit device below the mixer's instance and takes the
largest difference between two terminals of one device (allquiet/terminals.py). In mixer_tran
only the -18 dBm session saves them, and from 99 ns on only, because node vectors over the
whole run more than doubled that session's memory. The off state keeps its stricter row,
off_overstress, at the corner's own supply.

Figures at commit 74058b8, extracted core, from ``signoff sim signoff/allquiet.toml BENCH
--corner CORNER`` (``--at lo_on=1`` for off):

============================== ============ ============ ============ ========
row (bench)                    typical      slow_cold    fast_hot     limit
============================== ============ ============ ============ ========
terminal_voltage (mixer_tran)  1.294488 V   1.303854 V   1.320000 V   1.32 V
terminal_voltage_off (off)     1.200030 V   1.080032 V   1.320000 V   1.32 V
terminal_voltage_entry (entry) 1.297091 V   1.307137 V   1.322014 V   1.32 V
============================== ============ ============ ============ ========

At 1.08 V and 105 C, where mixer_tran runs for the crossing rows, its session prints
1.256, 1.288 and 1.225 V at tt, ss and ff, though no row reads it there.

At typical and slow_cold the on state's worst pair is the bleeder's top device, whose gate the
LO takes below vss, so it sees its gate more than the supply from its source. There it stays
under 1.32 V. At fast_hot the bleeder couplers' bias is higher and the trough stays over vss,
and the worst pair is a device across the rails at exactly 1.32 V. Before the on and off lines
were held inside their rails, the on line's LO ripple reached 1.320375 V there.

Waking
------

When en rises, the parks release, the start-up pull-up charges startup_gate and the kick device
pulls pmos_gate down, as at power-up. The reference's outputs then settle the replicas, and the
bias filters (1 kohm with 1.35 pF) follow within nanoseconds. The wakeup row measures the time
from en crossing vdd/2 until the supply current stays within 2% of its final value. It prints
only when the final value is within 5% of the operating point with en high, so that a
reference resting at zero current cannot pass.

The gain after en rises is recorded once, outside CI, by ``make wakeup-gain`` (whole mixer,
RF at -40 dBm and LO at 0 dBm, about 6 us of transient on the schematic). It prints the gain of
each IF period after the crossing and ``within_1db_us``, the time after which every period is
within 1 dB of the last one. On the present circuit the gain is not within 1 dB 0.1 us after en
rises (failing): the IF output returns only once the reference has started, which the 1.2 pF on
its start-up gate delays.

Results
-------

Figures from the extracted core (``make layout``) and the schematic of the other blocks, at
commit 74058b8, from ``signoff sim signoff/allquiet.toml off --corner CORNER --at lo_on=L`` and
``signoff sim signoff/allquiet.toml wakeup --corner CORNER``. The column 0e74efb gives the
figures before the on and off lines were held inside their rails and the park of bias_bleed
was made stronger.

================================ ========== ========== ========== ========== =========
row (figure)                     typical    slow_cold  fast_hot   0e74efb    limit
                                                                  worst
================================ ========== ========== ========== ========== =========
off_current, LO at rest          0.440 uA   0.273 uA   4.60 uA    4.73 uA    1 uA at typical, 10 uA
off_current, LO at 0 dBm         0.445 uA   0.273 uA   4.60 uA    4.87 uA    1 uA at typical, 10 uA
off_overstress, LO at 0 dBm      +0.030 mV  +0.032 mV  0 mV       +0.043 mV  0 mV
IF pins in off, LO at rest       0.36 mV    0.38 mV    1.54 mV    1.74 mV
IF pins in off, LO at 0 dBm      0.54 mV    0.49 mV    1.39 mV    1.99 mV
wakeup at -40 C                  0.363 us   0.530 us   0.233 us   0.443 us   5 us
wakeup at 105 C                  0.506 us   0.711 us   0.386 us   0.528 us   5 us
================================ ========== ========== ========== ========== =========

The off current at typical rose from 0.15 to 0.44 uA: about 0.12 uA is the device that holds the
on and off lines inside their rails, and the rest is the stronger sink on bias_bleed. Wake-up is
0.08 to 0.18 us slower, because the off line now falls through the weak xoff_n.

The off_overstress row is still not met, but the excess fell from 10 to 16 mV at eaa0485 to
0.03 mV at typical and slow_cold, and fast_hot now prints 0 mV. What remains is the LO ripple on
bias_gm, parked at vss, against vdd (xout_gm). Any ripple on a line driven to a rail takes it
past that rail, so the decoupling makes the excess small but not zero. The largest node over
the supply with the LO running is the bleed node, at up to 0.13 V over vdd, but no kit device
has it and a rail as two terminals. With the LO at rest every corner prints 0 mV, set by
devices across the rails.

At 0e74efb, against eaa0485, the off current with the LO at rest rose by 54 nA at typical, from
the second diode pair and the sink on bias_bleed, and by 0.8 uA at fast_hot, where bias_bleed
then sat 112 mV under vdd and the splitters passed more of the bleed node's swing. With the LO at 0 dBm
the fast_hot figure fell from 7.66 to 4.87 uA, because the bleeder pair no longer pumps from
vdd at each LO trough. On the schematic the same case reads 4.92 uA and +0.012 mV
(``signoff sim signoff/allquiet.toml off --corner fast_hot --at lo_on=1 --schematic``),
against 10.1 uA at eaa0485.

A floating en (50 fF, no driver) rests at 15 mV at fast_hot with the LO at 0 dBm on the
schematic, well under the inverter's threshold.

On the whole-mixer transient at typical (``signoff sim signoff/allquiet.toml mixer_tran
--corner typical``, extracted core) the headers cost 0.03 dB of gain, and the bleeder couplers'
pass gate changes the figures by less than 0.01 dB:

====================== ============ ============ ============ ============ ============
figure                 e01ab50      eaa0485      0e74efb      74058b8      limit
====================== ============ ============ ============ ============ ============
gain                   9.192 dB     9.166 dB     9.159 dB     9.159 dB     6 dB
compression            0.142 dB     0.144 dB     0.144 dB     0.144 dB     1 dB
power                  5.321 mW     5.310 mW     5.311 mW     5.311 mW     6 mW
gain, 1.08 V 105 C     9.179 dB     9.139 dB     9.133 dB     9.133 dB     6 dB
compression, 1.08 V    0.237 dB     0.247 dB     0.246 dB     0.246 dB     1 dB
====================== ============ ============ ============ ============ ============

The startup row at typical (``signoff sim signoff/allquiet.toml startup --corner typical``)
reads 0.133, 0.143, 3.1 and 2.52 us at 1 us and 100 us ramps and -40 and 105 C at 0e74efb,
against 0.119, 0.140, 3.12 and 2.52 us at eaa0485. The 1 us ramp at -40 C is 14 ns slower,
and its cause was not run down.

Benches
-------

=========== ========================================== ================== =====================
bench       transient                                  sessions a corner  minutes a session
=========== ========================================== ================== =====================
off         120 ns from the off operating point,       2 (lo_on 0 and 1)  1.0 to 1.2 at rest, 1.5 to 2.7 at 0 dBm
            LO at rest or at 0 dBm
wakeup      2 us off, then 30 us from en rising,       2 (-40 and 105 C)  0.2
            LO off
entry       from the on operating point, en falling    3 (lo_on 1, and    5.6 to 6.8 at 0 dBm,
            at 5 ns: 307 ns with the LO at 0 dBm, or   lo_on 0 at -40     under 0.1 at rest
            5.007 us with the LO at rest               and 105 C)
=========== ========================================== ================== =====================

The minutes are wall-clock times of the runs above, on the extracted core, on the shared
8-core machine with other sessions running. The entry bench at 0 dBm saves every device node
over its whole run, about 77,000 time points.

mixer_tran's -18 dBm session now saves every device node too, from 99 ns on. Run alone outside
signoff on the deck that signoff wrote at typical (one session, with other work on the machine),
the session took 261.5 s of CPU and 36.5 MB at its peak before the change, 229.6 s and 93.4 MB
with the nodes saved over the whole run, and 231.6 s and 62.4 MB with the output kept from 99 ns
on, as it is now. The CPU time moved by less than the spread between runs on the shared machine,
and the gain window's time steps and figures are the same as without the node saving.
