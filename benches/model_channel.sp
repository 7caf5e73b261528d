model channel: charge a cycle at nine inputs for both decisions, from reset
.include @HEADER@
.include @NETLIST@

* the converter's blocks with the decision input of the phase generator on tie
.subckt model_channel vdda vssa vddd vin vref clk reset tie out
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
.ends model_channel

* supplies ramp over 2 us, as in the residual deck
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

xchannel vdda vssa vddd vin vref clk reset tie out model_channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk reset out
tran 1n @STOP@ 0 @MAXSTEP@
let clock = v(clk)
let reset = v(reset)
wrdata model_channel.txt clock reset out
.endc
.end
