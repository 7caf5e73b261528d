.param vref_v=1.0

.subckt residual_channel vdda vssa vddd vin vref clk reset tie out vcm_x
xbias vdda vssa ibias_ota ibias_cmp vcm_x vcm_y vcm_o bias
xshift vdda vddd vssa clk reset decision_h clk_h reset_h decision level_shift
xphase vdda vssa clk_h reset_h tie phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b
+ phi2_gnd phi2_ref phi2_ref_b autozero autozero_b strobe decision_h phase_gen
xcore vdda vssa vin vref x out vcm_x vcm_y ibias_ota phi1_x phi1_x_b phi1_in phi1_in_b
+ phi2_x phi2_x_b phi2_gnd phi2_ref phi2_ref_b integrator_core
xcap vssa x out phi2_x phi2_x_b integrating_cap
xcmp vdda vssa out vcm_o x ibias_cmp strobe autozero autozero_b result comparator
* the latched result stays loaded as in the converter
xload result_load result vssa vssa sg13_hv_nmos w=0.6u l=0.45u
.ends residual_channel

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
