conversion: 64 cycles at vin = 0.3 vref after a 10 us supply ramp
.include $ROOT/spice/adc.spice

.param vref_v=1.0 vin_v={0.3*vref_v}

* supplies ramp together over 10 us
vsupply vdda_source 0 pwl(0 0 10u {vdd})
rsupply vdda_source vdda 1
vdigital vddd_source 0 pwl(0 0 10u {vddd})
rdigital vddd_source vddd 1
vground vssa 0 0

* input and reference through 100 ohm
vinput vin_source 0 {vin_v}
rinput vin_source vin 100
vreference vref_source 0 {vref_v}
rreference vref_source vref 100

* clock with 1 ns edges through 50 ohm, rst_n released mid-cycle
vclock clk_source 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
rclock clk_source clk 50
vrst rst_n 0 pwl(0 0 12.25u 0 12.251u {vddd})
vlength1 length1 0 0
vlength0 length0 0 0

xadc vdda vssa vddd vin vref clk reset decision adc

* breakpoints where the logic switches
* The kit's PSP has no voltage limiting and ngspice retries a failed step from its last
* iterate, so a Newton failure in a switching gate leaves a NaN that no retry escapes.
* Corners every 5 ns through the 10 us ramp, and every 2 ns from 10 ns before each clock
* edge to 60 ns after it, keep the step near 1 ns there while it may grow elsewhere.
* Within the first 3 ns of each edge the corners lie every 0.5 ns, because a 0.4 ns step
* there, while the level shifter's input stage switched, failed its Newton iteration.
vramp_grid ramp_grid 0 pulse(0 1 0 5n 5n 5n 20n 501)
vedge_grid edge_grid 0 pwl(0n 0 2n 1 4n 0 6n 1 8n 0 10n 1 10.5n 0 11n 1 11.5n 0 12n 1 12.5n 0 13n 1 14n 0 16n 1 18n 0 20n 1
+ 22n 0 24n 1 26n 0 28n 1 30n 0 32n 1 34n 0 36n 1 38n 0 40n 1 42n 0 44n 1 46n 0 48n 1 50n 0 52n 1
+ 54n 0 56n 1 58n 0 60n 1 62n 0 64n 1 66n 0 68n 1 70n 0 500n 1 502n 0 504n 1 506n 0 508n 1 510n 0
+ 510.5n 1 511n 0 511.5n 1 512n 0 512.5n 1 513n 0 514n 1 516n 0 518n 1 520n 0 522n 1 524n 0 526n 1
+ 528n 0 530n 1 532n 0 534n 1 536n 0 538n 1 540n 0 542n 1 544n 0 546n 1 548n 0 550n 1 552n 0 554n 1
+ 556n 0 558n 1 560n 0 562n 1 564n 0 566n 1 568n 0 570n 1 1u 0) r=0 td=0.49u

* controller in icarus
abridge_in [clk rst_n length1 length0 decision] [clk_d rst_n_d length1_d length0_d decision_d] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n
actrl [clk_d rst_n_d length1_d length0_d decision_d]
+ [reset_d c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_ctrl.vvp"]
abridge_reset [reset_d] [reset_drive] reset_driver
.model reset_driver dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
rreset reset_drive reset 50
abridge_out [reset_d valid_d c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [reset_v valid_v b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

.control
set wr_singlescale
set wr_vecnames
save vdda vsupply#branch clk xadc.out reset_v valid_v b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
tran 5n 110u 0 20n
rusage all
let charge = integ(-vsupply#branch)
let out = v(xadc.out)
let clock = v(clk)
linearize clock charge out reset_v valid_v b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
wrdata conversion.txt clock charge out reset_v valid_v b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
.endc
.end
