Model INL from the channel's charge table
=========================================

The first runs of the model bench at tt (``signoff sim signoff/adc.toml model
--corner tt -j 1``, schematic blocks with the extracted core) gave an INL far
above the specification's 1 LSB. Each run changed the extraction, and the
figures below name the run.

Alternating history
-------------------

The table is measured with the largest steps that keep the state within half
a packet of the threshold, so every table cycle follows a cycle of the other
decision. In the first run the constant charge at vin = 0 with D = 0 came out
as 7,900 ppm of C1·Vr, against 126 ppm in the residual bench, and the D = 1
errors sat near -16,000 ppm. The charge of a cycle depended on the step that
C1's bottom plate took in its sample phase, from the last reference to vin,
by -0.5% to -0.8% of a packet for each Vr of step. The INL sweep then stopped,
because the offset moved the first transitions below its start.

Fix: the bench measures Vr once more with each decision after the other
reference than in the table, and takes that memory off every cycle before
the table is formed. The model adds the same term (``memory0`` and
``memory1``). With it the constant charge at vin = 0 fell to 78 ppm a cycle
(feedthrough and leakage together), beside the residual bench's figure. A
memory that is the same for both decisions sums to a gain on both packets and
leaves the code alone.

Release of reset
----------------

The state after the edge that ends reset is 1.0% of a packet above the
threshold at tt (``release_charge``), so code 1 reaches down to vin = -10 mV,
10 LSB at 1,024 cycles. The first transition lies on the stored threshold
(vin = 0 reads 0 or 1) and moves with the release rather than with the
conversion, so the INL fit runs through transitions 2 and N - 1 and leaves
transition 1 and code 1 out of the worst INL and DNL.

Step-dependent charge
---------------------

With both fixes the bench gave ``inl_lsb`` = 2.60, ``inl12_lsb`` = 10.4,
``dnl_lsb`` = 0.054 and no missing code at tt, a bow with its largest
distance near mid-scale. After the endpoint fit the D = 0 errors are +800 to
+1,400 ppm for the inputs whose table step is half a packet or more, and
about -50 ppm below. The D = 1 errors fall from about +100 ppm at 0.125 Vr to
-4,200 ppm at Vr, and the cycle at vin = 0 with D = 1, the second of the
table, reads -4,600 ppm.

The output is still moving at the end of every integrate phase, by up to
1.6 mV in the last 100 ns (0.6% of a packet), in proportion to the output's
travel from the sample phase to the new state, and so with the previous
cycle. The charge of a cycle is read from the output just before the rising
edge, so these tails enter the table as errors that a conversion may not
show. They are not separated from the charge error yet, and the 2.60 LSB is
therefore not known to be the converter's own INL.

The same bench at the other corners (``--corner ff_hot`` and ``--corner
ss_cold``) gave ``inl_lsb`` = 0.96 and 8.25, ``inl12_lsb`` = 3.79 and 33.2,
and no missing code. At ss_cold the memory is -1.7% (D = 0) and -0.9%
(D = 1) of a packet for each Vr of sample step, and the release charge 5.6%,
so the tails weigh most there.

A trial deck outside the project then ran the same channel at tt with the
decisions that a conversion makes at each input: nine rational inputs (0,
1/5, 1/4, 1/3, 1/2, 2/3, 3/4, 4/5 and 1 of Vr), each for one period to let
the history of the last input die out and one period to measure. The packets
of a period cancel and the output's tail is the same at its two ends, so the
period's charge beyond its packets is the error a cycle of a conversion at
that input. The measured periods gave -34 to -184 ppm of C1·Vr a cycle,
while the first periods after each change of input read -1,155 to
+1,007 ppm, which is the history that the single-cycle table had carried. The
bow of these errors between the ends of the range comes to 0.17 LSB at
1,024 cycles.

Fix: the bench measures its table this way, two periods at each input, and
the memory term is gone from the model, because the sample steps of a period
add up to zero. With it ``signoff sim signoff/adc.toml model --corner
CORNER -j 1`` gave, on the schematic blocks with the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - inl_lsb
     - inl12_lsb
     - dnl_lsb
     - missing codes
     - largest period error
   * - tt
     - 0.38
     - 1.54
     - 0.050
     - 0
     - 149 ppm
   * - ss_cold
     - 0.62
     - 2.53
     - 0.050
     - 0
     - 303 ppm
   * - ff_hot
     - 0.30
     - 1.13
     - 0.050
     - 0
     - 267 ppm

The 4,096-cycle stretch row stays unmet at ss_cold. No transistor conversion
over 1,024 cycles has been run to check the bow, because one would take
about five hours of CPU time.
