Alternating deck stopped on a step of its tied decision
=======================================================

In the clean-clone sign-off of commit 6ab88a1 the alternating deck at tt
stopped with "timestep too small" at 24.2503 us, 0.3 ns into a step of its
tied decision input (tie_alternate, 1 ns edges every 1 us from 20.25 us).
Every other transistor run of that sign-off went through.

Cause
-----

The decision steps lie 250 ns after the clock edges, outside the clock-edge
windows, so the steps there could grow to several nanoseconds. The tied
decision switches the phase generator's decision latch, and as at the clock
edges (doc/failures/shorted_dummy_timestep.rst) a Newton iteration that
fails on the kit's PSP leaves a NaN that no retry escapes.

Fix
---

The deck places corners every 0.5 ns from 1 ns before each decision step to
3 ns after it (commit eddc132). The alternating bench at tt then read
98.8 ppm in 135 s of CPU. The other corners and the whole sign-off have not
been rerun with it.
