* the converter's blocks with the decision input of the phase generator on tie
.subckt channel vdda vssa vddd vin vref clk reset tie out vcm_x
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
.ends channel
