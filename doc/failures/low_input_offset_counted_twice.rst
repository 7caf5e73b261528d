Low-input charge on the integrator bench
========================================

The project's row low_input_charge read 463 ppm of C1·Vr at ff_hot against
its 488 ppm (413 ppm with the schematic core), the least margin of any row.
The integrator bench that gave it ran one cycle after reset in 19 copies of
the core and C2, with ideal vcm_x, vcm_y and vcm_o, PWL phases, an ideal 5 uA
bias and a behavioural preamp. It took each channel's output step over the
step at vin = Vr with D = 0 as that channel's charge, and printed the charge
at 0.1 Vr with D = 1 plus 0.9.

Cause
-----

The bench was run again at ff_hot with every channel's charge printed
(`signoff sim signoff/adc.toml integrator --corner ff_hot`, the deck of the
run folder rerun with a print added, extracted core).

.. list-table::
   :header-rows: 1

   * - Input, decision
     - Charge beyond its packet, of the step at Vr with D = 0
   * - 0, D = 0
     - -208 ppm
   * - 0, D = 1
     - -468 ppm
   * - Vr, D = 1
     - -342 ppm
   * - 0.1 Vr, D = 1
     - -463 ppm

Every cycle carries the same offset o, about -208 ppm at ff_hot. It is the
charge that a cycle leaves whatever its input, which the residual rows hold at
vin = 0 and Vr. Its sources were not split here. The step at Vr with
D = 0, which the bench takes as its unit, carries +o as well, so the figure
is (1.9 o + e)/(1 + o), where e holds what the two single cycles carry
beyond the offset. Of the 463 ppm, 395 ppm are the offset counted 1.9 times.
The other 68 ppm are e, the errors of two cycles straight after reset, whose
sample steps start from C1's reset charge. A conversion sees neither of them
as such. It collects the
offset once a cycle, and the errors of single cycles cancel over a period of
its own decisions (see the model's charge table). The rise of 50 ppm with
the extracted core is an offset 26 ppm larger, if e stayed the same.

Fix
---

No circuit was changed, because the part of the figure that the circuit
makes is the offset that residual_zero and residual_full already judge, well
inside its budget. The row is now judged by the charge bench
(`benches/charge.sp`) on one real channel (bias, level shifter, phase
generator, comparator, C2 and the extracted core) with its own 2 us supply
ramp, reset released after 4 us, and vin = 0.1 Vr through 100 ohm. The
decision input is tied to the decisions that a conversion makes there from
reset (D = 1 in cycles 2 and 12 of 20). The figure is the output's change
over the second period (cycles 11 to 20) over ten times the packet, which is
taken from the step of cycle 12 (0.9 of a packet). The packets of a period
add up to zero and the output's settling tail is the same at both of its
ends, so that change is the charge error of the period.

.. list-table::
   :header-rows: 1

   * - Corner
     - low_input_ppm
     - First period, release of reset included
     - CPU time
   * - tt
     - 66
     - 13,289 ppm
     - 4.7 min
   * - ss_cold
     - 58
     - 56,777 ppm
     - 4.2 min
   * - ff_hot
     - 112
     - 4,028 ppm
     - 4.7 min

These come from `signoff sim signoff/adc.toml charge --corner CORNER`, nominal,
with the extracted core. CPU times are user time with up to ten ngspice runs
on the 8 cores. At tt and ff_hot the windows of ten cycles that start at
cycle 6 or later agree within 1.5 ppm, so the release has died out. At
ss_cold the release decays by about half a cycle and the windows that start
at cycles 8, 9 and 10 read 90, 67 and 58 ppm, so the ss_cold figure may still
be high by about 10 ppm.

A copy of the ff_hot run with reltol = 1e-5 in place of the configuration's
1e-4 read 110.7 ppm against 111.9 ppm and took 6.7 min of CPU, so the figure
resolves about 1 ppm. The row still sees the fault it was made for (S1i's
pMOS well on vin, design review R1). With `tests/faults/s1i_well_on_vin.patch`
applied to a copy and the layout drawn again, the bench read 9,715 ppm at
ff_hot.

The row charge_linearity takes the model bench's table_error_ppm, the largest
period error at nine inputs beyond that at vin = 0, measured on the same
channel. It read 149, 303 and 267 ppm at tt, ss_cold and ff_hot in the last
recorded run of the model bench. Both rows keep more than 20% margin, so
neither has mismatch samples. The integrator bench is no longer part of the
sign-off and was removed.
