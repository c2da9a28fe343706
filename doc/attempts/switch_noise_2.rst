Switch noise, attempt 2
=======================

Lower LO amplitude at the quad. Bias-step cut of the schematic from ``benches/bias_step.py``
(reference mixer's IF DC shift over this mixer's for 1 mV on one switch gate).

Attempt 1 with 0.6 pF quad couplers, 0.37 V a gate instead of 0.41 V. The
reference's direct term grows as the amplitude falls, the charge terms do
not. The cut was 2.73 dB at typical and 1.26 dB at slow_cold, with gain 9.71
and 8.27 dB. It missed because the charge terms of this mixer (400 uV at
typical) still exceed half the reference's shift. Kept.
