Looser truncation tolerance in the channel decks
================================================

The residual deck was run at tt with a ``.options trtol=...`` line of its
own after the includes, to trade accuracy of the time steps for CPU. In the
run deck that signoff writes, the configuration's option line comes first and
the bench's deck follows, and a later ``.options`` line overrides an earlier
one (tried on an RC deck with reltol), so the deck's own line takes effect.

.. list-table::
   :header-rows: 1

   * - Setting, samples 1 and 2
     - Result
     - Accepted and rejected points
     - ngspice CPU
     - zero_ppm, full_ppm
   * - as configured
     - both ran to the end
     - 21,136 and 6,201, 20,958 and 5,954
     - 374 s, 368 s
     - 3.86 and 59.27, 68.28 and 146.43
   * - trtol = 28
     - sample 2 stopped at 0.57 us
     - 15,007 and 3,478 (sample 1)
     - 244 s (sample 1)
     - 7.76 and 57.99 (sample 1)
   * - trtol = 14
     - sample 1 stopped at 17.50 us, sample 2 at 1.13 us
     -
     -
     -

Every run is ``signoff sim signoff/adc.toml residual --corner tt --samples 2``
on the benches of commit 1fc8b2a. Each stop was "timestep too small" at vdda,
the NaN of the kit's PSP model after a failed Newton iteration
(``coarse_step_starts.rst``): two in the supply ramp and one on the first
clock edge after the pause. Which step led into each failure was not traced.
Since a sample that stops fails its rows, the configured tolerance is kept. The other channel decks share this start and
these edges and were not tried.
