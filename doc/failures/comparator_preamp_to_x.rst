Drawn comparator coupled its preamp output into x
=================================================

With all four drawn blocks extracted, the residual bench at tt (mismatch
samples 1 and 2, commit 71f2057) stopped on sample 1 because its zero drift
still changed by 4.7 ppm over cycles 10 to 12. The drift read -278 ppm in
cycle 5 and -262 ppm in cycle 12, changing by about 2.4 ppm every cycle
while out moved by 68 uV a cycle, where the same sample settled with the
comparator as a schematic.

Cause
-----

The extracted comparator carried 0.46 fF from the preamp output to x. In the
switch row, Saz had its drain on the preamp output between the x strips of
its source and its dummy, and that strip crossed the x bus, which lay
farthest from the devices and ran under the other strips. The preamp output
moves by about 150 times the change of out, so in the decks that hold out
near the trip point every cycle's change of out returns onto x through that
capacitance and is integrated on C2. In a conversion the same path moves up
to 0.46 fF times the preamp's swing onto C2 each time the comparator
changes its mind.

Fix
---

Saz now has its drain on x, next to its dummy (the device is symmetric, and
the schematic lists it the same way), and the x bus is the row's nearest,
spanning only Saz and its dummy, so no preamp strip runs between x strips or
crosses the x bus. The extracted preamp-to-x capacitance fell to 0.09 fF.
The rerun (same bench, corner and samples) read -143 ppm in sample 1,
settled within 0.6 ppm over cycles 6 to 12, and -181 ppm in sample 2 as
before.
