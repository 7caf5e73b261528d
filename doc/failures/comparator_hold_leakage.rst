Leakage of the latch reference switch
=====================================

The switch that samples the preamp output onto the latch reference in reset
was first drawn 0.6 um wide at minimum length (0.45 um). During a conversion
the preamp output sits near vssa whenever the integrator output is below the
trip point, and the off switch then has 0.6 V across it with a gate-source
voltage of zero. A DC sweep at ff_hot gave 17 pA through it, which would pull
the 100 fF reference down by about 170 mV/ms. Over a 4,096-cycle conversion
that moves the trip point by a few mV and takes the second stage out of its
input range.

The switch is now 0.3 um by 1 um (1.4 pA in the same sweep) and the reference
capacitor is 200 fF. That current droops the reference by 7 mV/ms, about
29 mV over a 4,128-cycle conversion at ff_hot, which is about 0.2 mV referred to
the comparator input through the preamp's gain of 150, and harmless. An earlier version of this note gave
1.4 mV/ms, a slip of a factor of five in the division (design review LR16).
