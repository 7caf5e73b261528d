Phase generator
===============

``spice/phase_gen.spice`` makes every switch phase of a channel from clk_h,
the clock after the up-shifter. Two inverters give the generator's clock pair
(clock_b and early), and five delay taps follow early, one step apart. Each
tap is a 156 kohm rppd resistor loaded by 30 fF of MIM and read by a starved
inverter, so its step (about 7 ns at tt) follows the resistor and capacitor
corners and moves little with the MOS corner or the supply. Every phase is a
gate of two taps, buffered to its switches.

Phases
------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Output
     - Asserted
     - In reset
   * - phi2_x (S2x and S3c)
     - from tap2 falling to tap0 rising
     - asserted
   * - strobe
     - from tap1 rising to tap0 falling
     - low
   * - phi2_gnd (S1g)
     - from tap3 falling to tap2 rising, with D = 0
     - asserted once D is 0
   * - phi2_ref and phi2_ref_b (S1r)
     - from tap3 falling to tap2 rising, with D = 1
     - low
   * - phi1_x (S3x)
     - from tap3 rising to tap0 falling
     - low
   * - phi1_in and phi1_in_b (S1i)
     - from tap4 rising to tap1 falling
     - low
   * - autozero (Saz)
     - in reset only
     - asserted

The decision latch is open from tap3 rising to tap0 falling, so D changes in
P1 only, after S1g and S1r have opened. Each complement (phi1_x_b and the
like) is taken after its phase's driver.

Reset retiming
--------------

Two flops on the generator's clock pair retime reset_h to the early clock,
one tap step ahead of tap0, so Saz opens before S2x on the edge that ends
reset. reset1 holds the phases in their reset state and reset2, one cycle
later, keeps the latch input at 0 through the first cycle after reset, so the
strobe of the release edge is discarded. The flops and the latch store their
state on weak keepers (L = 2 um) that the unit switches override, and the
flops share the generator's clock pair instead of inverting the clock
themselves. Because clock_b leads early by one inverter, both switches of a
flop conduct for that delay at each edge. reset2 still takes reset1 one
cycle late, because reset1 moves only after a switch and an inverter of the
first flop and then the AOI gate and an inverter. The phase_gen bench checks
that order at every corner (row reset_sequence).

reset_h also sets reset1 directly through an AOI gate while reset2 is set.
In the supply ramp the up-shifter can give a rising edge on clk_h before
reset_h is valid, and a flop that took it with its master still unwritten
would let the phases run until the next real edge. Entry into reset still
waits for the rising edge, because reset2 is clear at the end of every
conversion. A reset raised in the first cycle after release, which only
``rst_n`` can do, sets reset1 at once. That conversion is abandoned anyway,
and the 32 reset cycles that follow clear the integrator.

What happens to x, n2 and out while the generator wakes in the supply ramp
is described in the datasheet's power-up section and in
doc/failures/phase_gen_supply_ramp.rst.

Instance count and figures
--------------------------

The generator holds 144 MOS instances, against 170 in commit 7a1e764. The
two flops dropped from 22 to 12 instances each and the latch from 16 to 6,
the two gates of P2 became one OAI gate, and the AOI gate and one inverter
were added for the reset hold. A channel now holds 334 MOS instances instead
of 360, and every instance is evaluated at every Newton iteration of every
channel deck, whether it switches or not.

The figures below were printed by ``signoff sim signoff/adc.toml phase_gen``
and ``level_shift`` at each corner, on the schematic, for commit 7a1e764 and
for commit bff1405. The level-shift bench of bff1405 loads reset_h with the
AOI gate's input pair (1 um nMOS, 2 um pMOS) in place of a unit inverter.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 9 9 9

   * - Figure
     - Limit
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
     - ff_hot before
     - ff_hot after
   * - smallest non-overlap (ns)
     - at least 5
     - 7.23
     - 7.35
     - 8.63
     - 8.85
     - 6.58
     - 6.69
   * - S2x and S3c opening to the strobe (ns)
     - at least 5
     - 7.43
     - 7.43
     - 8.96
     - 8.96
     - 6.76
     - 6.77
   * - strobe to the first S1g or S1r device off (ns)
     - at least 5
     - 8.19
     - 8.03
     - 10.05
     - 9.80
     - 7.50
     - 7.35
   * - reset sequence (flag)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clock edge to decision at VDDD (ns)
     - at most 100
     - 33.06
     - 32.94
     - 40.88
     - 40.66
     - 30.12
     - 30.00
   * - generator and shifter supply (uA)
     - printed
     - 3.52
     - 3.32
     - 1.87
     - 1.76
     - 4.14
     - 3.91
   * - up-shift delay (ns)
     - at most 20
     - 0.848
     - 0.863
     - 1.240
     - 1.260
     - 0.699
     - 0.714
   * - down-shift delay (ns)
     - at most 20
     - 0.682
     - 0.682
     - 0.975
     - 0.975
     - 0.580
     - 0.580

The nominal residual deck at tt (``signoff sim signoff/adc.toml residual
--corner tt --samples 0``, two channels, extracted core) gave the figures
below for the same two commits. Both runs shared the 8 cores with about ten
other ngspice runs, which inflates CPU time alike, and the counts of points
and iterations do not depend on load.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 7a1e764
     - bff1405
   * - CPU time of the ``signoff sim`` run (user)
     - 340 s
     - 294 s
   * - ngspice device load time
     - 293 s
     - 253 s
   * - circuit equations
     - 5,578
     - 5,188
   * - accepted and rejected time points
     - 17,783 and 4,818
     - 17,053 and 4,441
   * - Newton iterations
     - 79,305
     - 74,704
   * - zero_ppm and full_ppm
     - 63.23 and 92.38
     - 62.44 and 91.74
   * - step_mv
     - 249.87
     - 249.89
   * - vcm_x ripple
     - 568 uV
     - 591 uV
   * - lowest n2 and y
     - 0.1754 and 0.5098 V
     - 0.1747 and 0.5100 V

The residual figures moved by less than 1 ppm, well inside their 4 ppm
resolution. The vcm_x ripple grew by 23 uV, which is inside the spread of
the ten mismatch samples at tt in the README's results (0.54 to 0.67 mV).
At tt the gaps between phase edges moved by up to 0.16 ns.

The conversion bench at tt (``signoff sim signoff/adc.toml conversion
--corner tt``, the transistor conversion and its channel run) gave code 19
with both generators. Its run of commit c151aba, whose circuits and benches
are those of 7a1e764, took 1,509 s of CPU time with 168,927 accepted and
69,017 rejected points and 795,248 iterations in the conversion deck. The
run of bff1405 took 1,220 s with 156,767, 63,461 and 733,419. The supply
current fell from 87.8 to 87.6 uA, as the generator's own current did in
its bench, and the output extremes moved by less than 2 mV (0.364 to
1.079 V).
