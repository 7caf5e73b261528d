Start-up testbench passed a dead core
=====================================

The first version of the startup testbench took 95% of the current found at
the end of the run as its target. With the start-up device miswired the core
never left its zero-current state, the final current was about 0.1 nA, and
settle_us read 0, a pass. The testbench now reads the remaining 20 us whenever
the final current is under half of the 5 uA design value, so a core that never
starts fails the row.
