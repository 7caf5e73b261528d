Shorted dummy stopped the transient at the first clock edge after reset
=======================================================================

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

Fix
---

``layout/join_fingers.py`` drops every MOS instance whose four terminals are
one net. Such a device carries no current and no charge between nets, and
LVS drops it as well. The joined netlists now hold 36 (core), 44
(comparator) and 17 (bias) MOS instances. Sample 7's deck with the
dummies dropped ran through the edge.
