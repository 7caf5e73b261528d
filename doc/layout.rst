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
