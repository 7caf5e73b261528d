Conversions across the input range
==================================

The sign-off's conversion bench runs the whole converter for 64 cycles at
0.3 Vr. ``make conversion-points`` runs the same deck at both ends of the
input range at every corner, an over-range conversion followed by a normal
one at every corner, and an under-range conversion followed by a normal one
at ff_hot. Each conversion costs 20 to 24 CPU minutes and each pair of
conversions about 40, too much for the sign-off, so the target runs outside
CI. It writes ``build/conversion_points.log`` and one folder for each run
under ``build/signoff/points``.

The ideal code is ceil(63 vin / Vr). At vin = 0 the state sits on the
comparator's threshold, so the code reads 0 or 1 by the residual's sign
(design review DR10). At vin = Vr and above, every decision after the first
is 1 and the code is 63.

Two conversions in a row
------------------------

``benches/overrange.sp`` is the bench ``overrange`` of
``signoff/crossings.toml``. It runs the converter and the controller in
d_cosim as the conversion deck does, for 205 us. The controller raises reset
on the falling edge at which it loads the first code, and starts the second
conversion after 32 reset cycles without any action of the deck. The input
is 1.05 Vr for the first conversion and steps to 0.3 Vr 2 us into the second
reset, through 100 ohm. ``benches/figures.py overrange`` reads the code,
supply current and output extremes of each conversion between the fall of
reset and valid, and prints them with the prefixes ``first_`` and
``second_``. The ideal codes are 63 and 19. The under-range run sets the
first input to -50 mV with ``--at first_v=-0.05``, and its ideal codes are 0
and 19.

Note that S1i's pMOS sits in a well tied to vref, so an input of 1.05 Vr
forward-biases its junction by 50 mV. An input of -50 mV forward-biases the
junction of S1i's nMOS to the substrate by the same amount and leaves that
switch, while it is off, with 50 mV between gate and input. Both leak most
when fast and hot, so the under-range case runs at ff_hot.

Results
-------

``make conversion-points`` itself was not run in one piece. Each of its
commands was run on its own, and no more than three simulations ran at a
time on a machine shared with up to seven others. Every other block than the
integrator core was its schematic with estimated wire loads. CPU time is the
user CPU time of the ``signoff sim`` command, ngspice included.

Single conversions
~~~~~~~~~~~~~~~~~~

These runs were made with the integrator core as the netlist that Magic
extracted from its drawn layout, with the output folders that the target
gives them. The command was ``signoff sim signoff/adc.toml conversion -j 1
--corner CORNER --at vin_v=VIN``, which then ran the deck that is now the
bench ``conversion_deck`` of ``signoff/crossings.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - vin
     - code (ideal)
     - supply_ua
     - out_min_v, out_max_v
     - out_phase_min_v, out_phase_max_v
     - CPU, min
     - commit
   * - tt
     - 0
     - 0 (0 or 1)
     - 87.8
     - 0.851, 0.905
     - 0.896, 0.899
     - 23.7
     - 59a3742
   * - ss_cold
     - 0
     - 0 (0 or 1)
     - 61.4
     - 0.879, 0.912
     - 0.906, 0.907
     - 22.3
     - 59a3742
   * - ff_hot
     - 0
     - 0 (0 or 1)
     - 124.8
     - 0.869, 0.934
     - 0.910, 0.913
     - 22.5
     - 59a3742
   * - tt
     - Vr
     - 63 (63)
     - 87.8
     - 0.580, 1.717
     - 0.647, 1.148
     - 22.3
     - ed8e249
   * - ss_cold
     - Vr
     - 63 (63)
     - 61.4
     - 0.556, 1.414
     - 0.656, 1.156
     - 19.6
     - 59a3742
   * - ff_hot
     - Vr
     - 63 (63)
     - 124.8
     - 0.630, 1.699
     - 0.661, 1.164
     - 20.2
     - ed8e249

Every code is the ideal one. At vin = 0 the decision stays 0 and the output
at the phase ends moves by less than 3 mV over the conversion. At Vr the
phase ends span 0.65 to 1.16 V, and the extremes, which include the gap
spikes, reach 1.72 V at tt.

``signoff sim`` judges the rows conversion_typ and conversion_corners, which
hold the code at 0.3 Vr, on whatever input is set, so it prints them as
missed in the runs at 0 and Vr. The codes of these runs are judged against
the ideal codes above.

Out of range and back
~~~~~~~~~~~~~~~~~~~~~

The pair at ss_cold was run with ``signoff sim signoff/crossings.toml
overrange -j 1 --corner ss_cold`` on Magic's netlist of the core, before the
deck had its breakpoint windows. The pairs at tt and ff_hot and the
under-range pair were run with ``--corner tt``, ``--corner ff_hot`` and
``--corner ff_hot --at first_v=-0.05``, on the deck with its windows and the
core's parallel fingers joined (doc/failures/joined_core_fingers.rst), with
output folders of their own. Each row below is one conversion of a run, and
the CPU time is that of the whole run.

.. list-table::
   :header-rows: 1

   * - Corner
     - vin
     - code (ideal)
     - supply_ua
     - out_min_v, out_max_v
     - out_phase_min_v, out_phase_max_v
     - CPU, min
     - commit
   * - ss_cold
     - 1.05 Vr
     - 63 (63)
     - 60.3
     - 0.535, 1.943
     - 0.643, 1.941
     - 39.6
     - ed8e249
   * - ss_cold
     - then 0.3 Vr
     - 19 (19)
     - 61.4
     - 0.341, 1.078
     - 0.758, 0.989
     - (same run)
     - ed8e249
   * - tt
     - 1.05 Vr
     - 63 (63)
     - 87.9
     - 0.561, 1.939
     - 0.634, 1.935
     - 39.3
     - 3b77068
   * - tt
     - then 0.3 Vr
     - 19 (19)
     - 87.8
     - 0.365, 1.078
     - 0.748, 0.977
     - (same run)
     - 3b77068
   * - ff_hot
     - 1.05 Vr
     - 63 (63)
     - 124.9
     - 0.616, 1.959
     - 0.649, 1.951
     - 36.7
     - 517afae
   * - ff_hot
     - then 0.3 Vr
     - 19 (19)
     - 124.9
     - 0.423, 1.085
     - 0.761, 0.989
     - (same run)
     - 517afae
   * - ff_hot
     - -50 mV
     - 0 (0)
     - 124.4
     - 0.139, 0.934
     - 0.152, 0.924
     - 36.0
     - b7b093e
   * - ff_hot
     - then 0.3 Vr
     - 19 (19)
     - 124.9
     - 0.423, 1.085
     - 0.761, 0.989
     - (same run)
     - b7b093e

Every pair gave its ideal codes. The over-range conversion drives the output
to 1.93 to 1.95 V at the end of its phases at every corner, which at ss_cold
is 0.26 V below VDDA. The following reset recovers it fully. The second
conversion's output extremes and phase ends are those of a conversion at
0.3 Vr from power-up at the same corner to within 1 mV, and its supply
current to within 0.1 uA: at tt the conversion bench of doc/model.rst, and at
ss_cold and ff_hot the sign-off's conversion in the clean-clone CI runs of
commits 6ea6810 and 2dbbb19.

The under-range conversion drives the output down to 0.15 V at the end of its
phases, and the second conversion after it gave the same figures as the one
after the over-range conversion at ff_hot, to the last printed digit.

