# fillspill_adc datasheet

fillspill_adc is a 10-bit charge-balancing incremental ADC for IHP SG13G2. It
converts a unipolar input between 0 and Vr = 1.0 V, both supplied off-block,
into a 12-bit count of comparator decisions over 64, 1,024 or 4,096 clock
cycles. The analog macro runs on sg13_hv devices from VDDA = 2.2 to 3.6 V, the
controller on the kit's 1.2 V standard cells, and level shifters join the two
domains. At 1,024 cycles and a 1 MHz clock it makes 947 conversions a second.

One capacitor, C1, carries both the input packet and the reference packet, so
the code depends on no capacitor ratio. A hold capacitor C3 closes the OTA
loop in the sample phase, which makes the OTA's finite gain a common factor of
both packets, and the offsets of the OTA and the comparator are stored on the
integrating capacitor C2 during reset. The IP has no trim.

## Block diagram

```
        vin   vref
         |     |
  +------v-----v-----------+        out         +-------------------+
  | integrator_core        +--------+---------->| comparator        +--> result
  |  S1i, S1g, S1r, C1     |        |           |  preamp, latch,   |
  |  OTA, S3x, S3c, C3     |        |           |  SR latch         |
  +----------+-------------+        |           +---------+---------+
             | x                    |                     |
             +----S2x----n2---||----+   integrating_cap   |
             |               C2                           |
             +<------------------------------ Saz --------+   (closed in reset)

  bias ---------> ibias_ota, ibias_cmp, vcm_x, vcm_y, vcm_o

  clk, reset ---> level_shift (up) ---> phase_gen ---> switch phases, strobe
  result -------> phase_gen (latch D, open in P1) ---> level_shift (down) ---> decision
  decision -----> adc_ctrl ---> code[11:0], valid, and reset back to the macro
```

The six analog leaf cells are wired by `spice/adc.spice`. Their contents are
listed below.

| Cell | Contents |
|---|---|
| integrator_core | pMOS-input folded-cascode OTA, C1 = 1 pF, C3 = 4 pF, S1i, S1g and S1r with dummies on C1's bottom plate (pMOS wells on vref), S3x and S3c with half-size dummies |
| integrating_cap | C2 = 4 pF, S2x with its half-size dummy on x |
| comparator | pMOS preamp with a transconductance output, autozero switch Saz onto x, second stage, StrongARM latch, SR latch |
| bias | beta-multiplier current reference with start-up, two 5 uA outputs, vcm_x, vcm_y (7.5 uA follower), vcm_o |
| phase_gen | RC-timed non-overlapping phases, reset retiming, strobe, decision latch |
| level_shift | clk and reset up to VDDA, decision down to VDDD |

The integrator core, the integrating capacitor, the comparator and the bias
are drawn, and every testbench of the converter simulates them as Magic
extracts them from their layouts. The phase generator and the level shifters
are simulated as schematics. The areas below are those that signoff reports
for each layout, and the floorplans and matching are described in the layout
notes (doc/layout.rst).

| Block | Size | Area |
|---|---|---|
| integrator_core | 306 x 100 um | 30,677 um2 |
| integrating_cap | 95 x 82 um | 7,761 um2 |
| comparator | 45 x 106 um | 4,785 um2 |
| bias | 111 x 206 um | 22,842 um2 |

![Integrator core layout](integrator_core_layout.png)

![Integrating capacitor layout](integrating_cap_layout.png)

![Comparator layout](comparator_layout.png)

![Bias layout](bias_layout.png)

The pictures are drawn from the GDS files that `make layout` writes, by
`python3 layout/plot_layout.py`.

## Pins

Ports of the analog macro `adc` (`spice/adc.spice`):

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdda | supply | 2.2 to 3.6 V | analog supply |
| vssa | supply | 0 V | analog ground and substrate |
| vddd | supply | 1.08 to 1.32 V | low side of the level shifters |
| vin | input | 0 to vref | input, pre-scaled off-block |
| vref | input | 1.0 V | reference |
| clk | input | VDDD | clock, high is the sample phase P1 |
| reset | input | VDDD | from the controller, changes on the falling edge of clk |
| decision | output | VDDD | latched decision D, settled 100 ns after the rising edge of clk |

Ports of the controller `adc_ctrl` (`rtl/adc_ctrl.sv`), all at VDDD:

| Pin | Direction | Function |
|---|---|---|
| clk | input | converter clock, shared with the macro |
| rst_n | input | asynchronous reset, active low |
| length[1:0] | input | conversion length: 00 for 64 cycles, 01 for 1,024, 10 and 11 for 4,096 |
| decision | input | from the macro, counted on the falling edge of clk |
| reset | output | to the macro, high for 32 cycles before each conversion |
| code[11:0] | output | count of decisions over the last conversion, held until the next one |
| valid | output | high for one clock cycle when code is loaded |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 2.2 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| Vr (vref) | | 1.0 | | V |
| vin | 0 | | Vr | V |
| Clock frequency | | 1 | | MHz |

The characteristics below are taken at three corners:

| Corner | MOS | VDDA | VDDD | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.2 V | 27 C | typical |
| ss_cold | slow | 2.2 V | 1.08 V | -40 C | worst case |
| ff_hot | fast | 3.6 V | 1.32 V | 105 C | best case |

The testbenches drive vin and vref through 100 ohm and the clock through 50
ohm with 1 ns edges. In the conversion testbench the supplies ramp up over 10
us. The sign-off runs the transistor testbenches with the ngspice options
method=gear, reltol=1e-4 and klu, and the testbenches of the whole macro place
time points every 5 ns through the supply ramp, every 2 ns from 10 ns before
each clock edge to 60 ns after it and every 0.5 ns over the first 3 ns of each
edge, with steps of up to 20 ns between. Without these settings a transient of
the macro on the kit's PSP model can stop with "timestep too small" at a
switching edge.

## Normal operation

### Conversion sequence

Each clock cycle has a sample phase P1 (clk high) and an integrate phase P2
(clk low). In P1, C1's bottom plate is on vin through S1i and its top plate
on the OTA's inverting input x, while C3 closes the OTA loop and holds the
output. In P2, S2x joins C2 to x and C1's bottom plate moves to vssa through
S1g (D = 0) or to vref through S1r (D = 1), so the charge C1(vin - D Vr)
moves onto C2. The output rises with vin and falls by (C1/C2) Vr, 0.25 V,
whenever D is 1.

A conversion runs as follows:

1. The controller raises reset for 32 cycles. S1g, S2x and S3c are closed and
   the preamp drives x through Saz, so the loop settles the output at the
   preamp's trip point and C2 stores the difference of the two offsets.
2. Reset ends on a rising edge. Saz opens before S2x, and the strobe on that
   edge is discarded, so D is 0 through the first cycle.
3. For N cycles the comparator strobes once a cycle and the controller adds D
   on every falling edge.
4. On the N-th falling edge the count is loaded into code[11:0], valid is
   high for one cycle, and reset rises for the next conversion.

Conversions repeat, each with its own 32 reset cycles, for as long as rst_n
is high.

### Timing

At the rising edge of clk, S2x and S3c open first and freeze C2. The strobe
follows inside the non-overlap, then S1g and S1r open, S3x closes and S1i
closes last. D takes the new result during P1, after S1g and S1r have opened,
so the reference selection never changes within P2. At the falling edge, S3x
opens before S1i, so its injection does not depend on the signal. S2x and S3c
then close, followed by S1g or S1r. The controller changes reset on the
falling edge, and the macro retimes it to the next rising edge.

The decision is settled at VDDD well before the falling edge that counts it.
The characteristics table gives the non-overlap, the delay from S2x and S3c
opening to the strobe, the comparator's delay and the clock edge to the
settled decision at each corner.

### Transfer function

For an ideal circuit the code is

    code = ceil((N - 1) * vin / Vr)

where N is the conversion length. The code spans 0 to N - 1, and one step is
Vr/(N - 1) wide. At N = 64 and vin = 0.3 Vr the ideal code is 19.

| length[1:0] | N | Clocks a conversion | Conversions a second at 1 MHz | Step |
|---|---|---|---|---|
| 00 | 64 | 96 | 10,417 | 15.9 mV |
| 01 | 1,024 | 1,056 | 947 | 0.978 mV |
| 10, 11 | 4,096 | 4,128 | 242 | 0.244 mV |

The 1987 circuit counts over 2^n cycles, and its count m satisfies
vin/Vr - m/2^n < 1 LSB (Section II.A, equation 2). Here the decision is held
at 0 through the first cycle after reset (step 2 above), so N cycles give at
most N - 1 decisions of 1.

## Special cases

### Zero input

At vin = 0 the output sits on the comparator threshold after reset, so the
code reads 0 or 1 as the sign of the residual charge decides. Transistor
conversions at vin = 0 with the extracted core gave 0 at tt, ss_cold and
ff_hot (doc/conversion_points.rst) and at ff_hot with VDDA at 2.2 V
(doc/crossings.rst).

### Over-range

An input at or above Vr makes every decision after the first a 1, so the
code saturates at N - 1. Transistor conversions at vin = Vr with the
extracted core gave 63 at N = 64 at tt, ss_cold and ff_hot
(doc/conversion_points.rst) and at both supply crossings (doc/crossings.rst).
The controller also clamps the count to 4,095. An input below 0 gives no
decision of 1 and reads 0. Note that S1i's pMOS sits in a well tied to vref
and its nMOS on the substrate, so an input above vref or below vssa
forward-biases a junction of S1i. An input of 1.05 Vr gave 63 and drove the
output to 1.93 to 1.95 V at its phase ends at every corner, and an input of
-50 mV at ff_hot gave 0 and drove it to 0.15 V.

### Reset and recovery

rst_n low clears code and valid and raises reset. After rst_n rises, the
first valid code appears after 32 + N cycles. A conversion that drove the
integrator to a rail is recovered by the next reset, in which the reset loop
returns the output to the comparator's trip point. The reset loop's unity-gain
frequency is 581 kHz at ss_cold and its phase margin at least 80.7 deg, so the
32 reset cycles are many time constants. A conversion at 1.05 Vr followed by
one at 0.3 Vr gave 63 and then 19 at every corner, and one at -50 mV followed
by one at 0.3 Vr gave 0 and then 19 at ff_hot. In each case the second
conversion's output matched that of a conversion from power-up to within
1 mV (doc/conversion_points.rst).

### Power-up

The bias settles with its supply. After a 10 us VDDA ramp its current is
within 5% of its final value at the end of the ramp at every corner. The
conversion testbench releases rst_n 2.25 us after the end of the ramp.

The phase generator holds every phase in its reset state from the moment
reset_h is valid, even when the clock up-shifter gives a false edge early in
the ramp. The integrator's nodes still go below vssa once. The reference
reaches C1's bottom plate through S1r before any gate can be driven, and
when the generator settles in reset, S1g takes that plate to vssa while the
OTA is not yet working. In copies of the conversion and residual testbenches
stopped after the ramp (commit bff1405, extracted core, nominal), x fell to
-0.31 to -0.38 V, n2 to -0.30 to -0.35 V and out to -0.19 to -0.22 V, at
VDDA between 0.53 and 1.23 V. The forward current of the junctions on these
nodes is below 8 nA at 105 C and below 10 pA at 27 C, and it ends before
reset is released (doc/failures/phase_gen_supply_ramp.rst).

## Electrical characteristics

Every figure in this section comes from the sign-off run of commit 42c6f37
made by `make test` in a clean clone (the run that the README's results
quote). In that run the integrator core is the netlist extracted by Magic
from its layout, with the parallel fingers of each device joined, and every
other block is its transistor schematic with estimated wire loads. signoff labels every row of this configuration
"schematic", so the netlist column below is taken from each testbench's cell
file. Rows held to a mismatch run show the worst of ten samples at each
corner. A blank corner means that the row is stated at tt only.

The first fifteen rows are the specification's. The rest are the project's
own rows in `signoff/adc.toml`. The two rows of the drawn core are measured
by the project's own rule script, and the last row repeats the INL row at
ff_hot alone, for the planted fault of S1i's well. The table was printed by
`python3 doc/datasheet_plots.py build/signoff/adc --table signoff/adc.toml`
from that run's tables. The model rows come from the real-number model with
the parameters that the model testbench measured on the channel at the same
corner, and the agreement row compares the model with the transistor
conversion of the conversion testbench at that corner.

| Parameter | Min | Max | Unit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|
| 64-cycle code at Vin = 0.3 Vr, typical (ideal 19) | 18 | 20 | count | 19 |  |  | integrator_core extracted |
| 64-cycle code at Vin = 0.3 Vr, every corner (ideal 19) | 18 | 20 | count | 19 | 19 | 19 | integrator_core extracted |
| residual charge per cycle at Vin = 0, of C1*Vr (limit 1/2048) |  | 488.3 | ppm | 130.1 | 31.88 | 174.2 | integrator_core extracted |
| residual charge per cycle at Vin = Vr, of C1*Vr (limit 1/2048) |  | 488.3 | ppm | 135.2 | 39.9 | 183.5 | integrator_core extracted |
| OTA phase margin in the integrating phase | 55 |  | deg | 88.91 | 89.03 | 88.13 | integrator_core extracted |
| bias within 95% of its current, after a 10 us supply ramp |  | 5 | us | 0 | 0 | 0 | schematic |
| analog supply current during conversion, 3.3 V, typical, 27 C |  | 150 | uA | 87.65 |  |  | integrator_core extracted |
| INL over a 1,024-cycle conversion, on the model |  | 1 | LSB | 0.3801 | 0.5609 | 0.2296 | model |
| model against transistors, 64-cycle code at Vin = 0.3 Vr |  | 1 | count | 0 | 0 | 0 | model against transistors, integrator_core extracted |
| INL over a 4,096-cycle conversion, on the model (stretch) |  | 2 | LSB | 1.477 | 2.327 | 0.8087 | model |
| failed checks of the self-checking logic bench around the model |  | 0 | count | 0 |  |  | configured |
| unknown outputs after reset, in Icarus |  | 0 | count | 0 |  |  | configured |
| routing violations after the stock OpenROAD flow |  | 0 | count | 0 |  |  | configured |
| worst setup slack at the slow and fast corners, 5% derate | 0 |  | ns | 293.8 |  |  | configured |
| worst hold slack at the slow and fast corners, 5% derate | 0 |  | ns | 0.1738 |  |  | configured |
| charge error a cycle over a conversion's period of decisions at vin = 0.1 Vr (D = 1 once in ten cycles), of C1*Vr, on the channel |  | 488.3 | ppm | 65.84 | 50.04 | 111.1 | integrator_core extracted |
| largest charge error a cycle over a conversion's period of decisions at nine inputs from 0 to Vr, beyond that at vin = 0, of C1*Vr, on the channel |  | 488.3 | ppm | 102.1 | 126.8 | 130.6 | model |
| strobe to result for a 1 mV input |  | 20 | ns | 0.9643 | 1.665 | 0.9295 | schematic |
| smallest gap between phases that must not overlap | 5 |  | ns | 7.35 | 8.854 | 6.693 | schematic |
| delay from S2x and S3c opening to the strobe | 5 |  | ns | 7.425 | 8.964 | 6.765 | schematic |
| strobe at half swing to the first device of S1g or S1r that stops conducting. The latch must have decided before c1_bottom moves out, and 5 ns, the gap kept between every pair of phase events, is three times the comparator's slowest 1 mV decision | 5 |  | ns | 8.033 | 9.799 | 7.354 | schematic |
| Saz opens before S2x and D stays 0 through the first P1 with the result forced to 1 | 1 |  | flag | 1 | 1 | 1 | schematic |
| clock rising edge to decision settled at VDDD |  | 100 | ns | 32.94 | 40.66 | 30 | schematic |
| both up-shifters and the down-shifter toggle | 1 |  | flag | 1 | 1 | 1 | schematic |
| worst up-shift delay of clk and reset, both edges |  | 20 | ns | 0.8632 | 1.26 | 0.7135 | schematic |
| down-shift delay of the decision |  | 20 | ns | 0.6825 | 0.9746 | 0.5796 | schematic |
| drift a cycle at vref/2 with the decision alternating, of C1*Vr |  | 488.3 | ppm | 86.17 | 22.86 | 117.4 | integrator_core extracted |
| OTA phase margin in the sample phase, with S3x in the loop | 55 |  | deg | 81.11 | 83.26 | 80.14 | integrator_core extracted |
| phase margin of the reset loop through the preamp and Saz | 55 |  | deg | 80.7 | 81.56 | 81.51 | integrator_core extracted |
| phase margin of the vcm_y follower in the integrate phase, with C3 on vcm_y through S3c | 55 |  | deg | 94.55 | 95.11 | 94.54 | integrator_core extracted |
| phase margin of the vcm_y follower in the sample phase, with S3c open | 55 |  | deg | 88.1 | 88.21 | 87.81 | integrator_core extracted |
| N+ area outside a well farther than 20 um from a substrate tie, drawn core |  | 0 | count | 0 |  |  | configured |
| spaces beside wide metal below the kit's wide-line rule, drawn core |  | 0 | count | 0 |  |  | configured |
| spread of the charge over the model bench's table cycles at vin = 0, of C1*Vr; every cycle there carries the same packet, so the spread is what is left of the start when the charge table is read |  | 4 | ppm | 1.447 | 2.363 | 0.8513 | model |
| INL over a 1,024-cycle conversion, on the model, fast and hot |  | 1 | LSB |  |  | 0.2296 | model |

The residual limit of 488.3 ppm is C1 Vr/2048, the charge a cycle that adds
half a count over 1,024 cycles. The least margin is the residual at Vr,
183.5 ppm at ff_hot (worst of ten samples). The charge rows are
judged on one channel of the real blocks over a period of the decisions that
a conversion makes at the input.

The same run printed the following figures, which are not held to a limit.

| Figure | tt | ss_cold | ff_hot | Testbench, netlist |
|---|---|---|---|---|
| VDDA current during the conversion | 87.6 uA | 61.3 uA | 124.7 uA | conversion, integrator_core extracted |
| output at the phase ends over the conversion | 0.748 to 0.977 V | 0.758 to 0.988 V | 0.761 to 0.989 V | conversion, integrator_core extracted |
| output extremes, non-overlap spikes included | 0.364 to 1.079 V | 0.339 to 1.079 V | 0.422 to 1.086 V | conversion, integrator_core extracted |
| lowest output over the supply ramp | -0.204 V | -0.209 V | -0.191 V | conversion, integrator_core extracted |
| OTA open-loop gain at 1 Hz, integrate phase | 71.9 dB | 72.4 dB | 70.9 dB | stability, integrator_core extracted |
| OTA loop unity-gain frequency, integrate phase | 8.9 MHz | 7.3 MHz | 11.0 MHz | stability, integrator_core extracted |
| reset loop unity-gain frequency | 691 kHz | 581 kHz | 832 kHz | stability, integrator_core extracted |
| vcm_y follower unity-gain frequency, integrate and sample phase | 1.08, 2.14 MHz | 0.92, 1.83 MHz | 1.31, 2.60 MHz | stability, integrator_core extracted |
| bias current after start-up | 4.99 uA | 3.63 uA | 7.03 uA | startup, schematic |
| vcm_x, vcm_o after start-up | 0.599, 0.899 V | 0.605, 0.908 V | 0.609, 0.913 V | startup, schematic |

### Conversion waveform

![64-cycle conversion at 0.3 Vr](datasheet_conversion.png)

The waveform is the conversion testbench at tt in the run above, with the
extracted integrator core and the controller running in Icarus through
d_cosim. After the 10 us supply ramp the controller holds reset for 32
cycles, then 64 cycles give code 19. The markers show the output just before
each clock edge, which is the value that C3 and C2 hold. The traces between
them carry the spikes of the non-overlap gaps.

### Transfer, linearity and the output at the phase ends

![INL and DNL on the model](datasheet_inl.png)

INL and DNL over a 1,024-cycle conversion on the model at each corner, from
the model testbench's sweep at 20 points an LSB. The line runs through
transitions 2 and N - 1. Transition 1 lies on the threshold that reset
stores and moves with the state that the release of reset leaves, so code 1
is left out.

![64-cycle transfer of the model with the transistor points](datasheet_transfer.png)

The 64-cycle transfer of the model at each corner, with the transistor and
model codes of the conversion testbench at 0.3 Vr.

![Output at the phase ends against vin](datasheet_phase_output.png)

The output at the end of each phase and the charge error a cycle, against
vin, from the model testbench's charge table on the real channel. Each input
runs two periods of the decisions that a conversion makes there, and the
table holds the second. A single cycle's error carries the output's settling
tail and the history of the cycle before. Over a period these cancel, and
the period errors beyond that at vin = 0 stay within 131 ppm at every
corner (charge_linearity above).

All three figures come from the run above and were drawn by
`python3 doc/datasheet_plots.py build/signoff/adc --label RUN`. A figure
whose table is missing, garbled or lacks a column is not drawn, and the
script names the file and exits non-zero.

## Noise

ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the noise figures here are estimates from .noise and from kT/C
by hand. Noise sets no limit on this converter.

The integrate phase was simulated with `benches/noise.sp`, a static copy of
the stability testbench's integrate channel (the core, C2, bias and
comparator on their schematics with estimated wire loads, S2x, S1g and S3c
closed) at tt. It was run once outside sign-off, from `build/noise`, with
`ngspice -b ../../benches/noise.sp`, in 3.6 s of CPU time on one thread. The
deck uses the sparse solver, because KLU returns wrong noise. A fully-on
nMOS can report negative noise, so the listing of every source's integrated
share was read for negative entries. There were none at tt. ngspice's
per-device totals for the kit's MOS models do not equal the quadrature sum
of their sources, so shares were summed from the source entries, whose sum
matches the total.

| Source | Value, 1 Hz to 1 GHz | Counts rms at N = 1,024 |
|---|---|---|
| kT/C of C1, two samples a cycle, by hand at 27 C | 64 uV a sample | 0.003 |
| x in the integrate phase, .noise | 186 uV | 0.008 |
| out in the integrate phase, .noise, referred to C2 | 215 uV | 0.039 |

The counts assume an independent sample at the end of each phase, so 2N
samples of charge add up over a conversion and the rms grows as sqrt(2N). The x figure refers the noise
to C1, while the out figure refers it to C2 and so counts the OTA's own
output noise as charge, which makes it a pessimistic bound. The largest
shares at x are S1g (106 uV) and S2x (65 uV), whose channel noise is the
kT/C term as .noise sees it, and the pMOS diode of the bias's beta multiplier
(55 uV). At N = 4,096 every count figure doubles.

## Changes from the 1987 circuit

The converter carries the unipolar circuit of H. Matsumoto, H. Shimizu and
K. Watanabe, "A Switched-Capacitor Charge-Balancing Analog-to-Digital
Converter and Its Application to Capacitance Measurement", IEEE Transactions
on Instrumentation and Measurement, 1987. The prototype of that paper was
built from discrete components and reached 0.1 percent, 10 bits, as a
digital voltmeter (Section IV). Its clock feedthrough was not compensated,
which the authors name as the limit (Section V).

Kept from the 1987 circuit:

- One capacitor C1 takes both the input packet and the reference packet, so
  the code depends on no capacitor ratio and has no missing code (Section
  II.A, equations 1 and 2).
- The hold capacitor C3 samples the integrator output and holds it in the
  next phase, which makes the finite gain a common factor of both packets
  (Section III, equation 5).
- The offsets of the integrator amplifier and the comparator are stored on
  C2 in reset, which leaves C2 at the difference of the two (Section III).
- Two non-overlapping clock phases and the unipolar conversion. The bipolar
  four-phase mode (Section II.B) and the capacitance-meter interfaces
  (Section IV) are not carried.

Changed, and why:

| 1987 circuit | This design | Reason |
|---|---|---|
| op-amp A1 | pMOS-input folded-cascode OTA on sg13_hv | The technique cancels gain, so one stage suffices, and it needs no compensation capacitor with C2, C3 and the comparator as its load (phase margin at least 80 deg in every phase). The pMOS input works at vcm_x, about 0.6 V, where the nMOS switches on x keep their overdrive at ss_cold. |
| op-amp A2 and D flip-flop | preamp-latch comparator, with the decision latch D in phase_gen | A latch gives a decision within 1.7 ns on a 1 mV input. It strobes once a cycle after C2 is frozen, so its kickback stays out of the packet, and D moves only in P1, so the reference selection never changes within P2. In reset the preamp drives x through Saz, which leaves the difference of the two offsets on C2 as in Section III. |
| analog switches | near-minimum hv nMOS on x-level nodes with half-size dummies, transmission gates for S1i and S1r with their pMOS wells on vref, dummies on C1's bottom plate | Feedthrough is the one error the circuit does not cancel (Section III, equation 7). Over 1,024 cycles a cycle may leave at most C1 Vr/2048, 0.49 fC with C1 = 1 pF, on C2. |
| gates, modulo-2^n counter and up-counter, reset pulse from the carry | synchronous controller adc_ctrl: 32 reset cycles, then 64, 1,024 or 4,096 counted cycles, code held with a valid pulse | The reset loop needs more than one clock phase to settle, the first strobe after reset must be discarded, and the length is selectable. The code becomes ceil((N - 1) vin/Vr). |
| no counterpart | VDDA for the macro, VDDD for the controller, with level shifters | The controller uses the kit's 1.2 V standard cells, while the macro's switches need the hv devices' swing. |

There is no trim. Every offset and error in this datasheet is untrimmed and
taken after the storage in reset.

## Verification status

Everything above that is not marked otherwise was run in sign-off. The
following was not run, or not met, when this datasheet was written:

- The stretch row inl_12b misses its 2 LSB at ss_cold on the model.
- The model was compared with the transistors at 0.3 Vr in sign-off, and at
  vin = Vr and 0.05 Vr at every corner by `make agreement-points`, with no
  difference in code (doc/model.rst).
- No transistor conversion over 1,024 cycles checks the model's INL, because
  one would take about five hours of CPU time.
- The conversion at ss, -40 C, VDDA 3.6 V and vin = 0 gave code 0 with the
  phase generator of commit bff1405, in a run outside sign-off. Before that
  it stopped in its supply ramp on a NaN of the kit's transistor model
  (doc/failures/crossing_ramp_reset_flops.rst).
- Recovery from over-range was run at ss_cold only.
- The noise figures are estimates at tt, on schematics, in the integrate
  phase only.
