Coarse time steps in the channel decks
======================================

The residual, alternating and model channel decks ran with a 1 ns largest
step for their whole length, because every coarser step stopped with
"timestep too small" at vdda. A residual sample then wrote about 28,800
accepted points in 16.6 us and cost 7.5 to 7.9 minutes of CPU at tt
(``signoff sim signoff/adc.toml residual --corner tt --samples 2 -j 1``).
The decks now take steps of up to 20 ns where nothing switches, and keep
steps near 1 ns where the logic switches by placing breakpoints there.

Cause of the failures
---------------------

Every failure is a NaN in the solution. With ``set ngdebug`` the log reads
"non-convergence, node vdda is nan" before the timestep error, and every
retry down to a step of 1e-20 s fails, so once the NaN appears the run never
recovers. A single channel (bias, level shifter, phase generator, integrator
core and C2, supplies ramped over 2 us) shows it within a microsecond with a
10 ns largest step.

An instrumented run of that channel, which wrapped the compiled device
evaluation to name the first instance that returns a NaN and logged every
Newton iterate, gave the sequence. A step of the supply ramp near 0.54 us does
not converge and runs about 100 iterations. The first large Newton updates,
20 to 70 V, land on the middle nodes of the series stacks in the phase
generator's NAND and NOR gates, and spread to the internal bulk nodes of the
same transistors. At the last iteration a pMOS of one NAND gate returns a NaN
at a bias of tens of kilovolts. The kit's compiled PSP model carries no
voltage limiting, so nothing bounds these updates.

ngspice then retries the rejected step from the last iterate. After a failed
Newton iteration ``dctran.c`` cuts the step by 8 and calls ``NIiter`` again.
Built-in devices predict their voltages from the accepted points in that
mode, but the OSDI load passes ``CKTrhsOld``, the last iterate of the failed
attempt, to the PSP (``osdiload.c``), so every retry starts from the NaN. A
step that is rejected for its truncation error restarts from a converged
solution and is harmless. A coarse run is therefore safe only where no Newton
iteration fails, which means small steps wherever a gate switches.

Breakpoints where the logic switches
------------------------------------

After every breakpoint ngspice cuts the order to 1 and the next step to a
tenth of the smaller of the previous step and the gap to the following
breakpoint, and it then grows the step by at most a factor of 2 a point. A
source on an otherwise idle node whose corners lie every 2 ns therefore
holds every step inside that span under 0.8 ns, whatever the largest step of
the transient. The decks place two such sources:

- corners every 5 ns through the 2 us supply ramp (a pulse of 101 periods),
  where the logic wakes up,
- corners every 2 ns from 10 ns before each clock edge to 60 ns after it,
  which covers the level shifters, the five delay taps of the phase
  generator, the strobe, the latch and the decision latch at every corner
  (the decision settles 41 ns after the edge at ss_cold).

The transient then takes ``tran 1n STOP 0 20n``. The tie and input steps of
the model channel deck are PWL corners of their own with 1 ns edges, and the
two gates that follow the tie switch within that edge, so they need no
window. The model channel deck takes its windows from the clock edges of its
schedule, whose sample phases are not all 500 ns long.

The attempts below were made on a copy of the residual deck with the run
folder's header and cells (``ngspice -b run.sp``, extracted core from Magic,
nominal devices), with windows that opened 1 ns before each edge. Without
the sources the 1 ns deck gave 26,630 accepted points, 98,021 Newton
iterations and 420 s of CPU at tt.

.. list-table::
   :header-rows: 1

   * - Sources, largest step
     - Corner
     - Result
   * - edge windows, 2 ns corners through the ramp, 20 ns
     - tt
     - ran to the end, 19,738 points, 365 s
   * - edge windows, no ramp source, 20 ns
     - tt
     - stopped at 0.353 us, "timestep too small" at vdda
   * - edge windows, no ramp source, 20 ns
     - ss_cold
     - stopped at 1.397 us, in the ramp between two windows
   * - edge windows, 5 ns corners through the ramp, 20 ns
     - tt
     - ran to the end, 17,138 points, 77,524 iterations, 321 s
   * - the same
     - ss_cold
     - ran to the end, 16,364 points, 283 s
   * - the same
     - ff_hot
     - ran to the end, 17,058 points, 298 s

With that setting the residual figures at tt were 62.45 and 91.68 ppm
against 62.85 and 92.05 ppm for the 1 ns deck, a step of 249.867 against
249.858 mV, and the lowest n2 and y 0.1754 and 0.5099 V against 0.1753 and
0.5102 V.

The first mismatch sample at tt (``signoff sim`` with ``--samples 2``) then
stopped at 7.00037 us with "timestep too small" at vdda, inside the falling
clock edge that starts the first integrate phase after reset, where steps were
already near 0.1 ns. The 1 ns deck had passed that sample. The state that the
20 ns steps leave just before the edge is enough to make the Newton iteration
fail there. Copies of that sample's deck ran to the end with each of three
changes:

.. list-table::
   :header-rows: 1

   * - Change
     - Points
     - CPU
     - zero_ppm, full_ppm
   * - none (1 ns deck, ``signoff sim``)
     - 28,989
     - 451 s
     - 5.00, 63.54
   * - windows from 10 ns before each edge, 20 ns
     - 20,255
     - 330 s
     - 5.24, 63.27
   * - windows from 1 ns before each edge, 10 ns
     - 20,133
     - 330 s
     - 5.39, 63.33
   * - windows from 1 ns before each edge, 5 ns
     - 21,322
     - 355 s
     - 5.35, 63.29

The decks now open each window 10 ns before the edge, so the last steps into
every edge are as short as with the 1 ns deck. With them two mismatch
samples ran to the end at each of tt, ss_cold and ff_hot (``signoff sim
signoff/adc.toml residual --corner CORNER --samples 2 -j 1``), as did the
model bench at tt and its longest channel run at ss_cold and ff_hot. One sample passing is no proof,
because the failure depends on the exact state, and the 1 ns deck itself
stopped at 7.01 us with ``reltol = 1e-3``.

Most of the remaining points lie in the windows. Within 60 ns of each edge
the truncation error alone holds the step near 0.1 ns while the taps, the
comparator and the OTA switch, which gives 70 to 80 points in each 5 ns in
which something switches, as many as with the 1 ns deck. Between the windows
a 1 us cycle now takes about 35 points instead of about 760.

Shorter ramp and reset
----------------------

A run with a 1 us ramp and reset released at 3.05 us (``tran 1n 13.6u 0
20n``, same windows) took 14,071 points and 220 s at tt, but its figures
moved far beyond their resolution: a step of 278.6 mV against 249.9 mV, and
residuals of 40.7 and 26.3 ppm against 62.4 and 91.7 ppm. The reference
vcm_x settles with a time constant of about 0.9 us after the bias starts, and
it was still 74 mV low when that reset ended. With the 6.05 us release vcm_x
is 5.6 mV low when reset ends, and it moves 11 uV over the cycles that the
fit uses. The decks keep their 2 us ramp and
six reset cycles.

Conversion deck
---------------

The conversion deck's largest step is 5 ns, with which its 10 us ramp runs.
Windows would need corners through the whole ramp, and between the windows a
20 ns step would save at most about 130 points of each cycle, where the
residual deck's windows hold about 1,000. The windows' own breakpoints add
about 140 points a cycle in the residual deck, so the conversion deck keeps
its step. This is an estimate from the residual deck's points, and the
conversion deck was not run with windows.

Releasing rst_n at 0.25 us instead of 12.25 us, which leaves the analog
stimulus the same up to 32 us and only moves one breakpoint, stopped the
conversion deck at 5.67 us at tt with the same timestep error
(``signoff sim signoff/adc.toml conversion --corner tt``). The deck keeps its
release at 12.25 us, whose runs have finished at every corner and crossing so
far.

Earlier attempts
----------------

Before the cause was known, three ways to start with coarse steps were
tried, and each failed:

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
  (``tran 1n 16.6u 0 20n`` in a copy of the residual deck). It stops at
  0.54 us with "timestep too small" at vdda, where the logic of the phase
  generator and the level shifters wakes up.

None of the following survived every one of six settings of the single
channel (largest step 2, 4, 10 and 20 ns, and ``reltol`` 3e-4 and 1e-3 at
10 ns): 1 Gohm or 10 Mohm from each stack node to its rail, ``cshunt`` of
1e-14 F, ``rshunt`` of 1e12 and 1e13 ohm, ``pivrel = 0.1``, ``pivtol =
1e-9``, ``gmin = 1e-15``, trapezoidal integration, ``maxord = 1``, and other
values of ``trtol`` and ``chgtol``. Each only moved the failure, as removing
one dummy transistor does. ``itl4`` has no effect, since a failed attempt runs
about 100 iterations whatever it is set to.
