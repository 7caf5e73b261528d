======
Layout
======

Four leaves of the analog macro are drawn: the integrator core, the
integrating capacitor, the comparator and the bias. The phase generator and
the level shifters are still simulated as schematics. Each drawn block has a
short script in ``layout/`` that places the kit's PCells and wires them by
coordinates, with the steps that the scripts share in ``layout/draw.py``.
``make layout`` writes ``build/gds/CELL.gds`` for every drawn block, and
``make extracted`` writes the netlists that Magic extracts from them, with
the parallel fingers of each device joined into one instance by
``layout/join_fingers.py`` where a block has multi-finger devices (the core,
the comparator and the bias).

Every drawn block has its own configuration of kind analog
(``signoff/core.toml``, ``signoff/integrating_cap.toml``,
``signoff/comparator.toml`` and ``signoff/bias.toml``) with the three
corners, zero DRC errors, an LVS match and one row of the block alone. The
converter's configuration ``signoff/adc.toml`` simulates all four extracted
in every bench, through the ``layout`` and ``extracted`` entries of its
cells, and runs ``layout/rules.py`` on all four GDS files as the bench
``rules``. Its rows allow no LU.b violation (N+ outside a well farther than
20 um from a substrate tie) and no space beside wide metal under the kit's
wide-line rules, on each block.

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

The rows ``core_lu_b`` and ``core_metal_spacing`` of the converter's
configuration hold the core's two rule figures.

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

Integrating capacitor layout
============================

The integrating capacitor (cell ``integrating_cap``: C2, S2x and the S2x
dummy) is drawn by ``layout/integrating_cap.py``, which ``make layout`` runs
to write ``build/gds/integrating_cap.gds``. It uses the same kit PCells and
drawing steps as the core. The switch pair is drawn by a row step of the
script's own, because the row step of ``layout/draw.py`` takes the tap's bus
from the devices' diffusion nets and neither device here has vssa on a
diffusion. The device table at the top of the script holds every size.

.. image:: integrating_cap_layout.png

Floorplan
---------

The block measures 95.2 x 81.5 um (7,761 um2, the area that signoff reports).
The capacitor array takes the left 82 um. The switch pair stands on the right
in its own substrate guard ring, with a channel of metal3 tracks between the
ring's left side and the row. Every port is labelled on its track.

.. list-table::
   :header-rows: 1

   * - Port
     - Reaches the block
   * - vssa
     - track, joined to the guard ring, the row's tie strip, the shield line
       and the dummy frame of the array
   * - x
     - track, joined to the source of S2x and both sides of the dummy
   * - out
     - track, from a metal4 line that leaves the lower right unit's bottom plate
   * - phi2_x, phi2_x_b
     - tracks at the top of the channel, joined to the two gate buses

C2 is four 25.77 um cap_cmim units in a 2 x 2 array at a 5 um gap, the
unit and gap of C1 and C3 in the core. The plates are wired as in the
table below. The bottom plate faces the substrate, so its parasitic lands on
out, which the OTA drives, and the island n2 sees only the top plate's
fringe. LVS compares the top plate first, so every unit is ``cap_cmim n2 out``
in both the schematic and Magic's netlist.

.. list-table::
   :header-rows: 1

   * - Plate
     - Layers
     - Net
     - Joined across the gaps on
   * - top
     - MIM and TopMetal1
     - n2
     - TopMetal1
   * - bottom
     - Metal5
     - out
     - Metal5, at places that no TopMetal1 bridge covers

Node n2 leaves the array on TopMetal1 along the middle gap between the two
right units, drops to metal4 just outside the dummy frame, and runs straight
to a via stack beside the row and on metal2 to the drain of S2x, about 26 um
from the last unit. It crosses only the vssa track. The gate buses and the
clock tracks lie above the switch row and the n2 line below it, so no clock
line crosses n2.

Matching
--------

- The four C2 units share one array, ringed by eight dummy strips 5 um wide,
  each 5 um from a unit edge. Every unit edge therefore faces another unit or
  a strip at the gap that C3's units see in the core. A ring of twelve dummy
  units, as in the core, would need about 118 x 118 um for the array alone.
  Strips give the same edge surroundings at under half that area, and no
  other capacitor shares this array, so there is no ratio inside it to
  protect.
- Both plates of every strip are on vssa. Each top plate meets its bottom
  plate through a TopVia1 on a tab that points out of the array, and the
  bottom plates are joined in one metal5 frame, open on the right where n2
  leaves. LVS drops the strips as shorted dummies.
- S2x and its half-size dummy stand side by side in one row in the same
  orientation, source on the left. S2x is nearer the channel, so its drain
  (n2) is reached without passing the dummy.
- A vssa line on metal2 runs between the row and its gate buses, from the x
  track to the end of the row. Each clock couples into x once where the
  charge is integrated and once where S3x carries it onto C3, so any
  difference between the phi2_x and phi2_x_b wiring couplings to x stays on
  C2 every cycle (about 3.3 V times the difference). Without the line the
  two were 94 aF and 56 aF (``doc/failures/integrating_cap_clock_buses.rst``).

Results
-------

Every figure below comes from the extracted layout of commit b3192ae, in the
run ``signoff run signoff/integrating_cap.toml`` (SIGNOFF PASS).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit's KLayout deck, main and extra rules)
     - no violation
   * - LVS (Magic and netgen)
     - S2x, its dummy, C2 (four units in parallel) and 5 ports match, the
       8 dummy strips dropped as shorted
   * - wiring capacitance of the whole block (pex)
     - 59.4 fF

The net capacitances were summed from ``build/extracted/integrating_cap.spice``,
written by ``signoff extract signoff/integrating_cap.toml integrating_cap``.
They include coupling to every other net. The block has no multi-finger
device, so Magic's netlist is used as it is and the converter's
configuration needs no ``extracted`` key for it.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring capacitance
     - Former schematic estimate
   * - n2
     - 24.1 fF (14.6 fF to vssa, 9.0 fF to out, 0.03 fF to the clocks)
     - 5 fF
   * - out
     - 40.6 fF (31.5 fF to vssa)
     - 45 fF
   * - x
     - 1.5 fF (23 aF to phi2_x, 26 aF to phi2_x_b)
     - none

Most of n2's capacitance to vssa is the fringe of the four top plates. With
the strips taken out of a trial GDS the extraction still gives 12.9 fF.

Island charge
-------------

The architecture's budget gives the S2x injection onto n2 at the start of
P1, after its dummy, 35% of the residual limit C1·Vr/2048, that is 0.17 fC.
The bench ``benches/island_charge.sp`` measures it on the extracted block as
the row s2x_island_charge (at most 0.17 fC). The block sits in an ideal
integrator. C1 (1 pF) has its bottom plate on ground and its top on x, C3
(4 pF) hangs between out and y, S3x and S3c are ideal switches, and a
transconductance into 15.9 pF with a unity buffer drives out from x (80 dB,
10 MHz of unity gain). The phases repeat every 1 us with 1 ns gate edges
from 0 to vdda, at the delays of ``spice/phase_gen.spice`` at tt. At the rising
edge phi2_x falls (9.37 ns), phi2_x_b rises 0.1 ns later and S3x closes at
32.94 ns. At the falling edge S3x opens (509.96 ns), phi2_x rises
(526.02 ns) and phi2_x_b falls 0.1 ns later. With no signal packet, out moves
only by the charge that the block leaves in the integrated loop each cycle,
which is the charge left on the island plus what reaches x in P2. The bench
prints the drift of out at the end of P2 over cycles 2 to 8, times 4 pF, as
a magnitude. A bare VCVS would swing out by its gain times the step on x
while S2x and S3x are both open, and the island with it, so the amplifier has
one pole.

.. list-table::
   :header-rows: 1

   * - Block in the bench
     - tt
     - ss_cold
     - ff_hot
   * - extracted layout (s2x_island_charge, at most 0.17 fC)
     - 0.035 fC
     - 0.028 fC
     - 0.042 fC
   * - schematic
     - 0.038 fC
     - 0.030 fC
     - 0.046 fC
   * - schematic without the dummy
     - 1.63 fC
     - 0.74 fC
     - 2.16 fC
   * - ideal switch for S2x and an ideal 4 pF C2
     - 0.000 fC
     - 0.000 fC
     - 0.000 fC

The first row is the bench at commit b3192ae. The other three rows are trial
runs of the same deck at the same commit with the block replaced, and are no
bench. The generator's own phi2_x edges are sharper than the bench's (about
0.1 ns from 20 to 80% at tt in its schematic). A trial of the deck on the
extracted block with 0.15 ns edges read 0.059 fC (tt), 0.031 fC (ss_cold)
and 0.072 fC (ff_hot). Each cycle of a run gives the same drift within 0.001 fC from cycle 3
on. ``tests/test_island_charge_bench.py`` checks the bench's measurement on
known drifts of out and the order of its phases against the architecture's
timing.

The converter's configuration simulates the extracted block in every bench,
through its ``layout`` entry in ``signoff/adc.toml``. The two benches that
exercise it were run at tt with ``signoff sim signoff/adc.toml BENCH --corner
tt``, before on the schematic block (commit 0a4665a) and after on the
extracted one (commit b3192ae). Both rows hold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (schematic)
     - After (extracted)
   * - low_input_ppm (charge, row low_input_charge, at most 488 ppm)
     - 65.84
     - 69.04
   * - release_period_ppm (charge)
     - 39.30
     - 42.52
   * - step_mv (charge)
     - 249.16
     - 248.61
   * - alternating_ppm (alternating, row alternating_decision, at most 488 ppm)
     - 86.17
     - 88.05
   * - step_mv (alternating)
     - 248.82
     - 248.22
   * - CPU time of charge (user and system)
     - 201 s
     - 185 s
   * - CPU time of alternating (user and system)
     - 142 s
     - 135 s

The block's own configuration, ``signoff run signoff/integrating_cap.toml``
(DRC, LVS and the island_charge bench at three corners), takes 14 to 17 s of
CPU and 6 s of wall time. Run alone, each with signoff's own start-up, DRC
took 13 s of CPU, LVS 1.4 s, ``signoff extract`` 1.3 s and each corner of the
bench 2.1 s.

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

Node x leaves Saz and its dummy on the bus of row 7 nearest the devices,
which spans those two alone, and runs right on metal2 to a metal3 pin at the
edge of the block. Saz has its drain on x, next to its dummy, so the strip
of the preamp output stands outside the x strips and crosses no x bus. x
carries 1.11 fF of wiring, of which 0.09 fF is to the preamp output, 0.06 fF
to autozero and autozero_b and none to the strobe, the gating or the latch
outputs. The preamp output moves by about 150 times the change of out, so
every femtofarad from it to x moves charge onto C2. The first drawing had
0.46 fF there, which the residual bench found
(doc/failures/comparator_preamp_to_x.rst).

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
     - 1.11 fF
     - none
   * - preamp
     - 22.6 fF (4.6 fF to hold)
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

The whole block carries 246.2 fF of wiring (pex). Magic gives the dummies of
Saz and of the sample switch, whose drain and source are one net, source
areas of 3.8 and 4.0 um2, as it does for the core's S3x dummy, so the
simulated junction capacitance on x and hold is higher than drawn.

Results
-------

The comparator's own configuration ``signoff/comparator.toml`` signs the
block off on its joined netlist. In the clean-clone CI run of commit 6ab88a1
it gave SIGNOFF PASS (DRC without violation, LVS match, row
comparator_delay_drawn met at every corner). The project's own script
``layout/rules.py`` runs on ``build/gds/comparator.gds`` as part of the bench
``rules`` and finds no LU.b and no wide-metal spacing violation, and no N+
area lies farther than 8.35 um from a substrate tie.

The comparator bench on the extracted block (``signoff sim
signoff/adc.toml comparator`` at each corner, commit 67cc1a8) is compared
with the schematic at commit 0a4665a.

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
     - 2.67 ns
     - 1.66 ns
     - 4.61 ns
     - 2.56 ns
   * - threshold after autozero
     - 0.063 mV
     - 0.073 mV
     - 0.054 mV
     - 0.024 mV
     - 0.118 mV
   * - kickback on out and vcm_o (budget 24.4 aC)
     - 8.1 aC
     - 17.8 aC
     - 1.7 aC
     - 15.1 aC
     - 19.5 aC
   * - supply current
     - 10.25 uA
     - 10.61 uA
     - 10.07 uA
     - 10.26 uA
     - 10.71 uA

The decision is slower on the drawn block because the latch and its logic,
built from near-minimum devices, now drive 10 to 30 fF of wiring each. At
ss_cold it takes 4.6 ns. The phase generator keeps at least 5 ns between the
strobe and the first S1g or S1r device that stops conducting, and measures
8.0 to 9.8 ns there, so the latch has decided before c1_bottom moves.

The stability bench at tt (commit e885d78, extracted core and comparator,
bias and integrating capacitor as schematics) moved by less than 0.5 deg
from the run with the comparator as a schematic. The converter's benches on
all four drawn blocks are in the README's results.
