# fillspill_adc

A 10-bit charge-balancing incremental ADC for IHP SG13G2, for the housekeeping
channel of a 2.4 GHz transceiver. It converts battery and RSSI voltages,
pre-scaled off-block to 0 to Vr (Vr = 1.0 V from the bench), at about 950
conversions a second from a 1 MHz clock (1,024 cycles plus 32 of reset). The
analog macro runs on sg13_hv devices from 2.2 to 3.6 V over -40 to 105 C.

The converter carries the unipolar circuit of Matsumoto, Shimizu and Watanabe,
"A Switched-Capacitor Charge-Balancing Analog-to-Digital Converter and Its
Application to Capacitance Measurement" (Section II.A), to this process. One
capacitor C1 carries both the input and the reference packet, so the code
depends on no capacitor ratio. A hold capacitor C3 closes the OTA loop in the
sample phase, which leaves the OTA's finite gain as a common factor of both
packets, and the offsets of the OTA and the comparator are stored on C2 during
reset.

```
  vin  --S1i--+                      +--S2x-- n2 --||C2--+
  vref --S1r--+--||C1-- x -----------+                    |
  vssa --S1g--+         |            +--S3x-- y  --||C3--+
                        |                     |           |
                        |            vcm_y --S3c          |
               vcm_x --(+) OTA (-)-- x       out ---------+----> preamp (+), vcm_o (-)
                                              ^                    |
                           Saz (reset) --------- x <---------------+----> latch --> result
  clk, reset --> level_shift --> phase_gen --> switch phases, strobe, D latch
  D --> level_shift --> decision --> adc_ctrl (counts N decisions) --> code[11:0], valid
```

## Quick start

```
make demo    # set-up, layout and controller, then 64 cycles at vin = 0.3 Vr on transistors at tt with the extracted core (20 to 30 min); prints the code and the time
make test    # what CI runs: the set-up, unit tests, the layout and its own rule script, signoff run on both configurations, then the open items
```

`signoff` is a tool this project needs. It is installed with the machine
(`signoff help`) and judges every row of the specification on the project's
benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item stands in `signoff/pending`, which CI
prints. The other tools are ngspice 45 with its XSPICE d_cosim and Icarus
libraries, Icarus Verilog 13, Verilator 5 (the model's linearity sweeps),
Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (the
controller's flow), and the IHP SG13G2 PDK under `$PDK_ROOT`.
Magic, netgen and KLayout, whose Python module draws the kit's PCells, serve
the layout. `make setup` installs the Python packages that the project
imports (numpy, pytest, gdstk, matplotlib, and KLayout's module where the
image lacks it) and fails when a tool, the PDK or the flow is missing. Both
`make demo` and `make test` run it first. `.ci/run` installs make and patch
where they are missing and calls `make test`. In a fresh clone of commit
93a23f3 with an empty HOME, `make demo` gave code 19 in 21 min 38 s.

## Results

Every figure below comes from the sign-off run that `make test` made in a
clean-clone CI run (`.ci/run`, empty HOME, nothing beside the clone) of
commit 2dbbb19. In that run the integrator core is the netlist that Magic
extracted from its drawn layout, and every other block is its transistor
schematic with estimated wire loads. signoff's tables label these rows "met
on the schematic", because a configuration of kind models names no extracted
rows, although the header of each run's cell file reads "integrator_core,
extracted by Magic". Residual figures are the worst of the ten mismatch
samples at each corner, and every other figure is nominal. No deck carries a
shunt option that draws charge from x or n2.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| 64-cycle code at 0.3 Vr (conversion_typ, conversion_corners) | 18 to 20 | 19 | 19 | 19 | conversion |
| supply current during the conversion (supply_current, held at tt) | at most 150 uA at tt | 87.8 uA | 61.4 uA | 124.9 uA | conversion |
| output at the phase ends over the conversion | printed | 0.748 to 0.977 V | 0.758 to 0.989 V | 0.761 to 0.989 V | conversion |
| output extremes over the conversion, gap spikes included | printed | 0.366 to 1.078 V | 0.341 to 1.078 V | 0.424 to 1.084 V | conversion |
| residual at vin = 0 (residual_zero), worst of 10 samples | at most 488 ppm | 126 ppm | 177 ppm | 190 ppm | residual |
| residual at vin = Vr (residual_full), worst of 10 samples | at most 488 ppm | 171 ppm | 134 ppm | 221 ppm | residual |
| lowest n2 and y over the residual runs, 10 samples | printed | 0.169, 0.506 V | 0.143, 0.486 V | 0.228, 0.535 V | residual |
| vcm_x peak-to-peak ripple over the residual cycles, range of 10 samples | printed | 0.54 to 0.67 mV | 0.53 to 0.62 mV | 0.64 to 0.82 mV | residual |
| OTA phase margin, integrate phase (phase_margin) | at least 55 deg | 88.9 | 89.0 | 88.1 | stability |
| phase margin, sample phase (own row) | at least 55 deg | 81.1 | 83.3 | 80.2 | stability |
| phase margin, reset loop (own row) | at least 55 deg | 80.7 | 81.6 | 81.5 | stability |
| vcm_y follower phase margin, integrate and sample phase (own rows) | at least 55 deg | 94.6, 88.1 | 95.1, 88.2 | 94.5, 87.8 | stability |
| bias settling after the 10 us ramp (bias_startup) | at most 5 us | 0 | 0 | 0 | startup |
| drift at vref/2, decision alternating (own row) | at most 488 ppm | 82 ppm | 58 ppm | 118 ppm | alternating |
| charge error a cycle over a conversion's period at 0.1 Vr (low_input_charge, own row) | at most 488 ppm | 66 ppm | 58 ppm | 112 ppm | charge |
| largest period charge error at nine inputs beyond that at vin = 0 (charge_linearity, own row) | at most 488 ppm | 152 ppm | 295 ppm | 269 ppm | model |
| comparator decision after the strobe (own row) | at most 20 ns | 0.96 ns | 1.66 ns | 0.93 ns | comparator |
| smallest non-overlap gap (own row) | at least 5 ns | 7.2 ns | 8.6 ns | 6.6 ns | phase_gen |
| S2x and S3c opening to the strobe (own row) | at least 5 ns | 7.4 ns | 9.0 ns | 6.8 ns | phase_gen |
| strobe to the first S1g or S1r device turning off (own row) | at least 5 ns | 8.2 ns | 10.1 ns | 7.5 ns | phase_gen |
| clock edge to decision at VDDD (own row) | at most 100 ns | 33.1 ns | 40.9 ns | 30.1 ns | phase_gen |
| up-shift and down-shift delays (own rows) | at most 20 ns | 0.85, 0.68 ns | 1.24, 0.97 ns | 0.70, 0.58 ns | level_shift |
| INL over a 1,024-cycle conversion (inl_10b) | at most 1 LSB | 0.38 LSB | 0.62 LSB | 0.30 LSB | model |
| INL over a 4,096-cycle conversion (inl_12b, stretch) | at most 2 LSB | 1.51 LSB | 2.52 LSB (missed) | 1.13 LSB | model |
| worst DNL over 1,024 cycles, missing codes | printed | 0.050 LSB, none | 0.050 LSB, none | 0.050 LSB, none | model |
| model against transistors, 64 cycles at 0.3 Vr (model_agreement), with the model and transistor codes | at most 1 count | 0 (19, 19) | 0 (19, 19) | 0 (19, 19) | agreement |
| failed checks of the logic testbench (logic_bench) | 0 | 0 of 292 | | | logic |
| unknown outputs after reset (logic_reset) | 0 | 0 | | | logic |
| routing violations, worst setup and hold slack of slow and fast (flow rows) | 0, at least 0, at least 0 | 0, 293.8 ns, 0.17 ns | | | flow |
| LU.b and wide-metal spacing violations on the drawn core (own rows) | 0 | 0, 0 | | | rules |

A settle time of 0 means that the bias current is already within 5% of its
final value when the supply ramp ends. The charge rows are judged on one
channel of the real blocks (bias, level shifter, phase generator, comparator,
C2 and the extracted core) over a period of the decisions that a conversion
makes at the input, so the settling tail of single cycles cancels as it does
in a conversion. The integrator bench that judged them before, with ideal
references and a behavioural preamp, read 463 ppm at 0.1 Vr and ff_hot
because its scaling counted the offset of every cycle 1.9 times
(doc/failures/low_input_offset_counted_twice.rst). The row with the least
margin is now charge_linearity, 295 ppm at ss_cold against 488 ppm. The row
inl_10b_ff_hot repeats inl_10b at ff_hot alone, so that the planted fault of
S1i's well runs the model bench at one corner.

The drawn core has its own configuration, `signoff/core.toml`, which gave
SIGNOFF PASS in the same CI run: zero DRC errors, an LVS match, and an
integrate-phase margin of 88.9, 89.0 and 88.1 deg on the extracted core, with
the planted layout fault caught by LVS. The project's own rule script gave no
LU.b or wide-metal spacing violation (farthest N+ point 12.6 um from a tie).
The floorplan, matching and extracted wiring are in `doc/layout.rst`. The
same script runs as the bench `rules` of the converter's configuration.

The model rows come from `model/adc_model.sv` with the parameters that the
`model` bench measured on the real channel at the same corner (bias, level
shifter, phase generator, comparator, C2 and the extracted core), and the
agreement rows from the model and the transistors run by the `agreement`
bench at the same corner. The model's equations, its parameters and the
measurement of its charge table are in `doc/model.rst`. The stretch row
inl_12b misses its 2 LSB at ss_cold. The controller's testbench, reset test
and flow are described in `doc/controller.rst`, and the flow's slack is the
worst of the slow and fast libraries with a 5% derate. The IP's reference
manual is `doc/datasheet.md`.

Outside CI, the make targets below ran the extracted converter where the
sign-off does not. Every code was the ideal one, and every row of the block
benches was met. One conversion finished only after a change to the phase
generator, and was rerun on its own.

| Target | Runs | Result | Record |
|---|---|---|---|
| `make conversion-points` | conversion at vin = 0 and Vr at every corner; 1.05 Vr then 0.3 Vr at every corner; -50 mV then 0.3 Vr at ff_hot | 0 and 63 at every corner; 63 then 19; 0 then 19 | doc/conversion_points.rst |
| `make crossings` | conversion at 0, 0.3 Vr and Vr at ff_hot 2.2 V and ss_cold 3.6 V; every block bench there; conversion, residual and alternating with crossed passives | ideal codes and every row met; ss_cold 3.6 V at vin = 0 stopped in its supply ramp until the deck's breakpoint windows (commit 3b77068) or the lean phase generator (commit bff1405), and gives 0 with either | doc/crossings.rst |
| `make agreement-points` | model against transistors at vin = Vr and 0.05 Vr at every corner | equal codes, 63 and 4 | doc/model.rst |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda, vssa | supply | 2.2 to 3.6 V | analog supply and ground, substrate on vssa |
| vddd | supply | 1.08 to 1.32 V | low side of the level shifters |
| vin | input | 0 to vref | input, pre-scaled off-block |
| vref | input | 1.0 V | reference from the bench |
| clk | input | VDDD | 1 MHz clock, high is the sample phase P1 |
| reset | input | VDDD | from the controller, changes on the falling edge |
| decision | output | VDDD | latched decision D, settled 100 ns after the rising edge |

The controller `rtl/adc_ctrl.sv` adds the following ports at VDDD.

| Port | Direction | Function |
|---|---|---|
| clk | input | the converter clock |
| rst_n | input | asynchronous reset, low active |
| length[1:0] | input | 00: 64 cycles, 01: 1,024 cycles, 10 and 11: 4,096 cycles, taken during reset |
| decision | input | from the macro, counted on the falling edge |
| reset | output | to the macro, high for 32 cycles before each conversion |
| code[11:0] | output | decisions counted over the conversion, held until the next one |
| valid | output | high for one clock cycle when code is loaded |

## Operation

Each clock cycle has a sample phase P1 (clock high) and an integrate phase P2
(clock low). In P1, C1 samples vin against the OTA's inverting input x while
C3 closes the OTA loop and holds the output. In P2, C1's bottom plate moves to
vssa (D = 0) or vref (D = 1), and the charge C1(vin - D Vr) moves onto C2. The
comparator strobes just after S2x and S3c open at the rising edge, and D takes
the new result in P1 only, after S1g and S1r have opened.

During reset, S1g, S2x and S3c are closed and the preamp output drives x
through Saz. The loop settles the output at the preamp's trip point, so C2
stores the difference of the two offsets. The reset input is retimed to a
rising edge, Saz opens before S2x on the edge that ends reset, and D is held
at 0 until the following rising edge. The controller counts the decision on
the N falling edges after reset, so an ideal circuit gives
m = ceil((N - 1) vin / Vr), 19 at vin = 0.3 Vr with N = 64.

## Blocks

| Cell | File | Contents |
|---|---|---|
| integrator_core | `spice/integrator_core.spice`, drawn by `layout/integrator_core.py` | pMOS-input folded-cascode OTA, C1 = 1 pF, C3 = 4 pF, S1i, S1g, S1r (pMOS wells on vref) with dummies on C1's bottom plate, S3x and S3c with half-size dummies |
| integrating_cap | `spice/integrating_cap.spice` | C2 = 4 pF, S2x with its dummy on x |
| comparator | `spice/comparator.spice` | pMOS preamp with a transconductance output, Saz, second stage, StrongARM latch, SR latch |
| bias | `spice/bias.spice` | beta-multiplier reference with start-up, two 5 uA outputs, vcm_x, vcm_y (7.5 uA follower), vcm_o |
| phase_gen | `spice/phase_gen.spice`, described in `doc/phase_gen.rst` | RC-timed non-overlapping phases, reset retiming, strobe, decision latch |
| level_shift | `spice/level_shift.spice` | clk and reset up to VDDA, decision down to VDDD |

`spice/adc.spice` wires the six leaves. Every size carries its reason beside
the device, citing the gm/ID tables that `sizing/mos_tables.py` writes into
`sizing/tables/` and the switch table of `sizing/switches.py` (`make tables`).

## Verification

| Bench | What it runs | CPU time, one corner |
|---|---|---|
| conversion | whole converter with the controller in d_cosim, 10 us supply ramp, 32 reset cycles, 64 cycles, steps of up to 5 ns | 22 to 28 min |
| residual | two channels from reset with the decision tied, 10 cycles, steps of up to 20 ns outside the windows around each clock edge | 5.5 to 5.9 min a mismatch sample |
| alternating | one channel at vref/2 with the decision alternating, steps as residual | about 2.4 min |
| charge | one channel from reset at 0.1 Vr with a conversion's decisions, 20 cycles | 4.2 to 4.7 min |
| stability | three static-phase channels on the real bias and comparator, four AC runs | about 50 s |
| phase_gen, comparator, level_shift, startup | block benches | 2 to 46 s |
| model | the real channel in three runs of 31.5 to 33.5 us side by side, steps as residual, then Verilator sweeps at 1,024, 4,096 and 64 cycles in three pieces each | 14.5 to 21 min (ngspice 12.4 to 18 min) |
| agreement | one channel run with the table inputs that its conversion reads, beside the transistor conversion, then the model's 64-cycle conversion | 26.5 to 34 min (channel 4.8 to 6.4 min, conversion 21.7 to 28 min) |
| logic | controller and ideal model in Icarus, testbench and reset test | about 3 s |
| flow | the controller through the OpenROAD flow, slow and fast libraries | about 78 s |
| rules | LU.b and wide-metal spacing on the drawn core's GDS | seconds |

The lower figures are `signoff sim` runs at tt made while five to eight
other ngspice runs shared the 8 cores, and the upper ones for model and
agreement are what the two benches printed in the CI run of 2dbbb19 on a full
machine. Load inflates CPU time, so both are upper bounds. The model fault
runs the model bench once more, at ff_hot, and the bias fault the startup
bench at three corners.

The sign-off's CPU was cut with every row, corner, mismatch sample and fault
kept. The table gives each changed bench at tt before and after, both
measured on the same machine under similar load (commits 59a3742 and 0d98652),
with the number of time points, which load does not change.

| Bench | CPU before | CPU after | Time points before | Time points after | Lever |
|---|---|---|---|---|---|
| residual, samples 1 and 2 | 451 s, 473 s | 351 s, 328 s | 28,989, 28,786 | 20,255, 20,075 | steps of up to 20 ns outside breakpoint windows |
| alternating | 198 s | 143 s | 27,061 | 18,375 | the same |
| model, ngspice (whole bench) | 1,122 s (1,275 s) | 741 s (867 s) | 156,658 | 100,070 | the same |
| agreement, channel part | 1,122 s | 285 s | 156,658 | 34,425 | only the table inputs that its conversion reads, and the windows |
| model fault | three model benches | one model bench | | | the row inl_10b_ff_hot |
| conversion | 1,303 s | unchanged | 168,927 | unchanged | none |

In every run about 84% of the time goes to evaluating the devices and 8% to
factoring the matrix. The windows hold the step near 1 ns through the supply
ramp and from 10 ns before each clock edge to 60 ns after it, because a
Newton iteration that fails in a switching gate leaves a NaN in the kit's PSP
model that ngspice cannot recover from (doc/failures/coarse_step_starts.rst).
Between the windows a 1 us cycle now takes about 35 points instead of about
760. Most of the points that remain lie inside the windows, where the
truncation error alone keeps the step near 0.1 ns while the logic switches,
so a wider largest step gains nothing more. The residual figures moved by
less than their 4 ppm resolution, the model's inl_lsb by 0.0001 LSB, and the
agreement's codes stayed 19 and 19. Three other levers were tried and
dropped: joining the extracted core's parallel fingers into one instance
each saved about a tenth of the CPU, but the conversion deck then stopped in
its supply ramp (doc/failures/joined_core_fingers.rst); a shorter ramp and
reset moved the residual figures by tens of ppm, because vcm_x settles with a
time constant of about 0.9 us; and the conversion deck would gain nothing from
the windows, because its quiet parts already take 5 ns steps.

The CI run of 2dbbb19 took 4,153 s (69.2 min) from `make test` to the
verdict, against 5,489 s (91.5 min) for 6ea6810 and the specification's aim
of 30 minutes, so it misses the aim by 39 minutes (`ci_time` in
`signoff/pending`). The spec check of `signoff/adc.toml` took 3,655 s of it,
with the eight cores loaded throughout, so its length is the CPU it needs
(about 490 CPU minutes) and not the order of the runs. The planted faults (3
of 3 caught) took 396 s after it, against 970 s before, and the model fault
moved inl_10b_ff_hot to 9.69 LSB. Of the CPU, the 30 residual samples take
about 200 minutes, the six transistor conversions of the conversion and
agreement benches about 150, and the model bench about 60. The verdicts were
SIGNOFF PASS for `signoff/core.toml` and SIGNOFF PASS for `signoff/adc.toml`,
whose 33 rows all passed at every corner, with the stretch row inl_12b
printed as missed at ss_cold. With nothing beside the clone, the lock
comparison reported N/A.

The measurements that the project writes are tested in `tests/` (`make unit`).
The design review and the test or run that covers each finding are in
`doc/design_review.rst`, the supply crossings in `doc/crossings.rst`, and each
design failure met on the way in `doc/failures/`.
