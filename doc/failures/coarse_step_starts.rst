Coarse time steps in the supply ramp
====================================

The residual and alternating decks take tstep = 1 ns, which ngspice also
takes as the largest step, so a 16.6 us run writes about 26,500 points. On the
extracted core a residual sample costs 9.2 minutes of CPU at tt
(``signoff sim signoff/adc.toml residual --corner tt --samples 2 -j 2``),
and the 30 samples of a sign-off run dominate its wall time.

Three ways to start with coarse steps were tried, and each failed:

- An operating point at full supply, with the latches and flops set by
  nodesets taken from a settled reset state (374 nodes). Under KLU and
  under the sparse solver, gmin stepping, source stepping and the transient
  operating point all stop with a singular matrix at internal nodes of the
  kit's rppd resistor. KLU refuses a nodeset on a node that touches only
  rppd terminals. ``uic`` with initial conditions stops at 10 ps.
- ``optran`` with a 2 us supply ramp, and a pulse source that forces a
  breakpoint every nanosecond through the ramp with a coarse maximum step.
  Both stop inside the ramp.
- A maximum step of 20 ns with the start-up capacitors of the bias in place
  (``tran 1n 16.6u 0 20n`` in a copy of the residual deck, same command as
  above). It stops at 0.54 us with "timestep too small" at vdda, while the
  supply is near 0.27 V, where the logic of the phase generator and the level
  shifters wakes up.

ngspice cannot change its largest step inside one transient, so a deck that
needs fine steps in its ramp keeps them to the end. The item stays open in
``signoff/pending`` as ``deck_step``. The next candidate is a supply ramp
that the circuit survives with coarse steps, which means finding which latch
of the phase generator fails to resolve near 0.3 V.
