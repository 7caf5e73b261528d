level_shift: up and down delays, both edges
* delays run from 50% of the source swing to 50% of the destination swing

* supplies
vsupply vdda 0 {vdd}
vdigital vddd 0 {vddd}

* clk and reset from the controller, decision_h from the phase_gen driver, 50 ohm and 1 ns edges
vclk clk_source 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 1.02u 0 1.021u {vddd} 3.02u {vddd} 3.021u 0)
rreset reset_source reset 50
vdecision decision_source 0 pwl(0 0 1.3u 0 1.301u {vdd} 2.3u {vdd} 2.301u 0)
rdecision decision_source decision_h 50

xdut vdda vddd 0 clk reset decision_h clk_h reset_h decision level_shift

* phase_gen inputs and the controller input
xclk_n clk_load clk_h 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xclk_p clk_load clk_h vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xreset_n reset_load reset_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xreset_p reset_load reset_h vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1
xdecision_n decision_load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xdecision_p decision_load decision vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xcp_clk clk_h 0 cparasitic c=5f
xcp_reset reset_h 0 cparasitic c=5f
xcp_decision decision 0 cparasitic c=5f

.control
save v(vdda) v(vddd) v(clk) v(reset) v(decision_h) v(clk_h) v(reset_h) v(decision) i(vsupply) i(vdigital)
tran 0.2n 4u

meas tran vtop find v(vdda) at=0.1u > /dev/null
meas tran vlow find v(vddd) at=0.1u > /dev/null
let high_half = vtop/2
let low_half = vlow/2

* up, clk both edges, reset both edges
meas tran clk_rise trig v(clk) val=$&low_half td=1.4u rise=1 targ v(clk_h) val=$&high_half td=1.4u rise=1 > /dev/null
meas tran clk_fall trig v(clk) val=$&low_half td=1.4u fall=1 targ v(clk_h) val=$&high_half td=1.4u fall=1 > /dev/null
meas tran reset_rise trig v(reset) val=$&low_half td=1u rise=1 targ v(reset_h) val=$&high_half td=1u rise=1 > /dev/null
meas tran reset_fall trig v(reset) val=$&low_half td=3u fall=1 targ v(reset_h) val=$&high_half td=3u fall=1 > /dev/null
* an edge that is never found keeps 1 s
let up = unitvec(4)
let up[0] = clk_rise
let up[1] = clk_fall
let up[2] = reset_rise
let up[3] = reset_fall
let up_delay = vecmax(up)*1e9

* down, decision both edges
let decision_rise = 1
let decision_fall = 1
meas tran decision_rise trig v(decision_h) val=$&high_half td=1.2u rise=1 targ v(decision) val=$&low_half td=1.2u rise=1 > /dev/null
meas tran decision_fall trig v(decision_h) val=$&high_half td=2.2u fall=1 targ v(decision) val=$&low_half td=2.2u fall=1 > /dev/null
let down_delay = decision_rise*1e9
if decision_fall > decision_rise
  let down_delay = decision_fall*1e9
end

* every output reaches within 10% of its rails
meas tran clk_top max v(clk_h) from=2.6u to=2.9u > /dev/null
meas tran clk_bottom min v(clk_h) from=3.1u to=3.4u > /dev/null
meas tran reset_top max v(reset_h) from=2.6u to=2.9u > /dev/null
meas tran reset_bottom min v(reset_h) from=3.3u to=3.9u > /dev/null
meas tran decision_top max v(decision) from=2.0u to=2.25u > /dev/null
meas tran decision_bottom min v(decision) from=2.6u to=2.9u > /dev/null
let toggles = 0
if clk_top > 0.9*vtop & clk_bottom < 0.1*vtop & reset_top > 0.9*vtop & reset_bottom < 0.1*vtop
  if decision_top > 0.9*vlow & decision_bottom < 0.1*vlow
    let toggles = 1
  end
end

* average currents over two clock cycles
meas tran analog avg i(vsupply) from=1.5u to=3.5u > /dev/null
meas tran digital avg i(vdigital) from=1.5u to=3.5u > /dev/null
let analog_ua = -analog*1e6
let digital_ua = -digital*1e6

echo "up_delay_ns = $&up_delay"
echo "down_delay_ns = $&down_delay"
echo "toggles = $&toggles"
echo "supply_ua = $&analog_ua"
echo "vddd_ua = $&digital_ua"
.endc
.end
