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

* clock with 1 ns edges, reset released just after the falling edge at 6 us
vclock clk_source 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
rclock clk_source clk 50
vreset reset_source 0 pwl(0 0 2u {vddd} 6.05u {vddd} 6.051u 0)
rreset reset_source reset 50
