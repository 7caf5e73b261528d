Integrator core layout
======================

The integrator core (cell ``integrator_core``: the OTA, C1, C3, S1i, S1g,
S1r, S3x and S3c) is drawn by ``layout/integrator_core.py``, which ``make
layout`` runs to write ``build/gds/integrator_core.gds``. The MOS devices and
the capacitor unit are the kit's PCells, each size generated once through
KLayout into ``build/pcells/``. Placement and wiring are set by coordinates in
the script. Every device size is held in the table at the top of the script,
so a change of a switch, dummy or OTA size is a one-line edit there.

.. image:: integrator_core_layout.png

The picture is drawn from the GDS by ``python3 layout/plot_layout.py``.

Floorplan
---------

The block measures 306 x 100 um (30,677 um2, the area that signoff reports).
The capacitor array takes the left 215 um. The transistors stand in six rows
on the right, inside a substrate guard ring, with a channel of vertical
metal3 tracks between the array and the rows. Each row carries its gate buses
on metal2 above the devices and its source and drain buses below, with the
well or substrate tie strip at the bottom. Every bus runs left to the track
of its net, and every port is labelled on its track in the top cell.

.. list-table::
   :header-rows: 1

   * - Row, bottom up
     - Devices
     - Bulk
   * - 1
     - folding sinks
     - substrate (vssa)
   * - 2
     - nMOS cascodes, nMOS bias branches
     - substrate (vssa)
   * - 3
     - low-voltage cascode mirror loads and pMOS cascodes
     - well on vdda
   * - 4
     - tail, bias diode, pMOS bias branches
     - well on vdda
   * - 5
     - input pair
     - own well on tail
   * - 6
     - S1i, S1r, S1g, S3c, S3x and the two dummies
     - well on vref (pMOS of S1i and S1r), substrate

The array holds C3 as four units and C1 as one in its middle line
(C3, C3, C3, C3, C1 from the left), in a ring of 16 dummy units whose plates
are both on vssa. The C3 plates are joined across the gaps, and out, y and
c1_bottom leave through the gaps of the top dummy line to metal4 lines that
run to their tracks.

Node x leaves C1 sideways, runs on metal4 under the right dummy of the middle
line to its own track beside the rows, and rises to the S3x row and the gate
bus of the input pair, about 100 um in all. The clock tracks stay beside the
switch row at the top, and the clock buses leave that row to the left, so no
clock line crosses x.

Matching
--------

- The input pair has eight 8 um fingers on each side, interleaved as ABBA
  about a common centroid, with one dummy finger at each end whose terminals
  are all on tail.
- The sinks, the nMOS cascodes, the mirror loads and the pMOS cascodes are
  interleaved pairs in the same ABBA order. The loads have five fingers a
  side, so their centroids differ by one finger pitch.
- The tail and the bias diode share one row, the diode between the tail
  fingers.
- Each switch dummy stands next to its switch in the same orientation
  (S3x with its dummy, S3c with its dummy).
- Every nMOS row has a substrate tie strip under it, each well has its own
  tie strip, and the whole transistor area is ringed by a substrate tie.

Layout-only dummies (the pair's end fingers and the ring of capacitor units)
have all their terminals shorted, and LVS drops them. The schematic's S3x and
S3c dummies are real devices and are matched.

Results
-------

Every figure below comes from the extracted layout, in the run
``signoff run signoff/core.toml`` of the committed script (SIGNOFF PASS, 30 s
wall time, 79 s CPU).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit's KLayout deck, main and extra rules)
     - no violation
   * - LVS (Magic and netgen)
     - 34 devices and 18 ports match
   * - wiring capacitance of the whole block (pex)
     - 550.8 fF
   * - planted fault ``tests/faults/s3x_dummy_on_y.patch``
     - caught by LVS

The wiring capacitance of single nets was summed from the capacitors in
``build/extracted/integrator_core.spice``, written by
``signoff extract signoff/core.toml integrator_core``. It includes coupling to
every other net.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring capacitance
     - Former schematic estimate
   * - x
     - 34.7 fF (0.04 fF to the clocks)
     - 10 fF
   * - out
     - 87.5 fF
     - 60 fF
   * - y
     - 50.2 fF
     - 8 fF
   * - c1_bottom
     - 28.0 fF
     - 15 fF

The stability deck simulates the extracted core with the bias, the
integrating capacitor and the comparator as schematics. Its integrate-phase
margin is the row core_phase_margin (at least 55 deg).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - integrate-phase margin (core_phase_margin)
     - 86.3 deg
     - 86.2 deg
     - 85.7 deg
   * - unity-gain frequency
     - 8.90 MHz
     - 7.29 MHz
     - 10.95 MHz
   * - sample-phase margin
     - 81.3 deg
     - 83.6 deg
     - 80.4 deg
   * - reset-loop margin
     - 82.1 deg
     - 83.0 deg
     - 82.9 deg

The converter's configuration simulates the extracted core in every bench,
through the core's ``layout`` entry in ``signoff/adc.toml``. The project's own
script ``layout/rules.py`` measures LU.b and the wide-metal spacing on the
drawn core. It runs there as the bench ``rules``, whose rows ``core_lu_b`` and
``core_metal_spacing`` allow no violation.

Comparator layout
=================

The comparator (cell ``comparator``: preamp, second stage, regenerative latch,
strobe gating, set-reset latch, Saz and the latch reference) is drawn by
``layout/comparator.py``, which ``make layout`` runs to write
``build/gds/comparator.gds``. It uses the same drawing steps as the core
(``layout/draw.py``): kit PCells through KLayout, rows of fingers with their
buses, a channel of metal3 tracks and a substrate tie ring. Every size is set
in the device table at the top of the script, which equals
``spice/comparator.spice``.

.. image:: comparator_layout.png

Floorplan
---------

The block measures 45.3 x 105.7 um (4,785 um2, the area that signoff
reports). Seven rows of transistors stand right of a channel of 23 tracks,
and the hold capacitor sits above the top row, next to the sample switch.
The substrate ring encloses all of it. Every port except x is labelled on its
track.

.. list-table::
   :header-rows: 1

   * - Row, bottom up
     - Devices
     - Bulk
   * - 1
     - strobe gating (strobe inverter, nor, enable inverter) and the latch tail
     - well on vdda, substrate
   * - 2
     - set-reset latch and output buffer
     - well on vdda, substrate
   * - 3
     - latch half on node_p: input, cross-coupled pMOS and nMOS, two resets
     - well on vdda, substrate
   * - 4
     - latch half on node_m, drawn as row 3
     - well on vdda, substrate
   * - 5
     - second-stage pair, bias diode and the two tails
     - own well on tail2, well on vdda
   * - 6
     - preamp pair
     - own well on tail
   * - 7
     - preamp loads, second-stage loads, sample switch and Saz with their dummies
     - substrate

Rows 1 and 2 hold both device kinds side by side, so that the nets inside the
strobe gating and the set-reset latch stay on short buses in their rows and
get no track. In the gating row no bus lies beside one that moves the other
way at the strobe.

Node x leaves Saz and its dummy on the lowest bus of row 7 and runs right on
metal2 for 9.4 um to a metal3 pin at the edge of the block. No other bus or
strip of the block crosses or runs beside it, so x carries 2.07 fF of wiring,
of which 0.04 fF is to autozero and autozero_b and none to the strobe, the
gating or the latch outputs.

The tracks of decide_zero and decide_one lie nearest the rows, side by side
between vdda and vssa. The second stage's outputs take the outermost tracks,
which no bus crosses, and the analog tracks are kept apart from the logic.

Matching
--------

- The preamp pair has two 4 um fingers a side, interleaved as ABBA about a
  common centroid, with one dummy finger at each end whose terminals are all
  on tail.
- The preamp loads, the second-stage pair and the second-stage loads have
  one finger each, so each pair stands side by side in the same orientation.
- The latch is split into its two halves, one row each, drawn alike. Half a
  femtofarad more on node_p or node_m alone outweighs a 1 mV input, so both
  nodes stay inside their own rows on buses with the same neighbours. Each
  of these rows opens with a dummy pMOS on vdda that gives the well its bulk
  bus.
- The set-reset latch lists its two sides in opposite order in its pMOS and
  nMOS groups, so decide_zero and decide_one get buses of equal length.
- The sample switch and Saz each have their dummy beside them in the same
  orientation, and the hold capacitor (cap_cmim, 11.5 um) stands above the
  sample switch.

The layout-only dummies (the pair's end fingers and the two well dummies)
have all their terminals shorted, and LVS drops them.

Extraction
----------

``signoff extract signoff/comparator.toml comparator`` writes
``build/extracted/comparator.spice`` with 51 MOS instances, and
``layout/join_fingers.py`` joins it into
``build/extracted/comparator_joined.spice`` with 46. The preamp pair's
fingers, the pair's end dummies and the two halves of the bias diode (bias1
and bias2, which are parallel) become one instance each. The hold capacitor
and every wiring capacitor pass through unchanged. ``make extracted`` runs
the extraction with ``-D joined=``, because the configuration's ``extracted``
entry must name an existing file. The converter's configuration simulates
the joined netlist through the comparator's ``layout`` and ``extracted``
entries in ``signoff/adc.toml``.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring capacitance
     - Former schematic estimate
   * - x
     - 2.07 fF
     - none
   * - preamp
     - 23.0 fF (4.6 fF to hold)
     - 3 fF
   * - hold
     - 22.9 fF
     - 3 fF
   * - out, vcm_o
     - 8.9 fF, 6.2 fF (3.2 fF between them)
     - none
   * - node_p, node_m
     - 2.52 fF, 2.52 fF
     - none
   * - decide_zero, decide_one
     - 20.8 fF, 20.6 fF
     - none
   * - stage_p, stage_m
     - 30.6 fF, 33.1 fF
     - none

The whole block carries 246.7 fF of wiring (pex). Magic gives the dummies of
Saz and of the sample switch, whose drain and source are one net, source
areas of 3.8 and 4.0 um2, as it does for the core's S3x dummy, so the
simulated junction capacitance on x and hold is higher than drawn.

Results
-------

The comparator's own configuration ``signoff/comparator.toml`` signs the
block off on its joined netlist. Its run ``signoff run
signoff/comparator.toml`` at commit e885d78 gave SIGNOFF PASS (DRC without
violation, LVS match, row comparator_delay_drawn met at every corner) in
61 s of CPU. The project's own script ``layout/rules.py``, run by hand on
``build/gds/comparator.gds``, finds no LU.b and no wide-metal spacing
violation, and no N+ area lies farther than 8.35 um from a substrate tie.

The comparator bench on the extracted block (``signoff sim
signoff/adc.toml comparator``, tt and ss_cold at commit e885d78, ff_hot from
the sign-off run) is compared with the schematic at commit 0a4665a.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic
     - tt, extracted
     - ss_cold, schematic
     - ss_cold, extracted
     - ff_hot, extracted
   * - delay at 1 mV (comparator_delay, at most 20 ns)
     - 0.96 ns
     - 2.68 ns
     - 1.66 ns
     - 4.62 ns
     - 2.56 ns
   * - threshold after autozero
     - 0.063 mV
     - 0.064 mV
     - 0.054 mV
     - 0.034 mV
     - 0.197 mV
   * - kickback on out and vcm_o (budget 24.4 aC)
     - 8.1 aC
     - 17.5 aC
     - 1.7 aC
     - 14.8 aC
     - 19.2 aC
   * - supply current
     - 10.25 uA
     - 10.58 uA
     - 10.07 uA
     - 10.28 uA
     - 10.71 uA

The decision is slower on the drawn block because the latch and its logic,
built from near-minimum devices, now drive 10 to 30 fF of wiring each. At
ss_cold it takes 4.6 ns, close to the 5 ns that the phase generator keeps
between the strobe and the first bottom-plate switch.

The stability bench at tt (commit e885d78, extracted core and comparator,
bias and integrating capacitor as schematics) moved by less than 0.5 deg
from the run with the comparator as a schematic: integrate-phase margin
88.77 deg (88.91), sample-phase margin 80.86 deg (81.11), reset-loop margin
80.27 deg (80.70), vcm_y follower margins 94.50 deg (94.55) and 88.10 deg
(88.10). The conversion, model and residual benches were not run on the
drawn comparator.
