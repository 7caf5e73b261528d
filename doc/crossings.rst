Supply and process crossings
============================

The three corners of the sign-off pair slow process with the lowest supply and
fast process with the highest. Outside CI, ``make crossings`` runs the two
crossings that the specification's ranges also allow, fast and hot at 2.2 V
and slow and cold at 3.6 V with VDDD at 1.08 V, and two corners with the
passives crossed against the transistors. The second supply crossing is the
case of the up-shifter in the design review (DR4). The target calls
``signoff sim`` with ``--at vdd=...`` on the ff_hot and ss_cold corners, and
with the corners of ``signoff/crossings.toml`` for the passives, and writes
``build/crossings.log``.

Every run on this page was made with the integrator core as the netlist that
Magic extracted from its drawn layout, and every other block as its schematic
with estimated wire loads. The run at ss_cold, 3.6 V and vin = 0 had Magic's
parallel fingers of the core joined into one instance each
(doc/failures/joined_core_fingers.rst), and the others had Magic's netlist
as it comes. ``make crossings`` itself was not run in one
piece. Each of its commands was run on its own, with the output folder that
the target gives it, and no more than three simulations ran at a time on a
machine shared with up to seven others. CPU times are the user CPU time of
each ``signoff sim`` command, ngspice included.

Whole converter at the supply crossings
---------------------------------------

The conversion deck runs at both crossings for vin = 0, 0.3 Vr and Vr. The
ideal code is ceil(63 vin / Vr), that is 0, 19 and 63, and at vin = 0 the
state sits on the comparator's threshold, so 1 is also correct (DR10).

.. list-table::
   :header-rows: 1

   * - Crossing
     - vin
     - code (ideal)
     - supply_ua
     - out_min_v, out_max_v
     - out_phase_min_v, out_phase_max_v
     - CPU, min
     - commit
   * - ff_hot at 2.2 V
     - 0
     - 0 (0 or 1)
     - 116.0
     - 0.876, 0.911
     - 0.902, 0.904
     - 18.7
     - ed8e249
   * - ff_hot at 2.2 V
     - 0.3 Vr
     - 19 (19)
     - 116.1
     - not recorded
     - not recorded
     - not recorded
     - earlier run, see below
   * - ff_hot at 2.2 V
     - Vr
     - 63 (63)
     - 116.0
     - 0.606, 1.379
     - 0.652, 1.154
     - 17.8
     - ed8e249
   * - ss_cold at 3.6 V
     - 0
     - 0 (0 or 1)
     - 68.6
     - 0.865, 0.929
     - 0.913, 0.917
     - 21.6
     - 3b77068
   * - ss_cold at 3.6 V
     - 0.3 Vr
     - 19 (19)
     - 68.7
     - not recorded
     - not recorded
     - not recorded
     - earlier run, see below
   * - ss_cold at 3.6 V
     - Vr
     - 63 (63)
     - 68.6
     - 0.567, 1.768
     - 0.665, 1.165
     - 21.5
     - ed8e249

The command is ``signoff sim signoff/crossings.toml conversion_deck -j 1
--corner ff_hot --at vdd=2.2 --at vin_v=VIN``, or ``--corner ss_cold --at
vdd=3.6``. The runs of commit ed8e249 ran the same deck as the bench
``conversion`` of ``signoff/adc.toml``, which it then was. The runs at 0.3 Vr are kept from the record made after the last change to
``spice/`` and ``layout/`` (commit e15dcc6), with the extracted core. Only the
code and supply current were recorded. The controller has changed since then
to take its length during reset, which leaves a 64-cycle conversion with
length tied to 00 as it was.

At commit ed8e249 the run at ss_cold, 3.6 V and vin = 0 stopped in the
supply ramp with "timestep too small" while VDDA passed 1.12 V, as the reset
flops of the phase generator woke up
(doc/failures/crossing_ramp_reset_flops.rst). A run 10 mV below the crossing
(vdd=3.59, commit ed8e249, 20.6 min of CPU time) passed the ramp and gave
code 0, 68.6 uA, output extremes of 0.866 to 0.929 V and phase ends of 0.913
to 0.917 V. Two later changes each carried the run at 3.6 V itself through
the ramp. With the breakpoint windows in the conversion deck (commit 3b77068,
old phase generator, ``signoff sim signoff/crossings.toml conversion_deck -j
1 --corner ss_cold --at vdd=3.6 --at vin_v=0``) it gave code 0 with 187,088
accepted and 62,208 rejected time points, 814,057 Newton iterations and
1,294 s of CPU, and a lowest output of -0.208 V over the supply ramp. With
the lean phase generator of commit bff1405 and the unwindowed deck of commit
7a1e764 it gave code 0, 68.4 uA, output extremes of 0.863 to 0.928 V and
phase ends of 0.913 to 0.917 V in 21.7 min of CPU. Both runs match the run
at 3.59 V to within 1 mV.

Block benches at the supply crossings
-------------------------------------

Each block bench ran at both crossings with ``signoff sim signoff/adc.toml
BENCH -j 1 --corner ff_hot --at vdd=2.2`` and ``--corner ss_cold --at
vdd=3.6``, at commit ed8e249. Every row of these benches is met at both. A
bench took from 1.5 s (startup) to 2.2 min (integrator) of CPU time, and the
charge bench about 5 min.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ff_hot at 2.2 V
     - ss_cold at 3.6 V
   * - startup
     - settle_us, ibias_ua, vcm_x_v, vcm_o_v
     - 0, 6.72, 0.603, 0.904
     - 0, 3.87, 0.612, 0.918
   * - level_shift
     - up_delay_ns, down_delay_ns, toggles
     - 0.776, 0.520, 1
     - 1.18, 1.02, 1
   * - comparator
     - delay_ns, kick_ac
     - 1.51, 5.20
     - 0.936, 10.2
   * - phase_gen
     - nonoverlap_ns, strobe_delay_ns, strobe_to_bottom_ns, decision_ns, reset_sequence_ok
     - 7.31, 7.62, 8.71, 34.8, 1
     - 7.70, 7.92, 8.67, 35.6, 1
   * - stability
     - phase_margin_deg, p1_phase_margin_deg, reset_phase_margin_deg,
       vcm_y_phase_margin_deg, vcm_y_p1_phase_margin_deg
     - 88.2, 82.8, 84.5, 95.6, 87.8
     - 89.3, 80.6, 79.8, 94.4, 88.3
   * - charge
     - low_input_ppm
     - 17.5
     - 53.5

The stability and charge rows above, and those of the same benches in the
next table, come from runs at commit 6e2dc47, where the stability bench
also measures the vcm_y follower and the charge bench takes the place of the
integrator bench. The integrator bench, whose ideal references stood in for
the bias and the comparator, read 162 and 388 ppm for its low-input figure
at these two crossings (commit ed8e249). Its scaling counted the offset of
every cycle 1.9 times (doc/failures/low_input_offset_counted_twice.rst).

The phase generator was made leaner at commit bff1405 (doc/phase_gen.rst),
and the level-shift bench's load on reset_h changed with it, so both benches
ran again at both crossings with the commands above. phase_gen gave 7.51,
7.62, 8.49, 34.6 and 1 at ff_hot 2.2 V and 7.85, 7.92, 8.51, 35.4 and 1 at
ss_cold 3.6 V. level_shift gave 0.798, 0.520 and 1, and 1.19, 1.02 and 1.

Passives crossed against the transistors
----------------------------------------

The corner files of the kit select the MOS, resistor and capacitor corners
separately, so a corner with slow MOS and the low-resistance, high-capacitance
end of the passives is only a matter of configuration. The sign-off's own
configuration cannot hold such corners, because every corner there is judged
against every row. ``signoff/crossings.toml`` includes ``signoff/adc.toml`` and
adds two corners that only the make targets use:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Temperature
     - VDDA, VDDD
     - res, cap
     - hbt
   * - ss_cold_rc_bcs
     - ss
     - -40 C
     - 2.2 V, 1.08 V
     - bcs
     - wcs
   * - ff_hot_rc_wcs
     - ff
     - 105 C
     - 3.6 V, 1.32 V
     - wcs
     - bcs

Each block bench ran at both with ``signoff sim signoff/crossings.toml BENCH
-j 2 --corner ss_cold_rc_bcs,ff_hot_rc_wcs``, at commit ed8e249. Every row of
these benches is met at both corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_cold_rc_bcs
     - ff_hot_rc_wcs
   * - startup
     - settle_us, ibias_ua, vcm_x_v, vcm_o_v
     - 0, 5.00, 0.640, 0.960
     - 0, 5.08, 0.559, 0.838
   * - level_shift
     - up_delay_ns, down_delay_ns, toggles
     - 1.23, 0.966, 1
     - 0.704, 0.583, 1
   * - comparator
     - delay_ns, kick_ac
     - 1.65, 1.82
     - 0.937, 8.34
   * - phase_gen
     - nonoverlap_ns, strobe_delay_ns, strobe_to_bottom_ns, decision_ns, reset_sequence_ok
     - 6.69, 6.98, 8.04, 32.9, 1
     - 8.58, 8.79, 9.55, 38.3, 1
   * - stability
     - phase_margin_deg, p1_phase_margin_deg, reset_phase_margin_deg,
       vcm_y_phase_margin_deg, vcm_y_p1_phase_margin_deg
     - 87.2, 79.3, 82.7, 95.1, 87.7
     - 89.9, 83.5, 80.8, 94.7, 88.3
   * - charge
     - low_input_ppm
     - 10.5
     - 67.1

At commit bff1405 the phase_gen bench gave 6.88, 6.98, 7.79, 32.7 and 1 at
ss_cold_rc_bcs and 8.71, 8.79, 9.41, 38.2 and 1 at ff_hot_rc_wcs, and the
level_shift bench 1.25, 0.966 and 1, and 0.718, 0.583 and 1, each run with
``-j 1``.

Converter decks with crossed passives
-------------------------------------

The conversion deck, and the residual deck without its mismatch samples, ran
at both corners together with the alternating deck, all at commit ed8e249.
The residual, alternating and channel decks there are those of commit
59a3742. The conversion ran one corner a command, ``signoff sim
signoff/crossings.toml conversion -j 1 --corner CORNER``, where the target
runs both corners in one command. The residual and alternating decks ran
with the target's own command, ``signoff sim signoff/crossings.toml residual
alternating -j 2 --samples 0 --corner ss_cold_rc_bcs,ff_hot_rc_wcs``. Every
code is the ideal 19, and every residual and alternating figure is under the
specification's 488 ppm.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - ss_cold_rc_bcs
     - ff_hot_rc_wcs
   * - conversion
     - code, supply_ua
     - 19, 84.0
     - 19, 91.9
   * - conversion
     - out_min_v, out_max_v
     - 0.473, 1.094
     - 0.292, 1.052
   * - conversion
     - out_phase_min_v, out_phase_max_v
     - 0.808, 1.035
     - 0.688, 0.920
   * - residual
     - zero_ppm, full_ppm
     - 5.80, 23.0
     - 60.2, 87.7
   * - residual
     - n2_min_v, y_min_v
     - 0.231, 0.550
     - 0.143, 0.475
   * - residual
     - vcm_x_ripple_uv
     - 420
     - 633
   * - alternating
     - alternating_ppm
     - 16.1
     - 85.3

The conversions took 19.6 and 19.4 min of CPU time, and the four residual and
alternating runs 14.8 min together. The supply current follows the bias
resistor, so it is higher with the low-resistance end of the passives at
ss, -40 C than at ss_cold (61.4 uA), and lower at ff, 105 C with the
high-resistance end than at ff_hot (124.8 uA).

The residual and alternating decks were run again at both corners once they
took coarse steps outside the windows around each clock edge
(doc/failures/coarse_step_starts.rst), with the same command at commit
6e2dc47. Both ran to the end, and every figure moved by less than the
residual figures' 4 ppm resolution: zero_ppm 6.25 and 60.2, full_ppm 22.6
and 87.8, alternating_ppm 15.8 and 85.4 at ss_cold_rc_bcs and ff_hot_rc_wcs.

Earlier runs
------------

The crossings were first run on the schematic, before the bottom-plate
dummies of S1g, S1i and S1r, the 7 ns delay step, the 7.5 uA vcm_y follower
and the start-up capacitors of the bias were added, and before the core was
drawn. Those runs met every row and gave the ideal code wherever the
conversion deck finished. They are superseded by the runs above, and their
figures stand in this page's history up to commit e07f6a7.
