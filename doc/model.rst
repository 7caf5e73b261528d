Real-number model
=================

``model/adc_model.sv`` models the analog macro of ``spice/adc.spice`` for
logic simulation and for the linearity records that are too long for
transistors. It runs unchanged in Icarus (``iverilog -g2012``) and in
Verilator 5 (``verilator --binary --timing``).

.. code-block:: systemverilog

   module adc_model (input real vin, input real vref, input logic clk,
                     input logic reset, output logic decision);

Operation
---------

The model keeps the integrator state s in units of C1·Vr above the
comparator threshold that reset stores. On each falling clock edge outside
reset, C1 leaves vin and its packet moves onto C2:

.. math::

   s \leftarrow s + g\,(v - D) + q_f + q_l + e_D(v)

where v is vin/vref, D the decision held for this integrate phase, g the
residual gain, q_f the feedthrough, q_l the leakage and e_D(v) the charge
error of decision D, interpolated linearly between the table inputs and held
beyond them. On each rising edge the comparator takes s > 0, and the decision
takes that result during the sample phase and drives the output
``decision_ns`` later.

The timing follows the phase generator and the controller:

* reset is retimed to the rising edge, so the state is cleared on every
  falling edge while the retimed reset is high;
* on the edge that ends reset, s is set to the release charge and the strobe
  of that edge is discarded, so cycle 1 integrates with D = 0;
* D is held from the rising edge to the next one, so the reference never
  changes within an integrate phase;
* the controller samples ``decision`` on the falling edge.

With no parameter file the model is ideal, and with ``rtl/adc_ctrl.sv`` it
gives m = ceil((N - 1) vin / Vr): 19 at 0.3 Vr and 63 at Vr for N = 64, and
0 at vin = 0.

Parameters
----------

The parameters are read at time 0 from the file named by the plusarg
``+model_params=PATH``. Each line holds a name and a number, and ``#`` starts
a comment. A file that is missing, a line that is not a name and a number,
an unknown name, or a table that is incomplete or whose inputs do not rise
stops the simulation with ``$fatal``.

.. list-table::
   :header-rows: 1

   * - Name
     - Default
     - Meaning
   * - gain
     - 1
     - residual gain of both packets
   * - feedthrough
     - 0
     - charge a cycle at vin = 0 with D = 0, less the leakage, in C1·Vr
   * - leakage
     - 0
     - charge a cycle that a longer sample phase adds, in C1·Vr a clock period
   * - release_charge
     - 0
     - state after the edge that ends reset, in C1·Vr
   * - decision_ns
     - 40
     - rising edge to decision
   * - points
     - 0
     - number of table inputs, 2 to 16
   * - input_K, error0_K, error1_K
     -
     - table input K in units of Vr, and the charge error there with D = 0
       and D = 1, in C1·Vr

Because every term but the table scales or offsets both packets alike, only
e_D(v) bends the transfer curve.

Parameters from the circuit
---------------------------

The ``model`` and ``conversion`` benches measure the parameters at their own
corner on one channel of the real blocks: bias, level shifter, phase
generator, comparator, C2 and the integrator core (extracted where it is
drawn). The decision input of the phase generator and the input are set
cycle by cycle, the input through 100 ohm (``benches/model_channel.sp``,
filled in by ``benches/model_charge.py``). Every cycle runs in one transient of
90.5 us. Further runs would each repeat the supply ramp, the pause, reset and
the opening, and these cost the same CPU whether the runs go side by side or
one after the other.

The channel deck takes steps of up to 20 ns. Breakpoint sources hold the
step near 1 ns through the supply ramp and from 10 ns before each clock edge
to 60 ns after it, where the logic switches, because a Newton failure there
stops the run (``doc/failures/coarse_step_starts.rst``).

The run starts as the residual deck does. The supplies ramp over 2 us with
two clock cycles, the clock pauses until 17.5 us while vcm_x settles, and
reset is released after two more cycles, at 19.05 us. Then come one cycle at
vin = 0 with the decision forced to 0, which gives the release charge, the
two periods at vin = 0, two cycles at vref/2 with D = 0 and D = 1, and the
other inputs in rising order, each for two periods of the decisions that a
conversion makes there, for instance 0, 1, 0, 0 at Vr/4 (two cycles at each
end of the range). The stretch ends the run, 67 cycles after reset.

The table at vin = 0 is the reference of every other error, so it is read
right after the release. There its cycles take no step in the sample phase
and move no packet, and only the release's own tail is left in them, as in
the residual bench. After a cycle with D = 1, the step of -Vr in the first
sample phase at vin = 0 leaves a tail of its own. Read after Vr, the two table
cycles at vin = 0 differed by 492 ppm at ss_cold, and read after the leads
at vref/2, as the three runs did, they gave +210 and +206 ppm at ss_cold and
-72 and +4 ppm at tt (design review, LR15). The bench prints how much the two
table cycles at vin = 0 differ as ``zero_spread_ppm``, which the row
model_start_settled holds to 4 ppm, and the charge of every cycle at vin = 0
after the release as ``zero_charge_K_ppm``, K being the cycle after reset.

The stretch is two cycles at vref/2 with D = 0, each after one with D = 1,
whose sample phases are 1 us and 3 us longer, which give the leakage.

The charge of a cycle is the output step between the ends of two integrate
phases over 0.25 V, the output step of C1·Vr onto C2. The gain is the slope of
every period cycle's charge against its packet. Only the second period at
each input counts for the table, because the first lets the history of
whatever came before die out, the last input or the opening of the run. The packets of a period cancel exactly, and the output's
settling tail is the same at both ends of the period, so the mean charge of
the period beyond its packets is the charge error a cycle of a conversion at
that input. The feedthrough is that error at vin = 0 less the leakage. The
mean over the cycles of each decision gives e_0 and e_1. Each cycle's history
and the tail of its own output step enter these two alike, so only their
mean weighted by the decisions is exact, and the model uses them only in that
mean. An end of the range has one decision only, and the other decision takes
the error of the neighbouring input there.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, three runs
     - tt, one run
     - ss_cold, three runs
     - ss_cold, one run
   * - table cycles at vin = 0
     - -72, +4 ppm
     - -72.5, -74.0 ppm
     - +210, +206 ppm
     - -6.6, -9.0 ppm
   * - charge_linearity (table_error_ppm)
     - 152.3 ppm
     - 101.8 ppm
     - 295 ppm
     - 126.7 ppm
   * - inl_lsb
     - 0.380 LSB
     - 0.380 LSB
     -
     - 0.561 LSB
   * - inl12_lsb
     - 1.509 LSB
     - 1.477 LSB
     - 2.53 LSB
     - 2.33 LSB
   * - accepted time points
     - 100,070
     - 79,517
     -
     - 75,233
   * - ngspice CPU
     - 936 s
     - 681 s
     -
     - 618 s

The one run is ``signoff sim signoff/adc.toml model`` at each corner on
commit ba25fee, and the three runs at tt the same command on commit c151aba,
both with the extracted core and every other block as its schematic. The
three runs at ss_cold are the clean-clone sign-off run of 2dbbb19. The whole
bench took 834 s of CPU at tt against 1,083 s before. With the table read
after the start has died out, the stretch row inl_12b still misses at
ss_cold (design review, LR11), so the charge that bends the table there lies
in the circuit and not in the bench.

Note that the leakage parameter is not junction leakage. At tt it reads
about +2,000 ppm of C1·Vr for each microsecond of sample phase, and the
feedthrough about -2,000 ppm, so that their sum is small. Where the extra
charge of a longer sample phase comes from has not been found. Only the sum
enters a conversion at the 1 MHz clock.

The bench writes ``charge_table.csv`` (the table cycles with their charge,
error beyond feedthrough and leakage, and output at the end of each phase)
and ``model_params.txt`` in its run folder.

Linearity
---------

The ``model`` bench builds ``model/transfer_tb.sv`` with Verilator, one
model and one controller in each of 256 lanes on one clock, and sweeps the
input at 20 points an LSB (Vr/(N - 1)) from 1% of the range below 0 to 1%
above Vr. Transition k is taken halfway between the last point below code k
and the first at or above it. INL is the distance of each transition from the
line through transitions 2 and N - 1, and DNL the width of each code against
that line's step, both in LSB. Transition 1 lies on the threshold that reset
stores and moves with the release charge, so it and code 1 are left out of
the fit and of the worst INL and DNL. A code in 1 to N - 2 that the sweep
never gives counts as missing. The bench prints ``inl_lsb``, ``dnl_lsb`` and
``missing_codes`` for N = 1,024, and ``inl12_lsb`` for N = 4,096, and leaves
``transfer_1024.csv``, ``transfer_4096.csv`` (code, transition_v, dnl_lsb,
inl_lsb) and ``transfer_64.csv`` (vin_v, code over 0 to Vr).

The ``conversion`` bench converts 64 cycles at ``vin_v`` (0.3 Vr unless
``--at vin_v=...`` sets it) once with the whole converter and the controller
in ngspice and once with the model in Icarus. It prints the transistor
conversion's figures (``code``, ``supply_ua``, ``out_max_v``, ``out_min_v``,
``out_phase_min_v``, ``out_phase_max_v`` and ``out_ramp_min_v``), then
``code_diff``, ``model_code`` and ``transistor_code``, and the CPU time of
the channel run, of the transistor conversion and of the whole bench. The
transistor conversion is the plain conversion deck, which ``make demo`` and
the crossing and conversion-point targets run alone as the bench
``conversion_deck`` of ``signoff/crossings.toml``. Before the two were joined,
the sign-off simulated the transistor conversion twice at every corner, once
in a conversion bench of its own and once in an ``agreement`` bench.

A conversion at one input reads only part of the table, so the conversion
bench measures only that part, with the same deck, code and model as the
``model`` bench. It takes vin = 0, which gives the feedthrough and the
release charge, and the table inputs on either side of vin. An end of the
range keeps its neighbour too, whose error stands in for the decision that
the end never takes. These inputs run as one channel transient with the
opening and the stretch:

.. list-table::
   :header-rows: 1

   * - vin, of Vr
     - Inputs, of Vr
     - Cycles after reset
   * - 0 to 1/5
     - 0, 1/5
     - 21
   * - 0.3
     - 0, 1/4, 1/3
     - 25
   * - 4/5 to 1
     - 0, 4/5, 1
     - 25

Each input's period error is measured as in the whole table, but the gain
is fitted over the cycles of that run alone, so the gain and the errors of
each decision can differ slightly from the ``model`` bench's. At tt and
0.3 Vr the model and the transistors both gave code 19 (``signoff sim
signoff/adc.toml conversion --corner tt``, benches of commit e337b6f, the
integrator core extracted by Magic with its parallel fingers joined, every
other block its schematic). The channel run took 261 s of CPU, the
transistor conversion 1,285 s and the whole bench 1,543 s. At commit
c151aba, run at the same time on the same machine, the agreement bench took
1,851 s of CPU (1,530 s of it the transistor conversion) and the conversion
bench 1,509 s. The channel run and the transistor conversion run side by side, the channel run at a lower
priority (``nice -n 10``), so that on a loaded machine the conversion, the
longer of the two, is not held back. The bench leaves ``agreement.csv``, the subset's ``charge_table.csv`` and
``model_params.txt``, and the transistor run's table ``conversion.txt``.
``make agreement-points`` runs it at vin = Vr and 0.05 Vr at every corner.

Agreement away from 0.3 Vr
--------------------------

``make agreement-points`` was run in one piece at commit d02116d (2,500 s
of wall time with the three corners of each input side by side, the
integrator core extracted by Magic, every other block its schematic). The
model and the transistors gave the same code at every corner. The ideal codes
are 63 at Vr and ceil(63 · 0.05) = 4 at 0.05 Vr.

.. list-table::
   :header-rows: 1

   * - vin
     - Corner
     - Model code
     - Transistor code
     - CPU, channel and conversion
   * - Vr
     - tt
     - 63
     - 63
     - 225 s, 1,177 s
   * - Vr
     - ss_cold
     - 63
     - 63
     - 213 s, 1,107 s
   * - Vr
     - ff_hot
     - 63
     - 63
     - 222 s, 1,156 s
   * - 0.05 Vr
     - tt
     - 4
     - 4
     - 224 s, 1,305 s
   * - 0.05 Vr
     - ss_cold
     - 4
     - 4
     - 212 s, 1,216 s
   * - 0.05 Vr
     - ff_hot
     - 4
     - 4
     - 216 s, 1,245 s
