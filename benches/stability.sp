stability: ota loop gain in the integrate, sample and reset phases, and the vcm_y follower

* the blocks around the core, for a configuration that supplies the core alone
.include $ROOT/spice/bias.spice
.include $ROOT/spice/integrating_cap.spice
.include $ROOT/spice/comparator.spice

* one integrator with its own bias and comparator, strobe held low so the latch stays reset.
* a is the ota output and b the far side of the out wire, where c2 and the preamp input hang.
* z is the comparator side of the saz wire, and reference the bias output of vcm_x.
.subckt stability_channel vdda vssa vin vref a b x z vcm_x reference
+ phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b phi2_gnd phi2_ref phi2_ref_b autozero autozero_b
xbias vdda vssa ibias_ota ibias_cmp reference vcm_y vcm_o bias
xcore vdda vssa vin vref x a vcm_x vcm_y ibias_ota phi1_x phi1_x_b phi1_in phi1_in_b
+ phi2_x phi2_x_b phi2_gnd phi2_ref phi2_ref_b integrator_core
xcap vssa x b phi2_x phi2_x_b integrating_cap
xcomparator vdda vssa b vcm_o z ibias_cmp vssa autozero autozero_b result comparator
.ends stability_channel

* x has no dc path outside reset. a second bias and comparator, held in reset, set the
* operating point that reset leaves, with out at the preamp trip point. at ac the 1 F
* capacitors ground them, and 1 TH leaves x and out unloaded above 0.1 Hz.
.subckt operating_point vdda vssa out x
xbias vdda vssa vdda ibias_cmp vcm_x vcm_y vcm_o bias
xcomparator vdda vssa sense vcm_o drive ibias_cmp vssa vdda vssa result comparator
lsense out sense 1t
csense sense vssa 1
ldrive drive x 1t
cdrive drive vssa 1
.ends operating_point

* supply, input and reference
vsupply vdda 0 {vdd}
vground vssa 0 0
vinput input_source 0 0.5
rinput input_source vin 100
vreference reference_source 0 1.0
rreference reference_source vref 100

* integrate phase, with voltage and current injection in the out wire and with vcm_x driven.
* x follows vcm_x as t/(1 + t) because the ota answers only the input difference.
vinject b a dc 0 ac 1
iinject 0 b dc 0 ac 0
vinject_x vcm_x reference dc 0 ac 0
xintegrate vdda vssa vin vref a b x x vcm_x reference
+ vssa vdda vssa vdda vdda vssa vdda vssa vdda vssa vdda stability_channel
xpoint vdda vssa b x operating_point

* sample phase with vcm_x driven, since the loop through c3 and s3x has no wire of its own to break
vinject_s vcm_s reference_s dc 0 ac 1
xsample vdda vssa vin vref a_s a_s x_s x_s vcm_s reference_s
+ vdda vssa vdda vssa vssa vdda vssa vssa vdda vssa vdda stability_channel
xpoint_s vdda vssa a_s x_s operating_point

* reset phase, with voltage and current injection in the saz wire (z drives, x loads).
* broken in the out wire instead, the preamp and c2 close a positive loop of their own (out to x
* through the preamp, back to out through c2), which puts a right-half-plane pole in the return
* ratio there and leaves no usable margin.
vinject_r x_r z_r dc 0 ac 1
iinject_r 0 x_r dc 0 ac 0
xreset vdda vssa vin vref a_r a_r x_r z_r vcm_r vcm_r
+ vssa vdda vssa vdda vdda vssa vdda vssa vdda vdda vssa stability_channel

* vcm_y follower, with a current injected at its input (tap) in each of the integrate and sample
* channels. in the integrate channel c3 loads vcm_y through s3c, and the tap's own ripple would
* reach vcm_y through vcm_x, the ota, out and c3 as well, so its run grounds vcm_x at ac with
* cquiet_x. a separate channel for it stopped the operating point at ff_hot.
ifollow 0 xintegrate.xbias.tap dc 0 ac 0
ifollow_s 0 xsample.xbias.tap dc 0 ac 0
cquiet_x vcm_x 0 1e-18

* n2 floats in the sample phase. 1 Tohm to ground at every node lets the operating point
* converge, where 10 Tohm failed at ff_hot with the sample and integrate channels together.
.option rshunt=1e12
* the sparse solver, not the configuration's KLU: under KLU the operating point fails at
* ss_cold and ff_hot with a singular matrix at the internal node of the bias's rppd resistor
.option sparse

.control

* a failed operating point falls back to a transient one that leaves the loops unsettled,
* so the figures are printed only when every ota input pair sits within 5 mV of balance
op
if abs(v(vcm_x) - v(x)) < 5m and abs(v(vcm_s) - v(x_s)) < 5m and abs(v(vcm_r) - v(x_r)) < 5m
  set settled
end

save a b x vcm_x x_s vcm_s x_r z_r i(vinject) i(vinject_r)
+ xintegrate.xbias.tap xintegrate.vcm_y xsample.xbias.tap xsample.vcm_y
ac dec 40 1 1g
set voltage_run = $curplot
alter vinject ac=0
alter iinject ac=1
alter vinject_r ac=0
alter iinject_r ac=1
ac dec 40 1 1g
set current_run = $curplot
alter iinject ac=0
alter vinject_x ac=1
ac dec 40 1 1g
set drive_run = $curplot
alter vinject_x ac=0
alter vinject_s ac=0
alter iinject_r ac=0
alter ifollow ac=1
alter ifollow_s ac=1
alter cquiet_x 1
ac dec 40 1 1g
set follower_run = $curplot

* vcm_y follower, a unity-gain loop, from its closed-loop response h as h/(1 - h). read in its
* own run's plot, since the dotted node names do not parse after a plot name.
let follower_ratio = v(xintegrate.vcm_y)/v(xintegrate.xbias.tap)
let follower_loop = follower_ratio/(1 - follower_ratio)
let follower_mag = mag(follower_loop)
let follower_phase = cph(follower_loop)*180/pi
meas ac follower_crossing when follower_mag=1 fall=last > /dev/null
meas ac follower_crossing_phase find follower_phase at=follower_crossing > /dev/null
let follower_ratio_s = v(xsample.vcm_y)/v(xsample.xbias.tap)
let follower_loop_s = follower_ratio_s/(1 - follower_ratio_s)
let follower_mag_s = mag(follower_loop_s)
let follower_phase_s = cph(follower_loop_s)*180/pi
meas ac follower_crossing_s when follower_mag_s=1 fall=last > /dev/null
meas ac follower_crossing_phase_s find follower_phase_s at=follower_crossing_s > /dev/null

* every margin is read at the last unity crossing, on the phase unwrapped from 1 Hz. above
* about 300 MHz the closed-loop response at x rises again through direct coupling across the
* input pair. it stays under 0.35 up to 1 GHz at every corner, and the sweep ends there.

* integrate phase, double injection
let voltage_ratio = -{$voltage_run}.v(a)/{$voltage_run}.v(b)
let current_ratio = {$current_run}.i(vinject)/(1 - {$current_run}.i(vinject))
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac crossing when loop_mag=1 fall=last > /dev/null
meas ac crossing_phase find loop_phase at=crossing > /dev/null

* the same loop from the closed-loop response at x, as a check on the method
let check_loop = {$drive_run}.v(x)/({$drive_run}.v(vcm_x) - {$drive_run}.v(x))
let check_mag = mag(check_loop)
let check_phase = cph(check_loop)*180/pi
meas ac check_crossing when check_mag=1 fall=last > /dev/null
meas ac check_crossing_phase find check_phase at=check_crossing > /dev/null

* open-loop gain at 1 Hz, well under the output pole
let ota_gain = mag({$drive_run}.v(a)/({$drive_run}.v(vcm_x) - {$drive_run}.v(x)))
meas ac gain find ota_gain at=1 > /dev/null

* sample phase
let sample_loop = {$voltage_run}.v(x_s)/({$voltage_run}.v(vcm_s) - {$voltage_run}.v(x_s))
let sample_mag = mag(sample_loop)
let sample_phase = cph(sample_loop)*180/pi
meas ac sample_crossing when sample_mag=1 fall=last > /dev/null
meas ac sample_crossing_phase find sample_phase at=sample_crossing > /dev/null

* reset phase, the c2 loop closed, double injection
let reset_voltage_ratio = -{$voltage_run}.v(z_r)/{$voltage_run}.v(x_r)
let reset_current_ratio = {$current_run}.i(vinject_r)/(1 - {$current_run}.i(vinject_r))
let reset_loop = (reset_voltage_ratio*reset_current_ratio - 1)/(reset_voltage_ratio + reset_current_ratio + 2)
let reset_mag = mag(reset_loop)
let reset_phase = cph(reset_loop)*180/pi
meas ac reset_crossing when reset_mag=1 fall=last > /dev/null
meas ac reset_crossing_phase find reset_phase at=reset_crossing > /dev/null

let phase_margin = 180 + crossing_phase
let ugf = crossing/1e6
let gain_db = 20*log10(gain)
let check_margin = 180 + check_crossing_phase
let sample_margin = 180 + sample_crossing_phase
let reset_margin = 180 + reset_crossing_phase
let reset_ugf = reset_crossing/1e3
let follower_margin = 180 + follower_crossing_phase
let follower_ugf = follower_crossing/1e6
let follower_margin_s = 180 + follower_crossing_phase_s
let follower_ugf_s = follower_crossing_s/1e6
if $?settled
  echo "phase_margin_deg = $&phase_margin"
  echo "ugf_mhz = $&ugf"
  echo "gain_db = $&gain_db"
  echo "p2_closed_loop_margin_deg = $&check_margin"
  echo "p1_phase_margin_deg = $&sample_margin"
  echo "reset_phase_margin_deg = $&reset_margin"
  echo "reset_ugf_khz = $&reset_ugf"
  echo "vcm_y_phase_margin_deg = $&follower_margin"
  echo "vcm_y_ugf_mhz = $&follower_ugf"
  echo "vcm_y_p1_phase_margin_deg = $&follower_margin_s"
  echo "vcm_y_p1_ugf_mhz = $&follower_ugf_s"
else
  echo "stability: the operating point did not settle"
end
.endc
.end
