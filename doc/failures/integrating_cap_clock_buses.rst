Clock buses over the x bus of the integrating capacitor
=======================================================

The first drawing of integrating_cap put the gate buses of S2x and its dummy
straight above the switch pair and the x bus straight below it, 2.4 um apart,
and both clock buses ran left over the x bus to their tracks. Magic gave
94 aF from phi2_x to x and 56 aF from phi2_x_b to x, and the island_charge
bench read 0.166 fC at tt against its limit of 0.17 fC. The same bench reads
0.047 fC on the extracted netlist with the wiring capacitors left out.

Both clocks swing the full supply, and each couples into x once in a cycle
where the charge is integrated (phi2_x rising and phi2_x_b falling at the
start of P2) and once where S3x carries it onto C3. A wire from either clock
to x therefore leaves about 3.3 V times its capacitance on C2 each cycle,
with opposite signs for the two clocks, so only their difference counts. The
38 aF of difference gave 0.12 fC.

A vssa line on metal2 now runs between the row and the gate buses, from the
x track to the end of the row. The two couplings are 23 aF and 26 aF, mostly
the gates' own poly beside the x contact strips, and the bench reads
0.035 fC at tt.
