stability: ota loop gain in the integrate and sample phases

* one integrator with static phases; b is the far side of the out wire, where c2 hangs
.subckt stability_channel vdda vssa vin vref vcm_x vcm_y vcm_o ibias_ota a b x
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b phi2_gnd phi2_ref phi2_ref_b
xcore vdda vssa vin vref x a vcm_x vcm_y ibias_ota phi1_x phi1_x_b phi1_in phi1_in_b
+ phi2_x phi2_x_b phi2_gnd phi2_ref phi2_ref_b integrator_core
xcap vssa x b phi2_x phi2_x_b integrating_cap

* comparator input, the size of its preamp device
xcomparator_gate vdda a vdda vdda sg13_hv_pmos w=8u l=1u ng=2

* autozero stand-in; it sets the operating point and is negligible above 1 kHz
gautozero 0 x a vcm_o 1n
.ends stability_channel

* supply, references and bias current
vsupply vdda 0 {vdd}
vground vssa 0 0
vinput input_source 0 0.5
rinput input_source vin 100
vreference reference_source 0 1.0
rreference reference_source vref 100
vcm_y vcm_y 0 0.6
vcm_o vcm_o 0 0.9
vcm_x vcm_x 0 0.6
vcm_x_ac vcm_x_ac 0 0.6 ac 1
ibias_v ibias_v 0 5u
ibias_i ibias_i 0 5u
ibias_c ibias_c 0 5u
ibias_s ibias_s 0 5u
ibias_x ibias_x 0 5u

* static phase levels
vhigh high 0 {vdd}
vlow low 0 0

* integrate phase, voltage injection in the out wire
vinject_v b_v a_v dc 0 ac 1
xintegrate_v vdda vssa vin vref vcm_x vcm_y vcm_o ibias_v a_v b_v x_v
+ low high low high high low high low high stability_channel

* integrate phase, current injection into the same wire
vinject_i b_i a_i dc 0
iinject_i 0 b_i dc 0 ac 1
xintegrate_i vdda vssa vin vref vcm_x vcm_y vcm_o ibias_i a_i b_i x_i
+ low high low high high low high low high stability_channel

* integrate phase with x driven and out returned to it through 1 GH, for the open-loop gain
xintegrate_c vdda vssa vin vref vcm_x vcm_y vcm_o ibias_c a_c a_c x_c
+ low high low high high low high low high stability_channel
lgain a_c gain_return 1g
vgain_offset gain_return x_c dc 0.3
cgain x_c gain_drive 1
vgain_drive gain_drive 0 dc 0 ac 1

* both phases driven at vcm_x, where x follows as t/(1 + t) while the ota answers only the input
* difference; the sample loop through c3 and s3x has no wire of its own to break
xintegrate_x vdda vssa vin vref vcm_x_ac vcm_y vcm_o ibias_x a_x a_x x_x
+ low high low high high low high low high stability_channel
xsample vdda vssa vin vref vcm_x_ac vcm_y vcm_o ibias_s a_s a_s x_s
+ high low high low low high low low high stability_channel

* n2 floats in the sample phase; 10 Tohm to ground at every node lets the operating point converge
.option rshunt=1e13

.control
save a_v b_v a_c x_c x_s x_x i(vinject_i)
ac dec 40 1 1g

* loop gain of the integrate phase (double injection)
let voltage_ratio = -v(a_v)/v(b_v)
let current_ratio = i(vinject_i)/(1 - i(vinject_i))
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac crossing when loop_mag=1 fall=1 from=10k > /dev/null
meas ac crossing_phase find loop_phase at=crossing > /dev/null

* open-loop gain at 1 Hz, well under the output pole
let ota_gain = mag(v(a_c)/v(x_c))
meas ac gain find ota_gain at=1 > /dev/null

* loop gain from the closed-loop response at x, the integrate phase as a check on the method
let sample_loop = v(x_s)/(1 - v(x_s))
let sample_mag = mag(sample_loop)
let sample_phase = cph(sample_loop)*180/pi
meas ac sample_crossing when sample_mag=1 fall=1 from=10k > /dev/null
meas ac sample_crossing_phase find sample_phase at=sample_crossing > /dev/null
let check_loop = v(x_x)/(1 - v(x_x))
let check_mag = mag(check_loop)
let check_phase = cph(check_loop)*180/pi
meas ac check_crossing when check_mag=1 fall=1 from=10k > /dev/null
meas ac check_crossing_phase find check_phase at=check_crossing > /dev/null

let phase_margin = 180 + crossing_phase
let ugf = crossing/1e6
let gain_db = 20*log10(gain)
let sample_margin = 180 + sample_crossing_phase
let check_margin = 180 + check_crossing_phase
echo "phase_margin_deg = $&phase_margin"
echo "ugf_mhz = $&ugf"
echo "gain_db = $&gain_db"
echo "p1_phase_margin_deg = $&sample_margin"
echo "p2_closed_loop_margin_deg = $&check_margin"
.endc
.end
