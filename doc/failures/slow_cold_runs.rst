Slow transient runs at ss_cold
==============================

The first full sign-off run spent more than 37 minutes on each residual
sample at ss_cold, against 7 minutes at tt, and would not have finished
within the CI limit. A 1 us slice of the ss_cold deck took 165 s for only
1,033 time points and three Newton iterations a point. ngspice's own
statistics put 145 s of that in matrix factorisation: at -40 C the default
sparse solver picks pivots that fill the matrix in. With ``klu`` in the
simulator options the same slice took 9 s. The option is set for every
bench, and the block benches at tt gave the same figures with both solvers.
KLU must not be used for ``.noise``, which no bench runs.
