model channel: charge a cycle at nine inputs for both decisions, from reset
.include @HEADER@
.include @NETLIST@

.include @CHANNEL@

* supplies ramp over 2 us, as in the residual deck, and the clock pauses after two cycles
vsupply vdda_source 0 pwl(0 0 @RAMP@ {vdd})
rsupply vdda_source vdda 1
csupply vdda 0 100p
vdigital vddd_source 0 pwl(0 0 @RAMP@ {vddd})
rdigital vddd_source vddd 1
cdigital vddd 0 100p
vground vssa 0 0

* reference, input and clock through their source resistances
vreference vref_source 0 1.0
rreference vref_source vref 100
vinput vin_source 0 pwl(@INPUT@)
rinput vin_source vin 100
vclock clk_source 0 pwl(@CLOCK@)
rclock clk_source clk 50
vreset reset_source 0 pwl(@RESET@)
rreset reset_source reset 50

* decision for the next integrate phase, set in the one before
vtie tie 0 pwl(@TIE@)

* breakpoints where the logic switches, as in the residual deck: every 5 ns through the
* ramp and every 2 ns from 10 ns before each clock edge to 60 ns after it
vramp_grid ramp_grid 0 pulse(0 1 0 5n 5n 5n 20n @RAMP_CORNERS@)
vedge_grid edge_grid 0 pwl(@GRID@)

xchannel vdda vssa vddd vin vref clk reset tie out vcm_x channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk reset out
tran 1n @STOP@ 0 @MAXSTEP@
rusage all
let clock = v(clk)
let reset = v(reset)
wrdata model_channel.txt clock reset out
.endc
.end
