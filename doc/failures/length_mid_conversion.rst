Length changed during a conversion
==================================

The controller compared its cycle counter with the length decoded from
``length`` at every falling edge, and ``length`` was not held in a register.
In a run outside the logic testbench, ``length`` moved from 10 (4,096 cycles)
to 00 (64 cycles) 100 cycles into a conversion. The counter had passed 63, so
it ran on to 8,191, wrapped, and ended the conversion after 8,289 falling
edges with a code of 64.

The controller now takes ``length`` into a register on every falling edge of
reset, so a change inside a conversion applies to the next one. The logic
testbench moves ``length`` 100 cycles into a 4,096-cycle conversion and 10
cycles into a 64-cycle one, and checks each length, code and the conversion
after it. With the controller before the fix these cases gave 4 failures of
278 checks, and with the fix none of 292 (Icarus, ideal model).
