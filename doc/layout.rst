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

Bias layout
===========

The bias (cell ``bias``: the beta multiplier, its start-up, the current
outputs, the reference diode with its resistor ladder, the RC filters of
vcm_o and vcm_x, and the vcm_y follower) is drawn by ``layout/bias.py``,
which ``make layout`` runs to write ``build/gds/bias.gds``. It uses the same
drawing steps as the core (``layout/draw.py``) and the kit's nmosHV, pmosHV,
rppd and cmim PCells. The tables of MOS devices, resistors and capacitors at
the top of the script hold every size, and a unit test compares them with
``spice/bias.spice``.

.. image:: bias_layout.png

Floorplan
---------

The block measures 111.1 x 205.6 um (22,842 um2, the area that signoff
reports). The resistor array takes the left 29 um over the full height, in
a substrate tie ring of its own. A channel of vertical metal3 tracks
separates it from the transistors, which stand in five rows at the bottom
right inside a second ring. The capacitors form a column above the rows.
Every bus and every capacitor line runs to the track of its net, and the
seven ports are labelled on their tracks in the top cell.

.. list-table::
   :header-rows: 1

   * - Row, bottom up
     - Devices
     - Bulk
   * - 1
     - xmo_ota, xmo_cmp, xm2, xm1, xmi, xmd
     - substrate (vssa)
   * - 2
     - xmb3, xmb4, xms
     - substrate (vssa)
   * - 3
     - xm6, xm3, xm4, xmb1, xmb2 and two dummies
     - well on vdda
   * - 4
     - xm5, xmw1
     - well on vdda
   * - 5
     - xmw2
     - well on vdda

Each row's tie strip is joined to the diffusion bus of its bulk net, so xm5
stands in the row of xmw1 to give it a vdda bus. The two 60 um pull-ups are
single fingers, one a row.

The array holds 16 straight rppd bars, 0.5 um wide, at a 1.5 um pitch. Each
end of a bar rises on metal1 to a metal2 line of its net above or below the
array. The lines of ref, tap, vcm_o, vcm_x, source and vssa are stacked up to
metal4 at the right of the array and run to the channel. Dummy ends and the
vssa end of xrs go straight to the ring.

The capacitors are xcs and xcw (6 x 6 um) at the bottom of the column, xcy
(51 x 51 um) beside them, then xcx (36 x 36 um) and xco (25.82 x 25.82 um)
above. Each top plate leaves on a topmetal1 tab to a via pad at the left
edge, and each bottom plate is reached by via4 under the plate. The lines of
st and weak are the shortest of the block, because wiring capacitance to
vssa on those nodes works against the start-up capacitors in a supply ramp.

Matching
--------

- xm1 and the four fingers of xm2 are placed as B B A B B about xm1. The
  output mirrors xmo_ota and xmo_cmp flank that group as A B ... B A, so
  every copy of xm1's current shares its centroid.
- The nine ladder units lie side by side in the order B A B B A B B A B,
  where A are the three units above tap and B the six below, so both parts
  of the divider share one centroid. xro, xrx1 and xrx2 follow in the same
  array, and a dummy bar with both ends on vssa closes each end.
- xrs (115 um) is a single bar of its own beyond the array's right dummy,
  with a dummy of its length outside it.
- xm3 and xm4 stand next to each other between fingers of xm6, so each sees
  the same neighbours. With one finger each, their centroids are one pitch
  apart.
- xmb1 and xmb2 (six fingers each) are interleaved as ABBA about a common
  centroid, with one dummy finger at each end whose terminals are all on
  vdda. xmb3 and xmb4 (three fingers each) are interleaved in the same order,
  which leaves their centroids a third of a pitch apart.
- xcs and xcw are equal units placed one above the other.
- Every nMOS row has a substrate tie strip, every well its own tie strip, and
  both the rows and the resistor array are ringed by substrate ties.
  ``layout/rules.py`` finds no LU.b violation (the farthest N+ point is
  7.95 um from a tie) and no wide-metal spacing violation on the GDS.

The dummy bars and the follower's dummy fingers have all their terminals
shorted, and LVS drops them.

Extraction
----------

Magic gives every finger its own instance (40 MOS instances), and
``layout/join_fingers.py`` joins them into 18 in
``build/extracted/bias_joined.spice``, which ``make extracted`` writes. The
resistors and capacitors pass through unchanged. Both
``signoff/bias.toml`` and ``signoff/adc.toml`` simulate the bias on that
netlist. Its rule extracts with ``-D joined=``, which clears the
configuration's own netlist path, because that netlist does not exist before
the rule has run.

Magic gives each resistor body a node of its own, tied to ground through
1e15 ohm. These 16 nodes hold 343 fF of the 744 fF of wiring capacitance,
and they load no circuit node. The body's capacitance to the substrate is
simulated by the kit's rppd model itself.

The wiring capacitance of single nets was summed from the capacitors in
``build/extracted/bias.spice`` and includes coupling to every other net.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring capacitance
     - Former schematic estimate
   * - gn
     - 63.8 fF
     - 10 fF
   * - gp
     - 60.4 fF
     - 10 fF
   * - ref
     - 49.1 fF
     - 5 fF
   * - tap
     - 31.8 fF
     - 5 fF
   * - vcm_x
     - 28.7 fF
     - 20 fF
   * - vcm_y
     - 75.7 fF
     - 20 fF
   * - vcm_o
     - 27.9 fF
     - 20 fF
   * - st
     - 36.3 fF (7.7 fF to vssa, 5.1 fF to vdda)
     - none
   * - weak
     - 16.3 fF (4.9 fF to vssa, 6.9 fF to vdda)
     - none

Results
-------

Every figure below comes from the extracted layout at commit 0873b11.
DRC, LVS and the start-up row come from ``signoff run signoff/bias.toml``.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit's KLayout deck, main and extra rules)
     - no violation
   * - LVS (Magic and netgen)
     - 35 devices and 7 ports match
   * - wiring capacitance of the whole block (pex)
     - 744.0 fF
   * - bias_startup_drawn (at most 5 us after the ramp)
     - 0 us at tt, ss_cold and ff_hot
   * - planted fault ``tests/faults/bias_startup_gate.patch``
     - caught by bias_startup at ss_cold (20 us)

The planted fault puts the start-up device's gate on gn in both the
schematic and the drawing script, and builds with ``make layout extracted``,
so the converter's start-up bench simulates the faulty extracted bias. On
that netlist the core still starts at tt (1.31 us) and ff_hot (0 us), where
the schematic stayed off at tt, because the wiring capacitance of the block
kicks the loop out of its zero-current state. At ss_cold it stays off, and
the row fails there.

The converter's benches that exercise the bias were run with
``signoff sim signoff/adc.toml BENCH --corner CORNER``, before on the
schematic bias (commit 0a4665a) and after on the extracted bias (commit
0873b11). The integrator core is extracted in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, tt
     - Extracted, tt
     - Schematic, ss_cold
     - Extracted, ss_cold
   * - startup.settle_us (bias_startup)
     - 0
     - 0
     - 0
     - 0
   * - startup.ibias_ua
     - 4.993
     - 4.993
     - 3.631
     - 3.631
   * - startup.supply_ua
     - 15.012
     - 15.012
     - 10.959
     - 10.959
   * - startup.vcm_x_v
     - 0.5995
     - 0.5995
     - 0.6055
     - 0.6055
   * - startup.vcm_y_v
     - 0.6004
     - 0.6004
     - 0.6064
     - 0.6064
   * - startup.vcm_o_v
     - 0.8992
     - 0.8992
     - 0.9082
     - 0.9082
   * - stability.phase_margin_deg
     - 88.91
     - 88.56
     -
     -
   * - stability.p1_phase_margin_deg
     - 81.11
     - 81.12
     -
     -
   * - stability.reset_phase_margin_deg
     - 80.70
     - 80.65
     -
     -
   * - stability.vcm_y_phase_margin_deg
     - 94.55
     - 94.13
     -
     -
   * - stability.vcm_y_ugf_mhz
     - 1.076
     - 1.068
     -
     -
   * - stability.vcm_y_p1_phase_margin_deg
     - 88.10
     - 87.42
     -
     -
   * - stability.vcm_y_p1_ugf_mhz
     - 2.142
     - 2.110
     -
     -

The stability bench was run at tt only. The conversion, model and residual
benches have not been run on the extracted bias.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU (user + system)
   * - startup at tt, before and after
     - 2.0 s and 2.4 s
   * - stability at tt, before and after
     - 16.4 s and 17.1 s
   * - startup at ss_cold, before and after
     - 1.8 s and 2.7 s
   * - ``signoff extract signoff/bias.toml bias``
     - 1.4 s
   * - DRC of the bias
     - 14.1 s
   * - LVS of the bias
     - 1.5 s
   * - ``signoff run signoff/bias.toml`` (DRC, LVS, pex, startup at three corners)
     - 15.6 s (SIGNOFF PASS)
