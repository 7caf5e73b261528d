Drawn comparator decided zero at every strobe
=============================================

The first drawn comparator put every device in rows whose buses all ran to
one channel of metal3 tracks, with the latch's input pair in the bias row and
the two cross-coupled halves in shared rows. On the extracted block the
comparator bench found no decision at tt: the latch set decide_zero at every
strobe, for +1 mV as for -1 mV, although the second stage's outputs were
110 mV apart in the right sense (``signoff sim signoff/adc.toml comparator
--corner tt``, commit 0a4665a with the layout added).

Cause
-----

The latch resolves only about a tenth of imbalance in the currents of its
input pair, because that pair runs at a large overdrive. With the schematic,
0.5 fF added to node_m alone turned a +1 mV input into a zero. In the first
layout node_p carried 11.9 fF of wiring and node_m 17.2 fF, from buses that
ran beside different neighbours on their way to the channel. Once those two
were equal, decide_zero and decide_one still differed by 3.6 fF (31 fF and
27 fF) where their tracks had different neighbours, and the fault stayed.
Removing the parasitic capacitors of one pair of nets at a time from the
extracted netlist located each cause.

Fix
---

Each latch half now has a row of its own. The two rows are drawn alike, so
node_p and node_m stay inside their rows on buses with the same neighbours
(2.52 fF each). The tracks of decide_zero and decide_one lie side by side
between vdda and vssa, and the set-reset latch lists its two sides in
opposite order in its nMOS and pMOS groups. The two nets now carry 20.8 fF
and 20.6 fF.

The same runs showed that the wiring, not the devices, sets the drawn
comparator's delay. The strobe gating and the set-reset latch were therefore
given a row each with both kinds side by side, so their inner nets stay in
their rows, and no bus of the gating lies beside one that moves the other way
at the strobe. The 1 mV decision went from 3.9 ns to 2.7 ns at tt and from
6.7 ns to 4.6 ns at ss_cold (schematic 0.96 ns and 1.66 ns).
