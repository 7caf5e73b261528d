integrator: one cycle after reset, step, low-input charge and settling

* integrator with the comparator's input and autozero path stood in by bench elements
.subckt integrator_channel vdda vssa input reference vcm_x vcm_y vcm_o out autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b phi2_gnd phi2_ref phi2_ref_b
rinput input vin 100
rreference reference vref 100
xcore vdda vssa vin vref x out vcm_x vcm_y ibias_ota phi1_x phi1_x_b phi1_in phi1_in_b
+ phi2_x phi2_x_b phi2_gnd phi2_ref phi2_ref_b integrator_core
xcap vssa x out phi2_x phi2_x_b integrating_cap
ibias ibias_ota vssa 5u

* comparator input, the size of its preamp device
xcomparator_gate vdda out vdda vdda sg13_hv_pmos w=8u l=1u ng=2

* preamp transconductance onto x while autozero is high
bautozero 0 x i=20u*(v(out)-v(vcm_o))*v(autozero)/{vdd}
.ends integrator_channel

* supply and references
vsupply vdda 0 {vdd}
vground vssa 0 0
vcm_x vcm_x 0 0.6
vcm_y vcm_y 0 0.6
vcm_o vcm_o 0 0.9
vreference reference 0 1.0

* inputs
vinput_0 input_0 0 0
vinput_1 input_1 0 0.125
vinput_2 input_2 0 0.25
vinput_3 input_3 0 0.375
vinput_4 input_4 0 0.5
vinput_5 input_5 0 0.625
vinput_6 input_6 0 0.75
vinput_7 input_7 0 0.875
vinput_8 input_8 0 1
vinput_low input_low 0 0.1

* reset until 2 us, then one sample phase and a long integrate phase; 5 ns between edges
vautozero autozero 0 pwl(0 {vdd} 1.994u {vdd} 1.995u 0)
vphi2_x phi2_x 0 pwl(0 {vdd} 2.000u {vdd} 2.001u 0 2.514u 0 2.515u {vdd})
vphi2_x_b phi2_x_b 0 pwl(0 0 2.000u 0 2.001u {vdd} 2.514u {vdd} 2.515u 0)
vphi1_x phi1_x 0 pwl(0 0 2.019u 0 2.020u {vdd} 2.500u {vdd} 2.501u 0)
vphi1_x_b phi1_x_b 0 pwl(0 {vdd} 2.019u {vdd} 2.020u 0 2.500u 0 2.501u {vdd})
vphi1_in phi1_in 0 pwl(0 0 2.026u 0 2.027u {vdd} 2.507u {vdd} 2.508u 0)
vphi1_in_b phi1_in_b 0 pwl(0 {vdd} 2.026u {vdd} 2.027u 0 2.507u 0 2.508u {vdd})

* reference selection: d = 0 grounds c1 in the integrate phase, d = 1 takes vref
vgnd_d0 gnd_d0 0 pwl(0 {vdd} 2.012u {vdd} 2.013u 0 2.521u 0 2.522u {vdd})
vgnd_d1 gnd_d1 0 pwl(0 {vdd} 2.012u {vdd} 2.013u 0)
vref_d1 ref_d1 0 pwl(0 0 2.521u 0 2.522u {vdd})
vref_b_d1 ref_b_d1 0 pwl(0 {vdd} 2.521u {vdd} 2.522u 0)
vlow_level level_low 0 0
vhigh_level level_high 0 {vdd}

* nine inputs from 0 to vref in eighths with d = 0 and d = 1, and 0.1 vref with d = 1
xd0_0 vdda vssa input_0 reference vcm_x vcm_y vcm_o out_d0_0 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d0 level_low level_high integrator_channel
xd0_1 vdda vssa input_1 reference vcm_x vcm_y vcm_o out_d0_1 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d0 level_low level_high integrator_channel
xd0_2 vdda vssa input_2 reference vcm_x vcm_y vcm_o out_d0_2 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d0 level_low level_high integrator_channel
xd0_3 vdda vssa input_3 reference vcm_x vcm_y vcm_o out_d0_3 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d0 level_low level_high integrator_channel
xd0_4 vdda vssa input_4 reference vcm_x vcm_y vcm_o out_d0_4 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d0 level_low level_high integrator_channel
xd0_5 vdda vssa input_5 reference vcm_x vcm_y vcm_o out_d0_5 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d0 level_low level_high integrator_channel
xd0_6 vdda vssa input_6 reference vcm_x vcm_y vcm_o out_d0_6 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d0 level_low level_high integrator_channel
xd0_7 vdda vssa input_7 reference vcm_x vcm_y vcm_o out_d0_7 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d0 level_low level_high integrator_channel
xd0_8 vdda vssa input_8 reference vcm_x vcm_y vcm_o out_d0_8 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d0 level_low level_high integrator_channel
xd1_0 vdda vssa input_0 reference vcm_x vcm_y vcm_o out_d1_0 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d1 ref_d1 ref_b_d1 integrator_channel
xd1_1 vdda vssa input_1 reference vcm_x vcm_y vcm_o out_d1_1 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d1 ref_d1 ref_b_d1 integrator_channel
xd1_2 vdda vssa input_2 reference vcm_x vcm_y vcm_o out_d1_2 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d1 ref_d1 ref_b_d1 integrator_channel
xd1_3 vdda vssa input_3 reference vcm_x vcm_y vcm_o out_d1_3 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d1 ref_d1 ref_b_d1 integrator_channel
xd1_4 vdda vssa input_4 reference vcm_x vcm_y vcm_o out_d1_4 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d1 ref_d1 ref_b_d1 integrator_channel
xd1_5 vdda vssa input_5 reference vcm_x vcm_y vcm_o out_d1_5 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d1 ref_d1 ref_b_d1 integrator_channel
xd1_6 vdda vssa input_6 reference vcm_x vcm_y vcm_o out_d1_6 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d1 ref_d1 ref_b_d1 integrator_channel
xd1_7 vdda vssa input_7 reference vcm_x vcm_y vcm_o out_d1_7 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d1 ref_d1 ref_b_d1 integrator_channel
xd1_8 vdda vssa input_8 reference vcm_x vcm_y vcm_o out_d1_8 autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d1 ref_d1 ref_b_d1 integrator_channel
xlow vdda vssa input_low reference vcm_x vcm_y vcm_o out_low autozero
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b gnd_d1 ref_d1 ref_b_d1 integrator_channel

.option reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
save out_d0_0 out_d0_1 out_d0_2 out_d0_3 out_d0_4 out_d0_5 out_d0_6 out_d0_7 out_d0_8
+ out_d1_0 out_d1_1 out_d1_2 out_d1_3 out_d1_4 out_d1_5 out_d1_6 out_d1_7 out_d1_8 out_low
tran 1n 4.1u

* each channel before the first edge, 450 ns into the integrate phase, and 1.5 us into it
let start = vector(19)
let settled = vector(19)
let final = vector(19)
let index = 0
foreach name out_d0_0 out_d0_1 out_d0_2 out_d0_3 out_d0_4 out_d0_5 out_d0_6 out_d0_7 out_d0_8 out_d1_0 out_d1_1 out_d1_2 out_d1_3 out_d1_4 out_d1_5 out_d1_6 out_d1_7 out_d1_8 out_low
  meas tran value_start find v($name) at=1.993u > /dev/null
  meas tran value_settled find v($name) at=2.972u > /dev/null
  meas tran value_final find v($name) at=4.022u > /dev/null
  let start[$&index] = value_start
  let settled[$&index] = value_settled
  let final[$&index] = value_final
  let index = index + 1
end

* charge a cycle in units of c1*vref, from the step at vin = vref with d = 0
let step = final[8] - start[8]
let charge = (final - start)/step
let settle_ppm = 1e6*vecmax(abs(final - settled)/step)

* the low input with d = 1 moves -0.9 of the step
let low_input_ppm = 1e6*abs(charge[18] + 0.9)

* endpoint fit of gain and offset, each decision on its own
let fraction = vector(9)/8
let d0 = charge[0,8]
let d1 = charge[9,17]
let fit0 = d0[0] + (d0[8] - d0[0])*fraction
let fit1 = d1[0] + (d1[8] - d1[0])*fraction
* worse of the two decisions
let worst0 = vecmax(abs(d0 - fit0))
let worst1 = vecmax(abs(d1 - fit1))
let charge_err_ppm = 1e6*(worst0 + worst1 + abs(worst0 - worst1))/2

let step_mv = 1e3*step
echo "step_mv = $&step_mv"
echo "low_input_ppm = $&low_input_ppm"
echo "settle_ppm = $&settle_ppm"
echo "charge_err_ppm = $&charge_err_ppm"
.endc
.end
