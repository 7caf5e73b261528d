alternating: drift at vref/2 with the decision alternating, from reset
* the reference selection switches every cycle, so a late decision would move part of an extra packet

.include $ROOT/benches/channel.spice
.include $ROOT/benches/channel_supplies.spice

* input through 100 ohm
vhalf half_source 0 {vref_v/2}
rhalf half_source vin_half 100

* decision high in the P1 of every second cycle from 20.5 us
valternate tie_alternate 0 pulse(0 {vdd} 20.25u 1n 1n 998n 2u)
* corners every 0.5 ns from 1 ns before each decision edge to 3 ns after it, which lie
* outside the clock-edge windows; a longer step there failed its Newton iteration
vtie_grid tie_grid 0 pwl(0n 0 0.5n 1 1n 0 1.5n 1 2n 0 2.5n 1 3n 0 3.5n 1 4n 0 1u 0) r=0 td=20.249u
xhalf vdda vssa vddd vin_half vref clk reset tie_alternate out_alternating vcm_x channel

.control
set wr_singlescale
set wr_vecnames
save clk reset out_alternating
tran 1n 31.6u 0 20n
rusage all
let clock = v(clk)
let reset = v(reset)
linearize clock reset out_alternating
wrdata alternating.txt clock reset out_alternating
.endc
.end
