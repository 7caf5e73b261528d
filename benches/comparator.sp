comparator: strobe delay at +-1 mV and threshold after an autozero settling
* x is held at vcm_x by vx, and the current that the preamp drives into x is
* integrated on 4 pF into outi, as the integrator does in reset. out = outi + vstep.

* supplies and references
vsupply vdda 0 {vdd}
ibias ibias_cmp 0 5u
vcm_o_source vcm_o_supply 0 0.9
vcm_o_meter vcm_o_supply vcm_o_source 0
rcm_o vcm_o_source vcm_o 20k
ccm_o vcm_o 0 1p
vx x 0 0.6

* reset loop stand-in, C2 = 4 pF
cint outi 0 4p
fint outi 0 vx 1
vstep out outi pwl(0 0 6.5u 0 6.501u 1m 7.7u 1m 7.701u -1m 8.7u -1m 8.701u 1m 9.7u 1m 9.701u -1m
+ 11.5u -1m 31.5u 1m)

* control from phase_gen drivers, 50 ohm and 1 ns edges
vaz az_source 0 pwl(0 {vdd} 6u {vdd} 6.001u 0)
raz az_source autozero 50
vazb azb_source 0 pwl(0 0 6u 0 6.001u {vdd})
razb azb_source autozero_b 50
vstrobe strobe_source 0 pulse(0 {vdd} 7.2u 1n 1n 400n 1u)
rstrobe strobe_source strobe 50

xdut vdda 0 out vcm_o x ibias_cmp strobe autozero autozero_b result comparator

* decision latch input of phase_gen
xload_n result_load result 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xload_p result_load result vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xcp_result result 0 cparasitic c=5f
.ic v(outi)=0.92

.control
save v(out) v(outi) v(strobe) v(result) i(vsupply) i(vstep) i(vcm_o_meter)
tran 1n 32u

meas tran vtop find v(strobe) at=7.4u > /dev/null
let half = vtop/2

* +1 mV after -1 mV, and -1 mV after +1 mV
* a decision that never comes keeps 1 s
let t_up = 1
let t_down = 1
meas tran t_up trig v(strobe) val=$&half td=9.1u rise=1 targ v(result) val=$&half td=9.1u rise=1 > /dev/null
meas tran t_down trig v(strobe) val=$&half td=8.1u rise=1 targ v(result) val=$&half td=8.1u fall=1 > /dev/null
let delay = t_up*1e9
if t_down > t_up
  let delay = t_down*1e9
end

* threshold, 0.1 mV a strobe, half a step subtracted
meas tran out_az find v(outi) at=5.99u > /dev/null
meas tran out_flip find v(out) when v(result)=$&half rise=1 from=11.5u > /dev/null
let trip = abs(out_flip - out_az - 50u)*1e3

* net charge that the latch moves onto out and vcm_o at a strobe edge, input steady
meas tran kick1 integ i(vstep) from=8.59u to=8.69u > /dev/null
meas tran kick2 integ i(vcm_o_meter) from=8.59u to=8.69u > /dev/null
meas tran kick3 integ i(vstep) from=8.19u to=8.35u > /dev/null
meas tran kick4 integ i(vcm_o_meter) from=8.19u to=8.35u > /dev/null
let kicks = vector(4)
let kicks[0] = abs(kick1)
let kicks[1] = abs(kick2)
let kicks[2] = abs(kick3)
let kicks[3] = abs(kick4)
let kick = vecmax(kicks)*1e18

meas tran supply avg i(vsupply) from=7.1u to=11.1u > /dev/null
let current = -supply*1e6

echo "delay_ns = $&delay"
echo "trip_mv = $&trip"
echo "kick_ac = $&kick"
echo "supply_ua = $&current"
.endc
.end
