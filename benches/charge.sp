charge: charge error a cycle over a conversion's own decisions at 0.1 vref, from reset

.include $ROOT/benches/channel.spice

* supplies ramp over 2 us
vsupply vdda_source 0 pwl(0 0 2u {vdd})
rsupply vdda_source vdda 1
csupply vdda 0 100p
vdigital vddd_source 0 pwl(0 0 2u {vddd})
rdigital vddd_source vddd 1
cdigital vddd 0 100p
vground vssa 0 0

* reference and input through 100 ohm
vreference vref_source 0 1.0
rreference vref_source vref 100
vinput vin_source 0 0.1
rinput vin_source vin 100

* clock with 1 ns edges, reset released just after the falling edge at 4 us, so cycle k
* after reset ends at 4.5 + k us
vclock clk_source 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
rclock clk_source clk 50
vreset reset_source 0 pwl(0 0 2u {vddd} 4.05u {vddd} 4.051u 0)
rreset reset_source reset 50

* the decisions of a conversion at 0.1 vref, one in ten cycles (cycles 2 and 12). each is set
* in the integrate phase before the sample phase that latches it.
vtie tie 0 pwl(0 0 5.2u 0 5.201u {vdd} 6.2u {vdd} 6.201u 0 15.2u 0 15.201u {vdd} 16.2u {vdd} 16.201u 0)

xlow vdda vssa vddd vin vref clk reset tie out vcm_x channel

.control
set wr_singlescale
set wr_vecnames
save clk reset out
tran 1n 24.52u
let clock = v(clk)
let reset = v(reset)
linearize clock reset out
wrdata charge.txt clock reset out
.endc
.end
