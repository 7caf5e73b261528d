.param vref_v=1.0

* supplies ramp over 2 us, since the logic has no operating point at full supply
vsupply vdda_source 0 pwl(0 0 2u {vdd})
rsupply vdda_source vdda 1
csupply vdda 0 100p
vdigital vddd_source 0 pwl(0 0 2u {vddd})
rdigital vddd_source vddd 1
cdigital vddd 0 100p
vground vssa 0 0

* reference through 100 ohm
vreference vref_source 0 {vref_v}
rreference vref_source vref 100

* clock with 1 ns edges, two cycles in the ramp, none from 2 us to 17.5 us, then every 1 us.
* The clock pauses while vcm_x settles from the ramp, with a time constant of up to 1.1 us at
* ss_cold, because steps are coarse without edges and every clocked cycle costs. Reset is
* released just after the falling edge at 19 us, so cycle k after reset ends at 19.5 + k us.
vclock_ramp clk_ramp 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u 2)
vclock clk_source clk_ramp pulse(0 {vddd} 17.5u 1n 1n 499n 1u)
rclock clk_source clk 50
vreset reset_source 0 pwl(0 0 2u {vddd} 19.05u {vddd} 19.051u 0)
rreset reset_source reset 50

* breakpoints where the logic switches
* The kit's PSP has no voltage limiting and ngspice retries a failed step from its last
* iterate, so a Newton failure in a switching gate leaves a NaN that no retry escapes.
* Corners every 5 ns through the ramp, and every 2 ns from 10 ns before each clock edge
* to 60 ns after it, keep the step near 1 ns there while it may grow elsewhere.
* Within the first 3 ns of each edge the corners lie every 0.5 ns, because a 0.4 ns step
* there, while the level shifter's input stage switched, failed its Newton iteration.
vramp_grid ramp_grid 0 pulse(0 1 0 5n 5n 5n 20n 101)
vedge_ramp_1 edge_ramp_1 0 pulse(0 1 0.49u 2n 2n 0 4n 18)
vedge_ramp_2 edge_ramp_2 0 pulse(0 1 0.99u 2n 2n 0 4n 18)
vedge_ramp_3 edge_ramp_3 0 pulse(0 1 1.49u 2n 2n 0 4n 18)
vedge_ramp_4 edge_ramp_4 0 pulse(0 1 1.99u 2n 2n 0 4n 18)
vedge_grid edge_grid 0 pwl(0n 0 2n 1 4n 0 6n 1 8n 0 10n 1 10.5n 0 11n 1 11.5n 0 12n 1 12.5n 0 13n 1 14n 0 16n 1 18n 0 20n 1
+ 22n 0 24n 1 26n 0 28n 1 30n 0 32n 1 34n 0 36n 1 38n 0 40n 1 42n 0 44n 1 46n 0 48n 1 50n 0 52n 1
+ 54n 0 56n 1 58n 0 60n 1 62n 0 64n 1 66n 0 68n 1 70n 0 500n 1 502n 0 504n 1 506n 0 508n 1 510n 0
+ 510.5n 1 511n 0 511.5n 1 512n 0 512.5n 1 513n 0 514n 1 516n 0 518n 1 520n 0 522n 1 524n 0 526n 1
+ 528n 0 530n 1 532n 0 534n 1 536n 0 538n 1 540n 0 542n 1 544n 0 546n 1 548n 0 550n 1 552n 0 554n 1
+ 556n 0 558n 1 560n 0 562n 1 564n 0 566n 1 568n 0 570n 1 1u 0) r=0 td=17.49u
