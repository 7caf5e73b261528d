Float switch dummy on the wrong side
====================================

The first cut of integrating_cap placed the half-size dummy of S2x on n2, as
the plan drew it. The integrator bench then showed an offset of -2.7 fC a
cycle at tt (vin = 0, D = 0), more than five times the whole residual limit of
0.49 fC. Taking the dummy out changed the offset by only 0.13 fC.

The dummy is on while n2 is frozen, and the charge it pulls into its channel
comes from n2 itself, so the island keeps the same total and the dummy
cancels nothing. The charge that matters is the share of the S2x channel that
leaves towards x when S2x opens, because the sample-phase loop moves it onto
C3, where S3c discards it. A dummy on x, gated by phi2_x_b, releases its
charge onto x at the start of the integrate phase, while x already belongs to
the island, and returns that share. With the dummy moved to x the offset fell
to -0.21 fC at the same sizes, and to -0.17 fC (tt), -0.03 fC (ss_cold) and
-0.21 fC (ff_hot) with the final S2x and S3x of 0.6 um.
