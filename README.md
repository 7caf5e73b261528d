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
make test    # what CI runs: the set-up, unit tests, the layouts, signoff run on every configuration, then the open items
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
commit 42c6f37. In that run the integrator core is the netlist that Magic
extracted from its drawn layout, with the parallel fingers of each device
joined into one instance, and every other block is its transistor schematic
with estimated wire loads. signoff's tables label these rows "met
on the schematic", because a configuration of kind models names no extracted
rows, although the header of each run's cell file reads "integrator_core,
extracted by Magic". Residual figures are the worst of the ten mismatch
samples at each corner, and every other figure is nominal. No deck carries a
shunt option that draws charge from x or n2.

The four drawn blocks were extracted in every bench in the clean-clone runs
of commits 6ab88a1 and 12efe3d, which are described under Verification; the
second signed off the converter's configuration. Their figures are not yet
in this table, except the rule rows and the block configurations below.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| 64-cycle code at 0.3 Vr (conversion_typ, conversion_corners) | 18 to 20 | 19 | 19 | 19 | conversion |
| supply current during the conversion (supply_current, held at tt) | at most 150 uA at tt | 87.6 uA | 61.3 uA | 124.7 uA | conversion |
| output at the phase ends over the conversion | printed | 0.748 to 0.977 V | 0.758 to 0.988 V | 0.761 to 0.989 V | conversion |
| output extremes over the conversion, gap spikes included | printed | 0.364 to 1.079 V | 0.339 to 1.079 V | 0.422 to 1.086 V | conversion |
| lowest output over the supply ramp | printed | -0.204 V | -0.209 V | -0.191 V | conversion |
| residual at vin = 0 (residual_zero), worst of 10 samples | at most 488 ppm | 130 ppm | 32 ppm | 174 ppm | residual |
| residual at vin = Vr (residual_full), worst of 10 samples | at most 488 ppm | 135 ppm | 40 ppm | 184 ppm | residual |
| lowest n2 and y over the residual runs, 10 samples | printed | 0.159, 0.506 V | 0.145, 0.490 V | 0.218, 0.534 V | residual |
| vcm_x peak-to-peak ripple over the residual cycles, range of 10 samples | printed | 0.52 to 0.66 mV | 0.31 to 0.44 mV | 0.62 to 0.78 mV | residual |
| OTA phase margin, integrate phase (phase_margin) | at least 55 deg | 88.9 | 89.0 | 88.1 | stability |
| phase margin, sample phase (own row) | at least 55 deg | 81.1 | 83.3 | 80.2 | stability |
| phase margin, reset loop (own row) | at least 55 deg | 80.7 | 81.6 | 81.5 | stability |
| vcm_y follower phase margin, integrate and sample phase (own rows) | at least 55 deg | 94.6, 88.1 | 95.1, 88.2 | 94.5, 87.8 | stability |
| bias settling after the 10 us ramp (bias_startup) | at most 5 us | 0 | 0 | 0 | startup |
| drift at vref/2, decision alternating (own row) | at most 488 ppm | 86 ppm | 23 ppm | 117 ppm | alternating |
| charge error a cycle over a conversion's period at 0.1 Vr (low_input_charge, own row) | at most 488 ppm | 66 ppm | 50 ppm | 111 ppm | charge |
| largest period charge error at nine inputs beyond that at vin = 0 (charge_linearity, own row) | at most 488 ppm | 102 ppm | 127 ppm | 131 ppm | model |
| spread of the model's table cycles at vin = 0 (model_start_settled, own row) | at most 4 ppm | 1.4 ppm | 2.4 ppm | 0.9 ppm | model |
| comparator decision after the strobe (own row) | at most 20 ns | 0.96 ns | 1.66 ns | 0.93 ns | comparator |
| smallest non-overlap gap (own row) | at least 5 ns | 7.4 ns | 8.9 ns | 6.7 ns | phase_gen |
| S2x and S3c opening to the strobe (own row) | at least 5 ns | 7.4 ns | 9.0 ns | 6.8 ns | phase_gen |
| strobe to the first S1g or S1r device turning off (own row) | at least 5 ns | 8.0 ns | 9.8 ns | 7.4 ns | phase_gen |
| clock edge to decision at VDDD (own row) | at most 100 ns | 32.9 ns | 40.7 ns | 30.0 ns | phase_gen |
| up-shift and down-shift delays (own rows) | at most 20 ns | 0.86, 0.68 ns | 1.26, 0.97 ns | 0.71, 0.58 ns | level_shift |
| INL over a 1,024-cycle conversion (inl_10b) | at most 1 LSB | 0.38 LSB | 0.56 LSB | 0.23 LSB | model |
| INL over a 4,096-cycle conversion (inl_12b, stretch) | at most 2 LSB | 1.48 LSB | 2.33 LSB (missed) | 0.81 LSB | model |
| worst DNL over 1,024 cycles, missing codes | printed | 0.050 LSB, none | 0.050 LSB, none | 0.050 LSB, none | model |
| model against transistors, 64 cycles at 0.3 Vr (model_agreement), with the model and transistor codes | at most 1 count | 0 (19, 19) | 0 (19, 19) | 0 (19, 19) | conversion |
| failed checks of the logic testbench (logic_bench) | 0 | 0 of 292 | | | logic |
| unknown outputs after reset (logic_reset) | 0 | 0 | | | logic |
| routing violations, worst setup and hold slack of slow and fast (flow rows) | 0, at least 0, at least 0 | 0, 293.8 ns, 0.17 ns | | | flow |
| LU.b and wide-metal spacing violations on each of the four drawn blocks (own rows) | 0 | 0, 0 on each | | | rules |

A settle time of 0 means that the bias current is already within 5% of its
final value when the supply ramp ends. The charge rows are judged on one
channel of the real blocks (bias, level shifter, phase generator, comparator,
C2 and the extracted core) over a period of the decisions that a conversion
makes at the input, so the settling tail of single cycles cancels as it does
in a conversion. The integrator bench that judged them before, with ideal
references and a behavioural preamp, read 463 ppm at 0.1 Vr and ff_hot
because its scaling counted the offset of every cycle 1.9 times
(doc/failures/low_input_offset_counted_twice.rst). The row with the least
margin is now residual_full, 184 ppm at ff_hot against 488 ppm. Every
channel figure is read after the start of the deck has died out, and the
bench fails where the drifts it is fitted on still differ by more than 4 ppm
(doc/failures/channel_start_tail.rst). The row
inl_10b_ff_hot repeats inl_10b at ff_hot alone, so that the planted fault of
S1i's well runs the model bench at one corner.

Each drawn block has its own configuration, and all four gave SIGNOFF PASS
in the clean-clone run of commit 6ab88a1 with zero DRC errors and an LVS match. Their own rows:

| Configuration | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `signoff/core.toml` | OTA phase margin in the integrating phase (core_phase_margin) | at least 55 deg | 89.0 deg | 89.1 deg | 88.2 deg |
| `signoff/integrating_cap.toml` | charge that S2x and its dummy leave on the island a cycle (s2x_island_charge) | at most 0.17 fC | 0.035 fC | 0.028 fC | 0.042 fC |
| `signoff/comparator.toml` | strobe to result at 1 mV (comparator_delay_drawn) | at most 20 ns | 2.67 ns | 4.61 ns | 2.56 ns |
| `signoff/bias.toml` | bias within 95% of its current after the 10 us ramp (bias_startup_drawn) | at most 5 us | 0 | 0 | 0 |

The planted layout fault of the core was caught by LVS. The project's own
rule script gave no LU.b or wide-metal spacing violation on any drawn block
(farthest N+ point from a tie 12.6 um in the core, 3.6 um in the integrating
capacitor, 8.4 um in the comparator and 8.0 um in the bias). The floorplans,
matching and extracted wiring are in `doc/layout.rst`, and the findings of
drawing the three newer blocks in the design review (LR17 to LR21).

The model rows come from `model/adc_model.sv` with the parameters that the
`model` bench measured on the real channel at the same corner (bias, level
shifter, phase generator, comparator, C2 and the extracted core), and the
agreement row from the model and the transistors that the `conversion`
bench runs at the same corner. The model's equations, its parameters and the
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
| integrating_cap | `spice/integrating_cap.spice`, drawn by `layout/integrating_cap.py` | C2 = 4 pF, S2x with its dummy on x |
| comparator | `spice/comparator.spice`, drawn by `layout/comparator.py` | pMOS preamp with a transconductance output, Saz, second stage, StrongARM latch, SR latch |
| bias | `spice/bias.spice`, drawn by `layout/bias.py` | beta-multiplier reference with start-up, two 5 uA outputs, vcm_x, vcm_y (7.5 uA follower), vcm_o |
| phase_gen | `spice/phase_gen.spice`, described in `doc/phase_gen.rst` | RC-timed non-overlapping phases, reset retiming, strobe, decision latch |
| level_shift | `spice/level_shift.spice` | clk and reset up to VDDA, decision down to VDDD |

`spice/adc.spice` wires the six leaves. Every size carries its reason beside
the device, citing the gm/ID tables that `sizing/mos_tables.py` writes into
`sizing/tables/` and the switch table of `sizing/switches.py` (`make tables`).

## Verification

| Bench | What it runs | CPU at tt |
|---|---|---|
| conversion | a channel run with the table inputs that the conversion reads, beside the whole converter with the controller in d_cosim (10 us supply ramp, 32 reset cycles, 64 cycles, breakpoint windows through the ramp and around each clock edge, steps of up to 20 ns between them), then the model's 64-cycle conversion | 1,134 s (channel 190 s, transistor conversion 939 s) |
| residual | two channels with the decision tied: two clock cycles in the supply ramp, a pause until 17.5 us, reset, then 12 cycles, steps of up to 20 ns outside the windows | 468 s for mismatch samples 1 and 2 |
| alternating | one channel at vref/2 with the decision alternating, start and steps as residual, 12 cycles | 140 s |
| charge | one channel at 0.1 Vr with a conversion's decisions, start and steps as residual, 20 cycles | 204 s |
| stability | three static-phase channels on the real bias and comparator, four AC runs | 21 s |
| phase_gen, comparator, level_shift, startup | block benches | 2 to 36 s |
| model | the real channel in one run of 67 cycles (90.5 us), steps as residual, then Verilator sweeps at 1,024, 4,096 and 64 cycles in three pieces each | 577 s (ngspice 448 s) |
| logic | controller and ideal model in Icarus, testbench and reset test | 2 s |
| flow | the controller through the OpenROAD flow, slow and fast libraries | 85 s |
| rules | LU.b and wide-metal spacing on the four drawn blocks' GDS | 3 s |

Every bench of the converter simulates the four drawn blocks as Magic
extracted them, with the parallel fingers of each device joined into one
instance in the core, the comparator and the bias (`layout/join_fingers.py`,
94 MOS instances into 37, 51 into 46 and 40 into 18). The CPU figures are
user and system time of `signoff sim signoff/adc.toml BENCH --corner tt`
under `/usr/bin/time`, run three benches at a time on the 8 cores beside
other simulations (load about 7), at commit 67cc1a8. Load inflates CPU
time, so they are upper bounds for the machine of that day only; the
machine of the clean-clone run of commit 12efe3d ran the alternating deck
about 1.4 times slower,
and there make test as a whole took 339 CPU minutes, over its budget of 300
(described below).

Each drawn block also has its own configuration, which runs its DRC, its LVS
and one bench at the three corners: `signoff/core.toml` (stability),
`signoff/integrating_cap.toml` (island_charge), `signoff/comparator.toml`
(comparator) and `signoff/bias.toml` (startup). Together they cost about
two CPU minutes, most of it the four DRC runs (13 to 14 s each) and the
comparator and stability benches.

The drawn blocks cost nothing measurable in the converter's benches. The
table gives each bench at tt with the integrating capacitor, the comparator
and the bias as schematics with estimated wire loads (commit 0a4665a) and
extracted from their layouts (commit 67cc1a8), both measured as above on the
same day, the first beside the three layouts being drawn (load 6 to 8).

| Bench | CPU, three blocks as schematics | CPU, all four blocks extracted |
|---|---|---|
| conversion | 1,188 s | 1,134 s |
| model | 593 s | 577 s |
| residual, samples 1 and 2 | 497 s | 468 s |
| charge | 198 s | 204 s |
| alternating | 129 s | 140 s |
| phase_gen | 36 s | 36 s |
| comparator | 17 s | 17 s |
| stability | 16 s | 21 s |
| level_shift | 9 s | 8 s |
| startup | 2 s | 2 s |
| sum | 2,684 s | 2,608 s |

The extracted blocks add nodes and wiring capacitance but no devices, since
their fingers are joined, and the differences lie within what the load
moves. After commit 67cc1a8 the edge windows of every transistor deck
received corners every 0.5 ns over the first 3 ns of each clock edge
(doc/failures/shorted_dummy_timestep.rst), which a residual sample ran in
the same 229 s of CPU.

The clean-clone CI run of commit 12efe3d (empty HOME, nothing beside the
clone) gave SIGNOFF PASS for `signoff/core.toml`, `signoff/integrating_cap.toml`,
`signoff/comparator.toml`, `signoff/bias.toml` and `signoff/adc.toml`: 40 of
the converter's 40 spec items passed and its three planted faults were all
caught. The alternating deck, which had stopped at tt with "timestep too
small" in the earlier run of commit 6ab88a1, now places corners every 0.5 ns
around each step of its tied decision and read 98.8, 35.9 and 124.7 ppm at
tt, ss_cold and ff_hot (limit 488 ppm), with the four drawn blocks
extracted and the phase generator and level shifters as schematics. The
worst residual (232 ppm at ff_hot with vin = 0) and inl_12b (2.01 LSB at
ss_cold) equal those of the run of 6ab88a1.

make test took 20,205 s of user and 115 s of system time (`/usr/bin/time` of
`.ci/run` and its children), 339 CPU minutes, and 55.9 minutes of wall time on
8 cores (spec 2,548 s, faults 614 s), which misses the budget of 300 CPU
minutes for make test (pending ci_time). The run of 6ab88a1 took 223 CPU
minutes and 36.8 minutes. No deck changed between the two runs except the
alternating deck's added corners. After the run, on the same machine with
nothing else running, `signoff sim signoff/adc.toml alternating --corner tt`
at commit 2f1d1ea (the same deck) took 194 s of CPU (192 s user, 1 s system;
98.8 ppm), against 135 s at commit eddc132 on the machine of the earlier
work, so most of the difference lies in the machine, not in the decks. The
earlier clean-clone run of commit 42c6f37, with only the core drawn, used 237
CPU minutes and 40.2 minutes of wall time.

The measurements that the project writes are tested in `tests/` (`make unit`).
The design review and the test or run that covers each finding are in
`doc/design_review.rst`, the supply crossings in `doc/crossings.rst`, and each
design failure met on the way in `doc/failures/`.
