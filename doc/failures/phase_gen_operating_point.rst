Operating point of the phase_gen testbench
==========================================

The phase_gen testbench first started with every supply at its full value. The
operating point failed in gmin and source stepping and the transient stopped
with a timestep too small at its first point. The cell holds two flops, a
latch and five RC taps, and their feedback loops give the solver several
states to choose from. The testbench now ramps VDDA and VDDD from zero in
0.2 us, before the first clock edge at 0.5 us, so the starting point is all
nodes at zero and the flops take their state from the reset input.
