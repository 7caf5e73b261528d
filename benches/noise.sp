noise: integrate-phase channel at tt, output noise at x and at the ota output
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include ../spice/integrator_core.spice
.include ../spice/integrating_cap.spice
.include ../spice/bias.spice
.include ../spice/comparator.spice
.temp 27
.param vdd=3.3

* one integrator in p2 with its own bias and comparator, as in the stability bench
.subckt channel vdda vssa vin vref out x vcm_x reference
xbias vdda vssa ibias_ota ibias_cmp reference vcm_y vcm_o bias
xcore vdda vssa vin vref x out vcm_x vcm_y ibias_ota vssa vdda vssa vdda
+ vdda vssa vdda vssa vdda integrator_core
xcap vssa x out vdda vssa integrating_cap
xcomparator vdda vssa out vcm_o x ibias_cmp vssa vssa vdda result comparator
.ends channel

* x has no dc path outside reset, so a comparator held in reset sets the operating point
* through 1 TH, which opens above a fraction of a hertz and adds no noise of its own
.subckt operating_point vdda vssa out x
xbias vdda vssa vdda ibias_cmp vcm_x vcm_y vcm_o bias
xcomparator vdda vssa sense vcm_o drive ibias_cmp vssa vdda vssa result comparator
lsense out sense 1t
csense sense vssa 1
ldrive drive x 1t
cdrive drive vssa 1
.ends operating_point

vsupply vdda 0 {vdd}
vground vssa 0 0
vinput input_source 0 0.5
rinput input_source vin 100
vreference reference_source 0 1.0
rreference reference_source vref 100
vinject vcm_x reference dc 0 ac 1
xchannel vdda vssa vin vref out x vcm_x reference channel
xpoint vdda vssa out x operating_point

* 1 Tohm at every node lets the operating point converge, as in the stability bench.
* .noise needs the sparse solver, since klu returns wrong noise.
.option method=gear reltol=1e-4 rshunt=1e12 sparse

.control
pre_set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi

op
let balance = abs(v(vcm_x) - v(x))
echo "x_v = $&v(x)"
echo "out_v = $&v(out)"
let balance_mv = balance*1e3
echo "balance_mv = $&balance_mv"
if balance_mv > 5
  echo "noise: the operating point did not settle"
  quit 1
end

* every source's integrated share goes to a file, to be read for negative entries, because
* a fully-on nfet can report negative noise and lower the total
noise v(x) vinject dec 20 1 1g 1
print all > x_contributions.txt
let x_total = onoise_total*1e6
setplot noise1
let x_lowest = minimum(onoise_spectrum)*1e9
wrdata x_noise.txt onoise_spectrum

noise v(out) vinject dec 20 1 1g 1
print all > out_contributions.txt
let out_total = onoise_total*1e6
setplot noise3
let out_lowest = minimum(onoise_spectrum)*1e9
wrdata out_noise.txt onoise_spectrum

echo "x_noise_uv = $&noise2.x_total"
echo "x_lowest_density_nv = $&noise1.x_lowest"
echo "out_noise_uv = $&noise4.out_total"
echo "out_lowest_density_nv = $&noise3.out_lowest"
.endc
.end
