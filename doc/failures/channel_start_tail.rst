Channel figures read while the start still settled
==================================================

The residual, alternating, charge and model decks ramped the supplies over
2 us, held reset for four more clock cycles and released it at 6.05 us (4.05 us
in the charge deck). At ss_cold the channel was still settling when the
figures were read. In residual sample 1 the drift at vin = 0 over cycles 1 to 9
after reset was 41,100, 20,674, 8,350, 3,329, 1,331, 538, 223, 98 and 48 ppm,
falling by about 0.4 a cycle, and the printed zero_ppm of 132 to 177 ppm over
the ten samples was mostly this tail (design review, LR15).

Cause
-----

Two slow tails overlap, both with the time constant of vcm_x, about 1.1 us
at ss_cold:

* vcm_x settles from the supply ramp. In a trial deck whose clock paused
  from 2 us to 12.5 us, vcm_x moved by 477 uV from 10 to 11 us, 190 uV from
  11 to 12 us and 20 uV in the microsecond before the first cycle after reset.
* In the full case, cycle 1 runs with D = 0 and moves a whole packet, which
  the channel takes about ten cycles to recover from. With the references
  settled, the drift at vin = Vr still read -278, -283, -123, -51, -23, -11,
  -6.2, -4.4 and -3.8 ppm over cycles 4 to 12 (sample 1).

Fix
---

The clock runs two cycles in the ramp and then pauses until 17.5 us. Reset is
released at 19.05 us. Without clock edges the steps grow to 20 ns, so the
15.5 us pause costs about as much as half a clocked cycle. The residual deck
then runs 12 cycles after reset and fits the drift over the last three. Each
drift figure is checked against the drifts it is fitted on: where they still
differ by more than the figure's 4 ppm resolution, the bench prints every
per-cycle drift and fails. The model bench prints the spread of its two
table cycles at vin = 0, which the row model_start_settled holds to the same
4 ppm, so that the bench still gives its INL when the start has not died out
(doc/failures/faults_after_joined_core.rst).

.. list-table::
   :header-rows: 1

   * - Figure, samples 1 and 2
     - ss_cold, after
     - tt, before
     - tt, after
   * - zero_ppm
     - 23.24, 15.09
     - 5.24, 53.48
     - 3.86, 68.28
   * - full_ppm
     - 4.77, 51.35
     - 63.27, 149.27
     - 59.27, 146.43
   * - step_mv
     - 243.13, 242.64
     - 250.00, 249.80
     - 247.64, 247.38
   * - accepted time points
     - 20,455, 20,137
     - 20,255, 20,075
     - 21,136, 20,958

Every figure is from ``signoff sim signoff/adc.toml residual --samples 2``,
with the extracted core and the other blocks as schematics, before on commit
c151aba and after on commit 1fc8b2a. The last three drifts of the zero case
agree within 0.7 ppm in every run after the change, and those of the full
case within 2.9 ppm. At tt the step is about 1% smaller than before, because
vcm_x no longer drifts under the first cycle. The deck is 15 us longer but
holds as many clocked cycles as before, and the two samples took 744 s of CPU
at tt against 788 s before.

The start of the full case cannot be moved, because reset forces the decision
of cycle 1 to 0. A trial that held the full channel at vin = 0 through cycle 1
and took the step in its last cycle instead did not settle sooner. The
sample-phase step from 0 to Vr in cycle 2 left drifts of -9,225 and +7,159 ppm
and a tail of its own, and the return to vin = 0 after a P2 on vref pulled n2
to -69 mV and y to -102 mV (ss_cold, sample 1). The same trial with the full
channel's decision on a source of its own, in place of vdda, stopped in the
supply ramp at 1.06 us on the kit's NaN (``coarse_step_starts.rst``) with the
decision on a PWL source. With a behavioural copy of vdda, one sample had not
passed 2.1 us after 4.6 minutes of CPU, where the whole deck takes about 6,
so the tie stays on vdda.
