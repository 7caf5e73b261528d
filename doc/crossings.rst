Supply and process crossings
============================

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

The passives against the transistors were crossed for the bias alone, in
decks outside the project: slow transistors at -40 C with the low-resistance
corner, and fast transistors at 105 C with the high-resistance corner, at
both supplies. vcm_o stayed between 0.830 V and 0.970 V and vcm_x between
0.553 V and 0.647 V, inside the +-80 mV that the other blocks were designed
for. The other blocks were not run with crossed passives.
