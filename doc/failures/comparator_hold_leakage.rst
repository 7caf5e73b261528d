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
capacitor is 200 fF. Held for 20 us at ff_hot with the preamp output at its
low rail, the reference moved by 1.4 mV/ms, about 0.01 mV/ms referred to the
comparator input.
