Length changed during a conversion
==================================

The controller compares its cycle counter with the length decoded from
``length`` at every falling edge, and ``length`` is not held in a register.
In a test outside the logic testbench, ``length`` moved from 10 (4,096
cycles) to 00 (64 cycles) 100 cycles into a conversion. The counter had
passed 63, so it ran on to 8,191, wrapped, and ended the conversion after
8,289 falling edges with a code of 64.

This stays open. The specification changes the length between conversions
only, and the logic testbench does so after each valid. Holding ``length`` in
a register on the edge that ends reset would remove the case, but it changes
the controller that the transistor benches run through d_cosim, so it is left
for a decision.
