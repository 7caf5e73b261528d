Conversion at ss, -40 C and 3.6 V stopped in the supply ramp at vin = 0
======================================================================

``signoff sim signoff/adc.toml conversion -j 1 --corner ss_cold --at vdd=3.6
--at vin_v=0`` (commit ed8e249, extracted core) stopped after 9 s of CPU with
"timestep too small" at 3.11 us, where the 10 us ramp has brought VDDA to
1.12 V. The same crossing at vin = 0.3 Vr has finished on the same circuits
with code 19.

A copy of the run that saves every node up to the stop shows no node more
than 0.12 V outside the supplies, apart from the bench's own inputs (vref,
and clk at full VDDD from the start). The bias start-up nodes weak and st
sit at 0.94 V and 0.96 V and never went below ground, so the failure of
doc/failures/startup_node_below_ground.rst is not back. The nodes that move
in the last accepted points are those of the two reset retiming flops of the
phase generator (xr1, xr2: reset1, reset2_b and their master and slave
nodes), which are resolving with every device in weak inversion at this
supply. The accepted step was 1 ns, and the next step fell to 6e-21 s
without one accepted point. This matches the failure of
doc/failures/coarse_step_starts.rst, where a Newton iteration in a logic
transition of the phase generator runs away, the kit's compiled PSP model
returns a NaN, and ngspice restarts every retry from that iterate. The copy
rerun with ``set ngdebug`` reads "non-convergence, node vdda is nan" at every
retry before the same stop.
The input only changes which step lands on the transition, as vin did on the
schematic before the start-up capacitors were added.

The circuit is not at fault, since the flops take their state from the reset
input once the supply is up, and no size in the phase generator would remove
the model's missing voltage limiting. The same deck at 3.59 V, which moves
every step of the ramp, passed it and gave code 0 (doc/crossings.rst).

Two changes each carried the crossing through the ramp on their own. The
conversion deck now has the breakpoint windows of the channel decks. A
source with corners every 5 ns through the 10 us ramp holds the step near
1 ns there, and another holds it near 1 ns from 10 ns before each clock edge
to 60 ns after it, with steps of up to 20 ns between them. With these and
the old flops, the crossing ran to the end and gave code 0 (``signoff sim
signoff/crossings.toml conversion_deck -j 1 --corner ss_cold --at vdd=3.6
--at vin_v=0``, commit 3b77068, integrator core extracted with its fingers
joined, 1,294 s of CPU). The lean phase generator of commit bff1405 replaced
both flops. They now share the generator's clock pair and store on weak
keepers, and reset_h can set reset1 directly (doc/phase_gen.rst). On the
unwindowed deck of commit 7a1e764 a copy stopped at 5 us stopped at 3.11 us
with the old flops and passed with the new ones, and the whole conversion
then gave code 0 (doc/crossings.rst). The kit's model still has no voltage
limiting, so a later change can move a step onto such a transition again.
