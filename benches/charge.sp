charge: charge error a cycle over a conversion's own decisions at 0.1 vref, from reset

.include $ROOT/benches/channel.spice
.include $ROOT/benches/channel_supplies.spice

* input through 100 ohm
vinput vin_source 0 {0.1*vref_v}
rinput vin_source vin 100

* the decisions of a conversion at 0.1 vref, one in ten cycles (cycles 2 and 12). cycle k after
* reset ends at 19.5 + k us, and each decision is set in the integrate phase before the sample
* phase that latches it.
vtie tie 0 pwl(0 0 20.2u 0 20.201u {vdd} 21.2u {vdd} 21.201u 0 30.2u 0 30.201u {vdd} 31.2u {vdd} 31.201u 0)

xlow vdda vssa vddd vin vref clk reset tie out vcm_x channel

.control
set wr_singlescale
set wr_vecnames
save clk reset out
tran 1n 39.52u 0 20n
rusage all
let clock = v(clk)
let reset = v(reset)
linearize clock reset out
wrdata charge.txt clock reset out
.endc
.end
