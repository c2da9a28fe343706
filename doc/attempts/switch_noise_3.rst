Switch noise, attempt 3
=======================

Cascoded transconductor. Bias-step cut of the schematic from ``benches/bias_step.py``
(reference mixer's IF DC shift over this mixer's for 1 mV on one switch gate).

Attempt 2 with a 50 um cascode on each transconductor side, its gate 0.48 V
over the replica's gate from 85 uA in a 5.6 kohm rsil, and 880 ohm loads for
the gain. The cut was 3.23 dB at typical and 1.66 dB at slow_cold, with gain
10.22 and 8.06 dB, but -6.03 dB at fast_hot. The cascode's level follows
1/(mobility R) under constant-gm bias and grows by 1.35 at 105 C, which
puts the cascode in triode under the common node, and in the reference
mixer the transconductor too. The common node (0.50 to 0.63 V) cannot hold
two saturation voltages and keep the switch condition at 1.08 V. Dropped.
