Start-up node of the bias driven below ground in the supply ramp
================================================================

The conversion deck stopped with "timestep too small" in its 10 us supply
ramp at ss, -40 C: at 3.07 us with VDDA ramping to 3.6 V, and at 4.91 us with
VDDA ramping to 2.2 V and vin near Vr. Both stops fall where VDDA passes about
1.1 V. Moving vin, or adding or removing the deck's shunt options, moved a
run from failing to passing and back, so the landed ss_cold run passed by
chance.

The trouble is in the start-up of the bias. The node weak between the two
60 um pull-ups (xmw2 from VDDA, xmw1 on to st) has no other connection. While
VDDA rises below their threshold, the models hand part of the growing channel
charge of these large gates to the drain, and the only thing that can supply
it is the small capacitance of weak itself. At ss, -40 C and a ramp to 3.6 V,
weak falls to -1.3 V at a VDDA of 0.79 V and to -5.9 V at 0.94 V. When the
pull-ups turn on near 1.1 V, xmw2 has 7 V across it, and the solver fails or
barely passes. st, the drain of xmw1, later dips to -0.42 V in the same way.
The bias alone, ramped in a deck outside the project, shows the same waveform
with a maximum step of 5 ns and of 0.2 ns, so it comes from the device
equations and not from the step size.

The fix belongs in the bias: a 54 fF MIM capacitor (6 um by 6 um) from weak
to VDDA and another from st to VDDA, so that both nodes follow the rising
supply. In the same deck outside the project neither node then goes below
ground, and the conversion deck with the shunt options at ss_cold and 3.6 V,
which had stopped at 3.07 us, passes the whole ramp.

The shunt of 1 Tohm and 0.1 fF from every node is taken out of the conversion
deck. It was added for this failure, and it draws about 0.6 fC a cycle from x
and n2, above the 0.49 fC residual limit. Without it,
``signoff sim signoff/adc.toml conversion --corner ss_cold --at vdd=3.6``
gave code 19 on the schematic, and ``--corner tt`` gave code 19 and 82.9 uA,
both still with the start-up unchanged.

The fix does not make every ramp converge. With a maximum step of 20 ns the
conversion deck at tt still stops at 2.4 us (VDDA near 0.8 V) with the fix in
place, while the flops and latches of the phase generator wake up, and the
residual deck stops in its 2 us ramp at 0.35 us without it. Both decks keep
their fine steps until the ramp itself converges with coarse ones.
