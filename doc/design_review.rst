Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification and the plan. Their figures were hand calculations, and
every fix below is in the architecture that the circuits follow. A second
reading of the plan and the specification added the cases R1 to R4. Each
finding is covered by the test or run named here. Where that part is not built
yet, the row or bench that will cover it is named with its entry in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A float switch at the output, near 1.1 V, needs a wide transmission gate
       at ss_cold 2.2 V, whose injection at ff_hot 3.6 V exceeds the 0.49 fC
       residual limit.
     - serious
     - S2x on the X side of C2. Every loop switch is a near-minimum nMOS at
       vcm_x with a half-size dummy. S2x's dummy sits on x, where it returns
       the charge that S2x takes from the island. pMOS-input OTA.
     - ``residual`` rows at every corner and sample. ``sizing/switches.py``
       reports on-resistance at ss_cold 2.2 V and channel charge at ff_hot
       3.6 V. P1 margin with S3x in the loop in ``stability``.
   * - DR2
     - The strobe on the edge that froze C2 kicked a shared reference and
       froze 0.3 fC into C2 each cycle.
     - serious
     - Strobe after S2x and S3c open. The preamp has its own reference vcm_o.
     - ``residual`` keeps the comparator strobing. ``phase_gen`` prints the
       delay from S2x opening to the strobe (``strobe_delay_ns``).
   * - DR3
     - Holding the decision at 0 through the strobe after the first P2 threw a
       real decision away, so N - 1 never appeared at vin = vref.
     - serious
     - Only the strobe on the reset-release edge is discarded.
     - Transistor conversion at vin = vref at tt (``signoff sim
       signoff/adc.toml conversion --corner tt --at vin_v=1.0``, deck before
       its shunt options) gave 63, which is N - 1. ``logic`` converts
       vin = vref and 0.999 vref at N = 64 with the model and checks 63 and
       63, and a thousandth of a step either side of the last transition.
       ``phase_gen`` checks that D follows the result from the second rising
       edge on.
   * - DR4
     - The up-shifter sized at 2.2 V could fail to toggle at ss, -40 C, VDDA
       3.6 V, VDDD 1.08 V.
     - serious
     - Shifter sized at that pairing, with no fight against a full-strength
       pull-up.
     - ``level_shift`` run at that crossing (``--corner ss_cold --at
       vdd=3.6``), recorded in ``doc/crossings.rst``.
   * - DR5
     - A decision arriving while P2 was closed swapped S1g and S1r and moved
       part of an extra packet.
     - serious
     - D is latched in P1 only, after S1g and S1r open.
     - ``alternating`` runs vref/2 with the decision alternating at every
       corner and holds ``alternating_ppm`` to the residual limit, beside the
       tied figures of ``residual``.
   * - DR6
     - One shared vcm took the 20 fC kick of S3c and left 0.7 fC a cycle on X.
     - serious
     - Separate vcm_x, vcm_y and vcm_o.
     - ``residual`` rows with mismatch samples, and ``vcm_x_ripple_uv``.
   * - DR7
     - The residual deck at the conversion deck's rate overran the CI limit.
     - serious
     - One short residual deck measures both rows from reset, with two
       channels. The alternating case is a bench of its own without
       mismatch samples.
     - Bench run times and the CI wall time are recorded in the README.
   * - DR8
     - The output swing was counted twice, so no vcm fitted at ss_cold.
     - serious
     - Swing restated as vcm_o +- 0.4 V with vcm_x near 0.6 V.
     - ``conversion`` prints ``out_max_v`` and ``out_min_v`` at every corner.
       On the schematic the output spans 0.33 to 1.35 V at 0.3 vref (tt) and
       reaches 1.66 V at vin = vref, wider than the plan. vcm_y's
       decoupling is about equal to C3, so vcm_y follows the output by about
       half of each step in P2, and C3 carries that error into P1. The code
       is still right. The open point is listed in ``signoff/pending``
       (``vcm_y_kick``).
   * - DR9
     - The ideal code floor(N vin / vref) does not match the loop, which gives
       ceil((N - 1) vin / vref).
     - minor
     - Ideal code restated. INL uses an endpoint fit.
     - ``conversion`` is held to 19 +- 1 at 0.3 vref. ``logic`` checks every
       code against ceil((N - 1) vin / vref), and ``model`` fits INL through
       transitions 2 and N - 1 (row ``inl_10b``).
   * - DR10
     - At vin = 0 the state sits on the threshold and the code reads 0 or 1.
     - minor
     - Documented.
     - Transistor conversion at vin = 0 at tt (``signoff sim
       signoff/adc.toml conversion --corner tt --at vin_v=0``, deck before its
       shunt options) gave 0 on the schematic. With the extracted core,
       vin = 0 gave 0 at tt, ss_cold, ff_hot and ff_hot at 2.2 V
       (doc/conversion_points.rst, doc/crossings.rst).
   * - DR11
     - The decision path targets added up to 60 ns against a promised 50 ns.
     - minor
     - Decision settled 100 ns after the rising edge, sampled on the falling
       edge.
     - ``comparator`` and ``level_shift`` print their delays at every corner.
   * - DR12
     - Leakage was booked at 20% of the limit, a thousand times its size.
     - minor
     - Leakage booked at 2%.
     - ``residual`` rows at ff_hot.
   * - R1
     - S1i's well tied to vin forward-biases at vin = 0.1 V with D = 1, so C1
       gives up less than C1 Vr.
     - serious
     - The pMOS wells of S1i and S1r are tied to vref, which neither terminal
       exceeds.
     - ``charge`` prints ``low_input_ppm``, the charge error a cycle over a
       conversion's period of decisions at vin = 0.1 vref on the real
       channel, at every corner. It read 9,715 ppm at ff_hot with S1i's well
       on vin (tests/faults/s1i_well_on_vin.patch applied to a copy).
   * - R2
     - The controller counted the discarded strobe on the first falling edge,
       so a random 1 could wrap the 4,096-cycle code to 0.
     - serious
     - ``decision`` is the latched D, held at 0 until the rising edge after
       the one that ends reset.
     - ``phase_gen`` releases reset with the comparator result forced to 1 and
       checks that D stays 0 through the first P1.
   * - R3
     - Constant charge errors and a common gain only tilt the transfer line,
       so the model's INL cannot see an error that depends on vin.
     - serious
     - The model will interpolate a charge error measured on transistors at
       nine inputs for both decisions, with the plate switching.
     - ``model`` measures the charge error a cycle at nine inputs on the
       real channel, holds its largest period error beyond that at vin = 0
       (own row ``charge_linearity``), and interpolates it in the model (row
       ``inl_10b``, stretch row ``inl_12b``).
   * - R4
     - A large negative residual passed a max-only row.
     - serious
     - Both residual figures are magnitudes of the drift over the magnitude of
       the step, taken in each sample.
     - ``tests/test_figures.py`` feeds drifts of both signs.

Review of the first landing
---------------------------

The landed converter was read again as a design review reads it, with runs
of the landed decks outside the project. The findings LR1 to LR6 and the
test or run that covers each are below. Where a finding is still open, its
entry in ``signoff/pending`` is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR1
     - The whole converter stopped with "timestep too small" in its supply
       ramp at ss, -40 C, VDDA 3.6 V, and at ss_cold with vin near Vr.
     - serious
     - The node between the start-up's two long pull-ups, and the sense
       node st, were driven below ground by the devices' channel charge
       while VDDA rose below threshold. Both are now held to VDDA by a
       54 fF MIM capacitor (doc/failures/startup_node_below_ground.rst).
     - ``conversion`` at every corner without any shunt option. ``make
       crossings`` runs the conversion at ff_hot 2.2 V and ss_cold 3.6 V for
       vin = 0, 0.3 Vr and Vr, recorded in ``doc/crossings.rst``. Every run
       gave its ideal code. The run at ss_cold 3.6 V and vin = 0 stopped in
       the ramp on a NaN of the kit's PSP model until the conversion deck
       took breakpoint windows (commit 3b77068) or the lean phase generator
       (commit bff1405), and either change alone carries it through
       (doc/failures/crossing_ramp_reset_flops.rst).
   * - LR2
     - The residual deck takes 1 ns steps through 16.6 us, because coarse
       steps fail in its supply ramp. CI ran past 30 minutes.
     - serious
     - A settled operating point at full supply fails under both solvers at
       the internal nodes of the kit's rppd resistor. The decks now keep
       the step near 1 ns only through the ramp and around each clock edge
       (LR7, doc/failures/coarse_step_starts.rst).
     - CPU time of every bench and the CI wall time in the README.
   * - LR3
     - The conversion deck's 1 Tohm shunt drew about 0.6 fC a cycle from x
       and n2.
     - serious
     - The shunt options are out of the conversion deck. The residual and
       alternating decks never had them. The stability deck keeps 1 Tohm
       for its operating point, and measures no charge.
     - ``conversion``, ``residual`` and ``alternating`` at every corner.
       The channel decks of ``model`` and ``conversion`` carry no shunt.
   * - LR4
     - The output slewed 0.25 to 0.43 V in each non-overlap gap, and vcm_y
       followed the output by half a step.
     - serious
     - The slew came from the bottom-plate switches of C1 opening while x
       had no feedback. S1g, S1i and S1r now have dummies on c1_bottom, the
       delay step is 7 ns, and the vcm_y follower runs at 7.5 uA
       (doc/failures/gap_bottom_plate_charge.rst, doc/failures/vcm_y_kick.rst).
       The kick of a full packet on vcm_y and the sampling step when S1i
       closes are still open.
     - ``residual`` prints the extremes of n2 and y and the output at the
       phase ends at every corner and sample. ``conversion`` prints the
       output at the phase ends. Pending ``vcm_y_kick`` and
       ``sampling_step``.
   * - LR5
     - The integrator bench stands ideal references and a behavioural preamp
       in for the bias and the comparator, so a charge table taken from it
       would be too clean.
     - moderate
     - The model's charge table is measured on the real channel, over
       periods of the decisions that a conversion makes at each input
       (doc/failures/model_inl_table.rst).
     - ``model`` and ``conversion`` at every corner, which simulate the
       channel themselves (doc/model.rst).
   * - LR6
     - The passives were crossed against the transistors for the bias alone.
     - minor
     - ``signoff/crossings.toml`` adds the crossed corners, used only by
       ``make crossings``.
     - Every block bench, and the conversion, residual and alternating
       decks, with crossed passives in ``doc/crossings.rst``.

Review of the changes after the first landing
---------------------------------------------

The fixes of LR1 and LR4 change the integrator core's topology (dummies on
c1_bottom, with an inverter for S1g's) and the bias start-up, so they were
reviewed before they landed, by a reviewer who had only the specification and
the changed plan and ran nothing. The plan also carried two proposals that
are not built: a class-AB flipped-voltage follower for vcm_y, and a slower
edge on c1_bottom made by an S1i of about 40 kohm. The reviewer found that
the dummies, the stronger follower and the start-up capacitors hold (the
charge of S1g's dummy goes to vssa at the falling edge, and the capacitor on
st carries 19 nA in the ramp against a 1 uA pull-down). The faults it
reported are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CR1
     - With the 7 ns delay step the strobe follows the freeze by 7.4 ns at
       tt, longer than the smallest non-overlap of 7.2 ns, so the strobe
       could land after S1g or S1r opens, inside the spike that follows.
     - moderate
     - None needed in the circuit. The strobe starts at the first delay tap
       and S1g and S1r open at the second, one full step later. The smallest
       non-overlap is between other phases.
     - ``phase_gen`` prints the freeze-to-strobe delay, and the interval
       from the strobe to the first S1g or S1r device turning off as the row
       strobe_before_bottom_plate (at least 5 ns): 8.19, 10.05 and 7.50 ns
       at tt, ss_cold and ff_hot.
   * - CR2
     - The proposed S1i of about 40 kohm would be near 220 kohm at ss_cold
       2.2 V with vin near Vr, leaving 16% of each down-step unsettled at
       the end of P1, about 15 counts at 1,024 cycles at 0.9 Vr.
     - serious, not built
     - Withdrawn. A slower edge must come from a kit resistor on the vin
       side of S1i, or from a shaped gate ramp, with S1i kept at 5 kohm or
       less at its worst point.
     - A sampling bench at ss_cold 2.2 V, vin = 0.9 Vr and Vr, after both
       decisions (pending ``sampling_step``).
   * - CR3
     - The proposed flipped-voltage follower cannot hold vcm_y within 5 mV
       at 5 uA, and its output sits one Vgs from its input, which would
       offset vcm_y from vcm_x by up to 0.2 V across corners, 0.22 fC a
       cycle.
     - moderate, not built
     - Specify the follower by vcm_y's error when S3c opens, and set its
       input from a replica of its level shift.
     - Residual rows with the new follower, and a full-packet cycle that
       measures vcm_y as S3c opens (pending ``vcm_y_kick``).
   * - CR4
     - S1g's dummy inverter runs from VDDA. On a clamped gate rail the dummy
       would hold nearly twice its intended charge at 3.6 V.
     - minor
     - None. No gate rail is clamped; every switch driver of the phase
       generator runs from VDDA.
     - Gap figures at ff_hot 3.6 V in doc/failures/gap_bottom_plate_charge.rst.

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The landings with the drawn core, the model, the logic's bench and flow, and
the datasheet were read again as a design review reads them, with runs of the
landed decks outside the project. The findings LR7 to LR11 and the test or
run that covers each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR7
     - The sign-off took 5,489 s on 8 cores, about 670 CPU minutes, three
       times its 30-minute aim. The residual, alternating and model channel
       decks kept a 1 ns largest step throughout, the agreement bench
       repeated the model bench's channel runs, and the model fault ran the
       model bench at three corners.
     - serious
     - The channel decks take steps of up to 20 ns outside breakpoint
       windows that hold the step near 1 ns through the supply ramp and
       from 10 ns before each clock edge to 60 ns after it
       (doc/failures/coarse_step_starts.rst). The agreement bench measures
       only the table inputs that its conversion reads, in one channel run.
       The model fault runs at ff_hot alone, through the row
       ``inl_10b_ff_hot``. Joining the core's parallel fingers was tried
       and withdrawn, and came back after LR13
       (doc/failures/joined_core_fingers.rst). The ramp and
       reset of the residual deck stay as they were, because vcm_x settles
       with a time constant of about 0.9 us.
     - CPU time and time points of every bench at tt, before and after, in
       the README, and the clean-clone CI wall time. The sign-off is still
       above its 30-minute aim (pending ``ci_time``).
   * - LR8
     - low_input_charge and charge_linearity were judged on the integrator
       bench, with ideal sources and a behavioural preamp in place of the
       IP's blocks. low_input_charge read 463 ppm at ff_hot.
     - moderate
     - Both rows are judged on the real channel, over a period of the
       decisions that a conversion makes at each input. The 463 ppm was the
       bench's own scaling, which counted the offset of every cycle 1.9
       times, plus the errors of two single cycles straight after reset
       (doc/failures/low_input_offset_counted_twice.rst). No circuit was
       changed. The integrator bench is withdrawn.
     - ``charge`` prints ``low_input_ppm`` at every corner (row
       low_input_charge), and ``model`` prints ``table_error_ppm`` (row
       charge_linearity). Both keep more than 20% margin, so neither has
       mismatch samples.
   * - LR9
     - The vcm_y follower's stability was not shown.
     - moderate
     - None needed in the circuit.
     - ``stability`` injects at the follower's input in the integrate
       channel, with C3 on vcm_y through S3c, and in the sample channel
       (rows vcm_y_phase_margin and vcm_y_p1_phase_margin, at least
       55 deg, at every corner).
   * - LR10
     - Operating points of the extracted converter that no run covered:
       vin = 0 and Vr, over-range followed by a normal conversion, the
       supply crossings at 0 and Vr, crossed passives at converter level,
       and the model against the transistors away from 0.3 Vr.
     - moderate
     - Run. The conversion at ss, -40 C, 3.6 V with vin = 0 stopped in the
       supply ramp on a NaN of the kit's PSP model until the conversion
       deck took breakpoint windows (commit 3b77068) or the lean phase
       generator (commit bff1405), and gives code 0 with either
       (doc/failures/crossing_ramp_reset_flops.rst). Every run gave its
       ideal code, including 1.05 Vr then 0.3 Vr at every corner and
       -50 mV then 0.3 Vr at ff_hot.
     - ``make conversion-points`` (doc/conversion_points.rst), ``make
       crossings`` (doc/crossings.rst) and ``make agreement-points``
       (doc/model.rst).
   * - LR11
     - inl_12b reads 2.53 LSB at ss_cold against 2 LSB, because the
       period-mean charge error bends with vin most at ss_cold.
     - minor
     - Open. The charge in the channel that depends on vin at ss_cold is
       not yet named.
     - ``inl_12b`` at every corner (stretch row, pending ``inl_12b``).

Review of the sign-off's cost and of the landed texts
-----------------------------------------------------

A clean-clone sign-off of the converter kept the 8 cores busy for about 430
CPU minutes, which two cores would need 3.5 hours to give. The landed decks
and texts were read again with that in view. The findings LR12 to LR16 and
the test or run that covers each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR12
     - The sign-off took about 430 CPU minutes. The residual's 30 runs took
       about 170, the model bench's nine channel runs 150, and every corner
       simulated the 64-cycle transistor conversion twice, in the conversion
       bench and again in the agreement bench.
     - serious
     - One transistor conversion a corner, in the command bench
       ``conversion``, which also runs the channel subset and the model's
       conversion and prints ``code_diff``. Breakpoint windows in the
       conversion and over-range decks (LR13), then the core's parallel
       fingers joined (94 MOS instances into 37). A phase generator with 144
       MOS instances instead of 170, with the same events in the same order
       (doc/phase_gen.rst). The model's table in one channel run instead of
       three. A looser trtol stopped the residual deck on the kit's NaN at 14
       and at 28, so the tolerance stays
       (doc/failures/looser_step_tolerance.rst). No row, corner, mismatch
       sample or fault was dropped.
     - The CPU of ``make test`` in a clean clone, 237 CPU minutes for
       commit 42c6f37 with SIGNOFF PASS on both configurations, and each
       bench's CPU at tt before and after, in the README.
   * - LR13
     - The conversion deck took steps of up to 5 ns with no breakpoint
       windows. It rejected 28% of its time points at ss_cold, and it
       stopped in its supply ramp on the kit's PSP NaN at ss, -40 C, 3.6 V
       with vin = 0, and at tt with the core's joined fingers.
     - moderate
     - The channel decks' ramp and edge windows in the conversion and
       over-range decks, with steps of up to 20 ns between them. The joined
       fingers came back after it.
     - The crossing at ss_cold, 3.6 V and vin = 0 gave code 0 (commit
       3b77068, doc/crossings.rst). The conversion bench at tt on the joined
       core gave code 19 with 187,129 accepted and 61,963 rejected points
       (commit e337b6f, doc/failures/joined_core_fingers.rst).
   * - LR14
     - While the phase generator wakes in the supply ramp, out, n2 and y
       go below vssa (out -0.44 V at ss_cold in the conversion's ramp, n2
       -0.40 V at ff_hot in the residual's ramp).
     - minor
     - Two events, named in doc/failures/phase_gen_supply_ramp.rst. A false
       clock edge from the up-shifter could start the phases before reset_h
       was valid. reset_h now sets reset1 while reset2 is set, so the phases
       stay in reset. The other event remains in every ramp: S1g takes C1's
       bottom plate from vref to vssa before the OTA works, which takes x to
       about -0.38 V. Its junction current is below 8 nA at 105 C and ends
       before reset is released.
     - ``conversion`` prints ``out_ramp_min_v`` at every corner (-0.278 V
       at tt, commit e337b6f). Ramp-only copies of the conversion and
       residual decks at three corners and 16 mismatch channels, in the
       failure note.
   * - LR15
     - The channel decks read their figures while the start still settled.
       At ss_cold residual sample 1 drifted by 41,100 ppm in cycle 1 and
       48 ppm in cycle 9, so zero_ppm read 132 to 177 ppm, mostly tail. The
       model's vin = 0 entry at ss_cold carried about +210 ppm of it.
     - moderate
     - The clock pauses after two cycles in the ramp until the references
       have settled, and the residual and alternating decks run 12 cycles
       after reset. Every channel figure is checked against the drifts it
       is fitted on, and fails where they still differ by more than its
       4 ppm resolution (doc/failures/channel_start_tail.rst). With the
       settled entry inl_12b still reads 2.33 LSB at ss_cold, so LR11 lies
       in the circuit.
     - ``residual``, ``alternating`` and ``charge`` print their per-cycle
       drifts at every corner and fail when unsettled. ``model`` prints the
       spread of its table cycles at vin = 0, held by the row
       ``model_start_settled`` (at most 4 ppm). At ss_cold
       samples 1 and 2 read 23 and 15 ppm at vin = 0 (commit 1fc8b2a), and
       the model's vin = 0 cycles -6.6 and -9.0 ppm (commit ba25fee).
   * - LR16
     - The bias netlist's comment put the vcm_y follower's wells on the
       tail, where they sit on vdda, and a failure note gave the hold node's
       droop a fifth of its value.
     - minor
     - The comment now states the wells on vdda, the tail at about 1.65 V at
       ss_cold 2.2 V and the 0.55 V that the tail device keeps. The note
       gives 7 mV/ms, about 29 mV over a 4,128-cycle conversion at ff_hot,
       0.2 mV at the comparator input.
     - ``stability`` and ``startup`` rows at every corner, unchanged in the
       clean-clone run of commit 42c6f37, and
       doc/failures/comparator_hold_leakage.rst.

Findings from drawing the comparator, the integrating capacitor and the bias
----------------------------------------------------------------------------

Drawing the three blocks and simulating them extracted in the converter's
benches raised the findings below. Each was met in a run, and the test or
run that now covers it is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR17
     - The first drawn comparator decided zero at every strobe, because
       node_p and node_m, and then decide_zero and decide_one, carried
       wiring that differed by more than the latch's input pair resolves.
     - serious
     - Each latch half in a row of its own, drawn alike, and the two
       decision tracks side by side between vdda and vssa
       (doc/failures/comparator_layout_imbalance.rst).
     - ``comparator`` bench at every corner in ``signoff/adc.toml`` and
       ``signoff/comparator.toml`` (rows ``comparator_delay`` and
       ``comparator_delay_drawn``).
   * - LR18
     - The drawn comparator's 1 mV decision takes 2.7, 4.6 and 2.6 ns at
       tt, ss_cold and ff_hot against 0.96, 1.67 and 0.93 ns on the
       schematic, because its near-minimum latch and logic devices drive 10
       to 30 fF of wiring. The own row ``strobe_before_bottom_plate`` said
       that its 5 ns was three times the slowest decision.
     - minor
     - The row keeps its 5 ns and now says that the slowest drawn decision
       stays inside it. The strobe reaches the first S1g or S1r device
       that stops conducting 8.0 to 9.8 ns after it, so the latch has
       decided before c1_bottom moves.
     - ``comparator`` and ``phase_gen`` benches at every corner.
   * - LR19
     - The first drawn comparator carried 0.46 fF from the preamp output to
       x. The residual bench's mismatch sample 1 at tt then drifted by
       2.4 ppm more each cycle and stopped as unsettled.
     - serious
     - Saz has its drain on x beside its dummy, and the x bus is the
       switch row's nearest, under those two devices alone (0.09 fF)
       (doc/failures/comparator_preamp_to_x.rst).
     - ``residual`` (10 samples a corner) and ``model``; the rerun at tt
       read -143 and -181 ppm at vin = 0, both settled.
   * - LR20
     - The first drawn integrating capacitor left 0.166 fC on the island a
       cycle against its 0.17 fC, because its clock gate buses ran closer to
       x for phi2_x (94 aF) than for phi2_x_b (56 aF).
     - moderate
     - A vssa shield line between the switch row and its gate buses (23
       and 26 aF), 0.035 fC at tt
       (doc/failures/integrating_cap_clock_buses.rst).
     - ``island_charge`` at every corner in
       ``signoff/integrating_cap.toml`` (row ``s2x_island_charge``).
   * - LR21
     - The planted fault of the bias's start-up gate patched only the
       schematic, which the converter's benches no longer simulate once
       the bias is drawn.
     - serious
     - The patch carries the same wrong gate into the layout's device
       table and the fault builds the layout and its extraction. On the
       extracted bias the fault stays off at ss_cold (20 us) and starts at
       tt (1.3 us), where the wiring capacitance kicks the loop out of its
       zero-current state.
     - The fault in ``signoff/adc.toml``, caught by ``bias_startup`` at
       ss_cold.
   * - LR22
     - A macro transient with a flat 1 ns step stopped with "timestep too
       small" at a switching edge; the datasheet named no settings.
     - minor
     - The datasheet's Operating conditions name the testbenches' options
       and time points.
     - None: documents only.
