Switch noise, attempt 1
=======================

Smaller common node. Bias-step cut of the schematic from ``benches/bias_step.py``
(reference mixer's IF DC shift over this mixer's for 1 mV on one switch gate).

Switches 120 to 40 um, splitters 35 to 20 um and the transconductor 140 to
100 um, each with its replica scaled. The cut rose from 0.79 to 2.10 dB at
typical and from 0.74 to 1.10 dB at slow_cold, with gain 9.90 and 8.42 dB.
It missed because the reference mixer's own shift fell almost as much as
this mixer's (503 against 395 uV at typical), so most of the common-node
charge is common to both. Kept as the base of the next attempts.
