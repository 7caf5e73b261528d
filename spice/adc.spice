* charge-balancing adc, analog macro
.subckt adc vdda vssa vddd vin vref clk reset decision

* references and currents
xbias vdda vssa ibias_ota ibias_cmp vcm_x vcm_y vcm_o bias

* domain crossing
xshift vdda vddd vssa clk reset decision_h clk_h reset_h decision level_shift

* phases, strobe and decision latch
xphase vdda vssa clk_h reset_h result phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b
+ phi2_gnd phi2_ref phi2_ref_b autozero autozero_b strobe decision_h phase_gen

* integrator
xcore vdda vssa vin vref x out vcm_x vcm_y ibias_ota phi1_x phi1_x_b phi1_in phi1_in_b
+ phi2_x phi2_x_b phi2_gnd phi2_ref phi2_ref_b integrator_core
xcap vssa x out phi2_x phi2_x_b integrating_cap

* comparator with the reset loop onto x
xcmp vdda vssa out vcm_o x ibias_cmp strobe autozero autozero_b result comparator

.ends adc
