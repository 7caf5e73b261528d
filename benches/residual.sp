residual: drift a cycle with the decision tied, from reset
* two channels with their own bias: vin = 0 with D = 0, and vin = vref with D = 1,
* whose first cycle runs with D = 0 and gives the one-cycle step

.include $ROOT/benches/channel.spice
.include $ROOT/benches/channel_supplies.spice

* inputs through 100 ohm
vzero zero_source 0 0
rzero zero_source vin_zero 100
vfull full_source 0 {vref_v}
rfull full_source vin_full 100

* decisions tied to the rails
xzero vdda vssa vddd vin_zero vref clk reset vssa out_zero vcm_x channel
xfull vdda vssa vddd vin_full vref clk reset vdda out_full vcm_x_full channel

.control
set wr_singlescale
set wr_vecnames
save clk reset out_zero out_full vcm_x xzero.xcap.n2 xfull.xcap.n2 xzero.xcore.y xfull.xcore.y
tran 1n 31.6u 0 20n
rusage all
let clock = v(clk)
let reset = v(reset)
let vcm_x = v(vcm_x)
let n2_zero = v(xzero.xcap.n2)
let n2_full = v(xfull.xcap.n2)
let y_zero = v(xzero.xcore.y)
let y_full = v(xfull.xcore.y)
linearize clock reset out_zero out_full vcm_x n2_zero n2_full y_zero y_full
wrdata residual.txt clock reset out_zero out_full vcm_x n2_zero n2_full y_zero y_full
.endc
.end
