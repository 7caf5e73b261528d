Slow transient runs at ss_cold
==============================

The first full sign-off run spent more than 37 minutes on each residual
sample at ss_cold, against 7 minutes at tt, and would not have finished
within the CI limit. A 1 us slice of the ss_cold deck took 165 s for only
1,033 time points and three Newton iterations a point. ngspice's own
statistics put 145 s of that in matrix factorisation: at -40 C the default
sparse solver picks pivots that fill the matrix in. With ``klu`` in the
simulator options the same slice took 9 s. The option is set in the
configuration for every bench, and the block benches at tt gave the same
figures with both solvers. KLU must not be used for ``.noise``, which no bench
runs.

The first clean-clone CI run with KLU showed that the ``stability`` bench's
operating point fails under it at ss_cold and ff_hot: the bias's rppd
resistor reports a singular matrix at its internal node, and gmin and source
stepping both fail. That bench is an operating point and three AC sweeps,
under a minute with either solver, so its deck selects the sparse solver
again. ``signoff sim signoff/adc.toml stability`` then gave 87.8, 87.8 and
87.3 degrees for the integrate phase at tt, ss_cold and ff_hot, the figures
of the sparse runs before.
