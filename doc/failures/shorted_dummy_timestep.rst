Newton failure at the first clock edge after reset
==================================================

With the four drawn blocks extracted, the model bench's channel run and the
conversion bench's channel run at tt (commit 71f2057), and mismatch sample 7
of the residual bench at tt in the clean-clone sign-off of commit 99e8159,
stopped with "Timestep too small" at 19.5004 us, 0.4 ns into the first rising
clock edge after reset, with trouble at node vdda. The time was the same in
every deck and with every tolerance tried on sample 7 (abstol 1e-11, vntol
1e-5, gmin 1e-13, itl4 100).

Cause
-----

The bias's joined netlist held the follower pair's two end dummies as one
pMOS whose drain, gate, source and bulk were all on vdda. Magic gives such a
device the whole diffusion of its net as source area (80 um2 and 516 um of
perimeter against its 8 um of width). Taken out of sample 7's deck alone, the
run went through, as it did with the bias or the core as a schematic, and
with the comparator or the integrating capacitor as a schematic it still
stopped. The comparator's well dummy on vdda and the pair dummies on tail
are devices of the same kind.

First trial
-----------

``layout/join_fingers.py`` was made to drop every MOS instance whose four
terminals are one net, which LVS drops as well. Sample 7's deck then ran
through the edge, but the residual bench at tt with ten samples (commit
b3be9a6) stopped on sample 9 at the same 19.5004 us, and the comparator
bench on the comparator without its two shorted dummies took 531 s of CPU at
tt instead of 17 s, with the same figures. Why the dummies speed it up was
not traced. The dummies are kept, and the trial is undone.

Fix
---

On sample 9 too any one block as a schematic let the run through, and
so did a tighter reltol (5e-5), trtol = 10 or trapezoidal integration, but
not abstol = 1e-11. The step that failed was 0.41 ns long, taken after the
steps had doubled from the breakpoint at the edge, while the level shifter's
input stage switched. As in doc/failures/coarse_step_starts.rst, a Newton
iteration that fails on the kit's PSP leaves a NaN that every retry starts
from.

The edge windows of the channel, conversion and over-range decks, and the
model's channel deck, now place their corners every 0.5 ns over the first
3 ns of each clock edge, which holds the steps there under 0.2 ns. Sample
7's deck with the dummies ran through the edge with that grid, and sample
9's deck with that grid ran to its end in 229 s of CPU, as much as sample 1
took with the old grid. A tighter reltol would have cost about 20% more CPU
a sample (276 s against 229 s for sample 1), and trtol = 14 already stopped
these decks once (doc/failures/looser_step_tolerance.rst).
