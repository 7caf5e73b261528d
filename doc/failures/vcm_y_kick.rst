Kick of C3's reference in the integrate phase
=============================================

In the integrate phase C3 hangs between the output and vcm_y through S3c, so
every output step s draws C3·s from vcm_y (1 pC for a full packet of 0.25 V).
The 3.9 pF decoupling takes about half of such a step at once, and the
follower of the bias block must return the rest before S3c opens, because C3
holds out - vcm_y from that instant and the sample-phase output follows it.

Two faults showed in a copy of the residual deck with vcm_y saved (schematic,
nominal sample, `signoff sim` at tt and ss_cold):

- With the decision tied and no step, vcm_y still moved 10.1 mV each P2 at tt
  and 5.6 mV at ss_cold. S3c closes at the end of the falling-edge gap, when y
  was lifted with the output by the gap's spike (see Output slewing in the
  non-overlap gaps), and that charge landed on vcm_y.
- In the one cycle that moves the output by a whole packet (the first cycle of
  the vin = Vr channel), vcm_y rose by 221 mV and was still 132 mV high at the
  end of P2 at tt and 171 mV high at ss_cold. The follower, with a 2.5 uA tail,
  cannot sink more than that current, so the sample-phase output was offset
  by the same amount and the output swing grew past vcm_o ± 0.4 V.

Fix
---

The gap fix removes the first kick: vcm_y now moves 1.0 mV each P2 at tt and
0.6 mV at ss_cold with the decision tied. The follower's tail was raised to
three mirror units (7.5 uA) with its pair and mirror widened to keep their
densities, which brings the error at the end of the packet cycle to 25 mV at tt
and 54 mV at ss_cold. The bias block then draws 15.0 uA at tt (startup bench,
schematic, `signoff sim signoff/adc.toml startup --corner tt`), all of its
15 uA budget. A wider input pair (gm/id near 18) gave 43 mV at ss_cold and was not
kept.

The peak of the kick (180 mV at tt, 179 mV at ss_cold for a full packet) is
set by C3 against the decoupling and cannot be brought to a few millivolts by
sizes, because a passive capacitor would need about 200 pF. A buffer with a
low output resistance up to the OTA's bandwidth needs a change of the bias
block's topology, which has not been reviewed, so the item stays open in
signoff/pending.
