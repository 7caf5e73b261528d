Integrator nodes below vssa while the phase generator wakes
===========================================================

In every supply ramp, x, n2, out and y were pulled below vssa as the phase
generator woke (design review, LR14). Copies of the conversion deck, stopped
at 7 us of its 10 us ramp, gave out at -0.28 V (tt), -0.44 V at 5.2 us
(ss_cold) and -0.19 V (ff_hot) with commit 7a1e764. Two events cause this,
and both move C1's bottom plate while the OTA and the reset loop are not yet
working.

The first event is common to every ramp. The reference is at 1.0 V from
time zero while VDDA starts at zero, so phi2_ref_b sits at vssa and S1r's
pMOS conducts from vref. C1's bottom plate starts at 0.91 to 1.0 V with x at
vssa, and stays there after the generator turns S1r off. Once the generator
holds its reset state with D = 0, S1g closes and takes c1_bottom to vssa
in about 40 ns. C1 couples that step onto x, which S2x joins to n2 in reset,
and C2 carries it on to out. With the lean generator (commit bff1405), S1g
closes at VDDA 0.53 V (conversion, ff_hot) to 1.23 V (residual, ss_cold).
The lowest nodes over the ramp are below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Ramp copy, bff1405
     - x
     - n2
     - out
     - y
   * - conversion, tt
     - -0.33 V
     - -0.32 V
     - -0.20 V
     - -0.10 V
   * - conversion, ss_cold
     - -0.35 V
     - -0.33 V
     - -0.21 V
     - -0.11 V
   * - conversion, ff_hot
     - -0.31 V
     - -0.30 V
     - -0.19 V
     - -0.10 V
   * - residual, worse channel, tt
     - -0.38 V
     - -0.35 V
     - -0.22 V
     - -0.11 V
   * - residual, worse channel, ss_cold
     - -0.38 V
     - -0.35 V
     - -0.22 V
     - -0.12 V
   * - residual, worse channel, ff_hot
     - -0.35 V
     - -0.34 V
     - -0.21 V
     - -0.11 V

The second event made the deeper dips. The clock up-shifter's output follows
VDDA while VDDD is still below its input threshold, and gives a rising edge
on clk_h that no clk edge caused. A retiming flop that takes this edge before
its master has been written with reset_h lets reset1 fall, and the phases
run. In the conversion at ss_cold, 7a1e764 closed S3x and S1i from 5.05 us
(VDDA 1.11 V) until the clock shifter toggled, so c1_bottom moved from vref
to vin and y followed x down (out -0.44 V, y -0.48 V). The lean flops of
commit cb1e4c2 took such an edge in the nominal residual ramp at ff_hot
(x -0.55 V, n2 -0.39 V, out -0.38 V), and in three of eight channels of four
mismatch draws there, where 7a1e764 had held by chance.

The second event is fixed in the generator. reset_h now sets reset1 through
an AOI gate while reset2 is set, so reset1 rises as soon as reset_h is valid,
whatever edge the flop took. With bff1405 the phases stayed in reset in every
ramp copy: both decks at all three corners, and both channels of four
mismatch draws at ff_hot and at ss_cold (the kit's mismatch libraries with
ngspice seeds 1 to 4, not the sign-off's samples). In all of them reset2 was
set whenever the flop's output was low, which the hold needs.

The first event cannot be removed by the phase generator, because S1r
conducts from time zero, before any gate of the generator can drive it. The
junctions of the nMOS diffusions on x, n2, out and y (S3x, S2x, Saz, S3c,
their dummies and the OTA's output cascodes) are forward biased by these
voltages. An operating point of those devices alone, with x at -0.38 V, n2
at -0.35 V, out at -0.22 V and y at -0.115 V, gives 7.9 nA a channel at
ff_hot (7.0 nA of it in S3x's dummy, whose diffusion on x is the largest),
6.7 pA at tt and 0.4 pA at ss_cold. Ramp copies with an ammeter in the bulk
of each such device show no steady forward current above a few nA. Their
short peaks of up to 4 uA during the step are the junction capacitances
charging, and they are larger at -40 C than at 105 C. x and n2 stay below
-0.1 V for 0.7 to 2.5 us at ff_hot, so at most about 20 fC reaches the
substrate once per power-up. At ss_cold they stay there past 7 us of the
conversion's ramp, where the junctions carry well under 1 pA.

That current is harmless. It is below 8 nA even at 105 C, it flows only in
the ramp, and it has ended before reset is released, which then sets the
integrator state as it does before every conversion. No junction sees more
than 0.4 V of forward bias with bff1405. A reference that rises with VDDA
would avoid the step, but no run has tried it.

The ramp copies ran the residual deck to 1.2 to 2.4 us and the conversion
deck to 7 us with every node saved, on the cell files that ``signoff sim``
wrote for those benches with the phase generator swapped in. They were run
outside the project and are not committed.
