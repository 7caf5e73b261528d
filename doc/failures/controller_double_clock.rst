Controller clocked twice through its input bridge
=================================================

In the first transistor bench the controller in Icarus toggled twice on each
clock edge, and its outputs fell back a fraction of a nanosecond after they
rose. The XSPICE ``adc_bridge`` on the clock had ``in_low = 0.5`` and
``in_high = 0.7``. Between the two it drives the unknown state, so a 1 ns edge
reached the controller as 0 to X and X to 1, and Verilog takes both as a
``posedge``. The fault showed only when the transient step was finer than the
edge.

Every bridge into the controller now has ``in_low`` equal to ``in_high`` at
0.6 V, half of VDDD, with its delays given explicitly.
