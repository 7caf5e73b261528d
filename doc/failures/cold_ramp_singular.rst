Conversion at ss_cold stopped in the supply ramp
================================================

With the KLU solver the conversion deck at ss_cold stopped at 4.8 us, in the
10 us supply ramp, with "timestep too small" after warnings of a singular
matrix at the internal node of a phase generator delay resistor (rppd). At
4.8 us the supply is about 1.06 V, below the sum of the two thresholds at
-40 C, so every transistor around some nodes is off and the matrix is close
to losing rank; the warnings name the resistor model's internal node. The
same warning stops the operating point of the ``stability`` bench under KLU
(doc/failures/slow_cold_runs.rst). The sparse solver got past
the point but ran for more than 50 minutes.

Fix: the conversion deck sets ``rshunt=1e12`` and ``cshunt=1e-16``, 1 Tohm
and 0.1 fF from every node to ground. Both are far below the estimated wire
loads and leakage; 1 pA/V on the 4 pF hold node over a 1 us cycle is under
1 ppm of C1 Vr. ``signoff sim signoff/adc.toml conversion --corner ss_cold``
then gave, on the schematic, code 19, 57.6 uA and an output span of 0.30 to 1.28 V in about
16 minutes. Each option alone also finished with code 19.

The shunt options were later taken out of the deck. They only moved the
failure, whose cause is the start-up node of the bias
(doc/failures/startup_node_below_ground.rst).
