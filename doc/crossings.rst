Supply and process crossings
============================

Every figure on this page was made on the schematic before the bottom-plate
dummies of S1g, S1i and S1r, the 7 ns delay step, the 7.5 uA vcm_y follower
and the start-up capacitors of the bias were added, and before the core was
drawn. None of the crossings has been run again since those changes.

The three corners of the sign-off pair slow process with the lowest supply and
fast process with the highest. Each block bench was also run once, outside
CI, at the two crossings that the specification's ranges allow: fast and hot
at 2.2 V, and slow and cold at 3.6 V with VDDD at 1.08 V. The second is the
case of the up-shifter in the design review (DR4). The runs are made by
``make crossings``, which calls ``signoff sim`` with ``--at vdd=...`` on the
ff_hot and ss_cold corners and writes ``build/crossings.log``. Every figure
below is from the schematic, in runs made before the configuration selected
the KLU solver, so every bench ran with the sparse solver.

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
     - 0.78, 0.52, 1
     - 1.18, 1.02, 1
   * - comparator
     - delay_ns, kick_ac
     - 1.51, 5.2
     - 0.94, 10.2
   * - phase_gen
     - nonoverlap_ns, strobe_delay_ns, decision_ns, reset_sequence_ok
     - 9.45, 9.75, 43.5, 1
     - 10.1, 10.3, 45.3, 1
   * - stability
     - phase_margin_deg, p1_phase_margin_deg, reset_phase_margin_deg
     - 87.7, 92.6, 86.0
     - 88.0, 86.4, 81.3
   * - integrator
     - low_input_ppm, charge_err_ppm
     - 167, 14.0
     - 331, 11.5

No block stopped working and no row was missed at either crossing, so no
crossing was added as a row.

Whole converter at the supply crossings
---------------------------------------

``make crossings`` also runs the conversion deck at both crossings for vin = 0,
0.3 Vr and Vr, two simulations at a time, each in its own folder under
``build/signoff/crossings``. The ideal code is ceil(63 vin / Vr), that is 0, 19
and 63. Every figure is from the schematic, with the conversion deck without
its former shunt options (doc/failures/startup_node_below_ground.rst).

.. list-table::
   :header-rows: 1

   * - Command
     - vin
     - code
     - supply_ua
     - out_min_v, out_max_v
     - out_phase_min_v, out_phase_max_v
   * - ``signoff sim signoff/adc.toml conversion --corner ss_cold --at vdd=3.6``
     - 0.3 Vr
     - 19
     - 64.9
     - 0.337, 1.357
     - not printed (run before the figure existed)
   * - ``signoff sim signoff/adc.toml conversion --corner ff_hot --at vdd=2.2``
     - 0.3 Vr
     - 19
     - 109.3
     - 0.453, 1.237
     - 0.754, 0.992

At ss_cold itself, where the landed deck had stopped with vin near Vr,
``signoff sim signoff/adc.toml conversion --corner ss_cold --at vin_v=1.0``
gave code 63 (ideal 63), 57.6 uA, an output span of 0.583 to 1.569 V and
phase ends of 0.656 to 1.155 V. The other crossing runs of the conversion
were not run: ss_cold at 3.6 V and ff_hot at 2.2 V with vin = 0 and Vr, and
vin = 0 at ss_cold. These runs still have the unchanged bias start-up, whose
node weak falls to about -6 V in the ramp, so their passing does not show that
every ramp converges.

Passives crossed against the transistors
----------------------------------------

The corner files of the kit select the MOS, resistor and capacitor corners
separately, so a corner with slow MOS and the low-resistance, high-capacitance
end of the passives is only a matter of configuration. The sign-off's own
configuration cannot hold such corners, because every corner there is judged
against every row. ``signoff/crossings.toml`` includes ``signoff/adc.toml`` and
adds two corners that only ``make crossings`` uses:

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

Each block bench was run at both with
``signoff sim signoff/crossings.toml BENCH -j 1 --corner ss_cold_rc_bcs,ff_hot_rc_wcs``.
Every figure is from the schematic.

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
     - 1.23, 0.97, 1
     - 0.70, 0.58, 1
   * - comparator
     - delay_ns, kick_ac
     - 1.65, 1.8
     - 0.94, 8.3
   * - phase_gen
     - nonoverlap_ns, strobe_delay_ns, decision_ns, reset_sequence_ok
     - 8.67, 8.98, 41.0, 1
     - 11.2, 11.4, 49.0, 1
   * - stability
     - phase_margin_deg, p1_phase_margin_deg, reset_phase_margin_deg
     - 86.6, 88.4, 84.2
     - 88.5, 89.3, 82.2
   * - integrator
     - low_input_ppm, charge_err_ppm
     - 154, 7.2
     - 346, 20.8

Every row of these benches is met at both corners. The conversion, residual
and alternating decks were not run with crossed passives.

Whole converter after the changes
---------------------------------

After the bottom-plate dummies, the 7 ns delay step, the 7.5 uA vcm_y
follower and the start-up capacitors, the conversion deck was run again at
both supply crossings with the extracted core and vin = 0.3 Vr, without any
shunt option. Both gave the ideal code.

.. list-table::
   :header-rows: 1

   * - Run
     - code
     - supply_ua
   * - ``signoff sim signoff/adc.toml conversion --corner ss_cold --at vdd=3.6``
     - 19
     - 68.7
   * - ``signoff sim signoff/adc.toml conversion --corner ff_hot --at vdd=2.2``
     - 19
     - 116.1

The crossings at vin = 0 and Vr, and the block benches, were not run again
after the changes.
