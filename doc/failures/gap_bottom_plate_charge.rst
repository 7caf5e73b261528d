Output slewing in the non-overlap gaps
======================================

At each clock edge the OTA runs without feedback for a few steps of the phase
generator: from S2x opening to S3x closing at the rising edge, and from S3x
opening to S2x closing at the falling edge. Through those gaps n2 and y float
on C2 and C3 and follow the output. In the residual deck at tt, with vin = 0
and D = 0, the output rose 0.43 V at the rising edge and 0.26 V at the falling
edge within about 10 ns, and fell back once the loop closed.

Cause
-----

The waveforms of x and c1_bottom show that neither S2x nor S3x moved x: with
their dummies on x, x stayed within 2 mV of vcm_x as each of them opened. The
step came later in each gap, when a bottom-plate switch of C1 opened. S1g
opens inside the rising-edge gap and S1i inside the falling-edge gap, and
c1_bottom then floats for one step until the next switch closes. The part of
the switch's channel charge left on c1_bottom moved it by -40 mV (S1g) and
-22 mV (S1i) at tt, and x followed it through C1 by almost the same amount.
With no feedback the OTA turned that input error into a full slew of the
output until S3x or S2x closed the loop.

S1g, S1i and S1r had no dummies, although the architecture gives every
integrator switch one. At vin = Vr the charges of the nMOS and the pMOS of
the transmission gates partly cancel, which is why the vin = Vr channel showed
only a fifth of the spike.

The excursion does not change the charge of the island, because nothing
conducts while n2 and y float, but the margin of S2x's junction on n2 and the
OTA's output range is spent on it.

Fix
---

Each bottom-plate switch now has a dummy on c1_bottom, turned on by the
complementary gate as the switch opens: an nMOS for S1g (its gate is phi2_gnd
inverted in the core, since the phase generator has no complement of it) and
a transmission gate for each of S1i and S1r. A dummy whose two terminals sit
on the plate takes back its whole channel charge, so its width is the share
of the switch's charge that stays on the floating plate. `make tables` now
measures that share in sizing/tables/switches.txt (0.36 to 0.49 at tt with a
0.3 ns gate edge and 100 fF on the plate). Dummies of 0.4 times each switch
are used. Half-size dummies overcompensated in the deck (x moved +3 mV after
S1g and +7 mV after S1i, against -38 mV and -21 mV without dummies).

The delay step of the phase generator was also shortened from 200 kohm to
156 kohm, so that every open-loop gap is shorter. The phase_gen bench gives
non-overlap gaps of 7.2 ns at tt, 8.6 ns at ss_cold and 6.6 ns at ff_hot
against the 5 ns floor (schematic, `signoff sim signoff/adc.toml phase_gen
--corner CORNER`). It gave 9.5, 11.2 and 8.6 ns before.

Results
-------

The figures come from a copy of the residual deck, kept outside the project,
with out, x, y, n2, c1_bottom and vcm_y saved, run on the schematic through
`signoff sim` at tt and ss_cold (2.2 V, -40 C) on the nominal sample. The
spike is the largest distance of the output from its value before the edge
within 60 ns of the edge, over cycles 10 to 15 after reset.

.. list-table::
   :header-rows: 1

   * - Case
     - Before, rising and falling edge
     - After, rising and falling edge
   * - tt, vin = 0, D = 0
     - 426 mV, 257 mV
     - 41 mV, 16 mV
   * - tt, vin = Vr, D = 1
     - 83 mV, 72 mV
     - 31 mV, 17 mV
   * - ss_cold, vin = 0, D = 0
     - 246 mV, 156 mV
     - 29 mV, 9 mV
   * - ss_cold, vin = Vr, D = 1
     - 21 mV, 27 mV
     - 15 mV, 9 mV

After the fix n2 stays between 0.152 V and 0.89 V and y between 0.483 V and
0.94 V at ss_cold, so no junction on them is forward biased. The output at the
end of every phase lies between 0.662 V and 1.187 V at ss_cold and between
0.649 V and 1.154 V at tt, inside vcm_o ± 0.4 V (vcm_o is 0.908 V at ss_cold
and 0.899 V at tt in the startup bench).

The residual bench, run on the nominal sample (schematic, `signoff sim
signoff/adc.toml residual --corner CORNER --samples 0`), gives the figures
below. The figures before the fix come from the files of the previous commit,
run through a scratch configuration on the same deck. The mismatch samples
were not run after the change.

.. list-table::
   :header-rows: 1

   * - Corner
     - vin = 0, before and after
     - vin = Vr, before and after
     - vcm_x ripple, before and after
   * - tt
     - 74 ppm, 76 ppm
     - 91 ppm, 91 ppm
     - 3.43 mV, 0.63 mV
   * - ss_cold
     - 169 ppm, 200 ppm
     - 163 ppm, 166 ppm
     - 2.46 mV, 0.67 mV
   * - ff_hot
     - 122 ppm, 124 ppm
     - 142 ppm, 135 ppm
     - 5.29 mV, 0.94 mV

The ripple on vcm_x fell by a factor of four to six, since the input pair no
longer couples the slewing output onto it. The vin = 0 figure at ss_cold rose by
31 ppm for a reason not yet found. It stays far below the 488 ppm limit.

Remaining excursions
--------------------

The largest excursions left are not in the gaps. They follow each change of
c1_bottom while the loop is closed. When S1i closes in P1 with vin far from
the level of the previous integrate phase, x jumps by most of that step
through C1 before the OTA answers, and the output, y and n2 move with it. In
the vin = Vr channel, whose first cycle runs with D = 0, out reached 1.77 V at
tt and 1.44 V at ss_cold, and x reached 1.39 V.

The downward case was run in a second copy of the deck, one channel with its
own decisions at vin = 0.14 Vr, at ss_cold on the nominal sample. In every P1
after a P2 on vref, out fell to 0.155 V, n2 to 25 mV and y to -13 mV, against
0.175 V, 53 mV and -17 mV before the fix. These are inside the forward voltage
of the junctions, but n2 and y have no margin left, and vin = 0 after a P2 on
vref would move them further (not run). The output at the end of each
phase stayed between 0.721 V and 0.982 V, and the highest output fell from 1.244 V to 1.051 V. The
sampling step is left open, because bringing it down needs a slower edge on
c1_bottom or a change of the phases.
