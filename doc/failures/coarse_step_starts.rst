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
``signoff/pending`` as ``deck_step``.

Cause of the failures
---------------------

Every failure above is a NaN in the solution. With ``set ngdebug`` the log
reads "non-convergence, node vdda is nan" before the timestep error, and
every retry down to a step of 1e-20 s fails, so once the NaN appears the run
never recovers. A single channel (bias, level shifter, phase generator,
integrator core and C2, supplies ramped over 2 us) shows it within a
microsecond with a 10 ns largest step.

An instrumented run of that channel, which wrapped the compiled device
evaluation to name the first instance that returns a NaN and logged every
Newton iterate, gave the sequence. A step of the supply ramp near 0.54 us does
not converge and runs about 100 iterations. The first large Newton updates,
20 to 70 V, land on the middle nodes of the series stacks in the phase
generator's NAND and NOR gates, and spread to the internal bulk nodes of the
same transistors. At the last iteration a pMOS of one NAND gate returns a NaN
at a bias of tens of kilovolts. The kit's compiled PSP model carries no
voltage limiting, so nothing bounds these updates. ngspice then restarts the
rejected step from the last iterate rather than from the last accepted point,
so every retry starts from the NaN. The same pattern stopped the full
residual deck with ``reltol = 1e-3`` at 7.01 us with a 1 ns largest step.

None of the following survived every one of six settings of that channel
(largest step 2, 4, 10 and 20 ns, and ``reltol`` 3e-4 and 1e-3 at 10 ns):
1 Gohm or 10 Mohm from each stack node to its rail, ``cshunt`` of 1e-14 F,
``rshunt`` of 1e12 and 1e13 ohm, ``pivrel = 0.1``, ``pivtol = 1e-9``,
``gmin = 1e-15``, trapezoidal integration, ``maxord = 1``, and other values
of ``trtol`` and ``chgtol``. Each only moved the failure, as removing one
dummy transistor does. ``itl4`` has no effect, since a failed attempt runs
about 100 iterations whatever it is set to. A fix belongs in the simulator
(restarting a rejected step from the accepted solution) or in the compiled
model (limiting), and neither is the project's. The decks keep the 1 ns
largest step, which no sign-off run has yet failed with.

The conversion deck's 5 ns largest step has the same weakness. Releasing
rst_n at 0.25 us instead of 12.25 us, which leaves the analog stimulus the
same up to 32 us and only moves one breakpoint, stopped the deck at 5.67 us
at tt with the same timestep error (``signoff sim signoff/adc.toml
conversion --corner tt``). The deck keeps its release at 12.25 us, whose
runs have finished at every corner and crossing so far.
