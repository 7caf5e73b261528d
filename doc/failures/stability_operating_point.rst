Operating point of the stability testbench
==========================================

Once the ideal references and the autozero transconductor were replaced by the
bias block and the comparator, the operating point of the stability testbench
failed at ff_hot in gmin and source stepping. ngspice then fell back to a
transient operating point, which left the loops unsettled (out at 0.78 V
instead of the 0.91 V trip point, OTA gain -60 dB) and still printed figures.

x has no DC path outside reset, so each integrate and sample channel gets its
operating point from a second comparator held in reset, joined through 1 TH
and grounded at AC through 1 F. n2 floats in the sample phase. With 10 Tohm of
shunt at every node each channel converged alone, but not together with the
others. The shunt is now 1 Tohm, which converges in a few seconds at every
corner and at both supply crossings. The testbench also checks the operating
point first and prints no figure unless every OTA input pair is within 5 mV of
balance.

The first inductors were 1 GH. With the 6 pF on x they resonated near 2 Hz,
which put the loop phase at 1 Hz within a degree of 180 and left the
unwrapped phase, and with it the margin, one sign slip from a 360 degree
error. At 1 TH the resonance is below 0.1 Hz and the phase at 1 Hz is within
15 degrees of zero.
