bias start-up with its loads

* supply ramp through its source impedance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdda 10
csupply vdda 0 100p

* bias block
vbias vdda vdda_bias 0
xbias vdda_bias 0 ibias_ota ibias_cmp vcm_x vcm_y vcm_o bias

* consumer diodes and their wires
vota vdda ota_source 0
xota ibias_ota ibias_ota ota_source ota_source sg13_hv_pmos w=4u l=1u ng=1
xwire_ota ibias_ota 0 cparasitic c=50f
vcmp vdda cmp_source 0
xcmp ibias_cmp ibias_cmp cmp_source cmp_source sg13_hv_pmos w=4u l=1u ng=1
xwire_cmp ibias_cmp 0 cparasitic c=50f

* reference loads: ota input gate, preamp input gate, hold capacitor through its switch
xgate_x vdda vcm_x vdda vdda sg13_hv_pmos w=20u l=1u ng=4
xgate_o 0 vcm_o 0 0 sg13_hv_nmos w=4u l=1u ng=1
rswitch vcm_y hold 2k
xhold hold 0 cap_cmim w=51u l=51u

* currents in microamperes
bota_ua ota_ua 0 v=i(vota)*1e6
bbias_ua bias_ua 0 v=i(vbias)*1e6

.control
save v(ota_ua) v(bias_ua) v(vcm_x) v(vcm_y) v(vcm_o)
tran 10n 30u 0 10n

meas tran ibias_ua avg v(ota_ua) from=28u to=30u
meas tran supply_ua avg v(bias_ua) from=20u to=30u
meas tran vcm_x_v avg v(vcm_x) from=28u to=30u
meas tran vcm_y_v avg v(vcm_y) from=28u to=30u
meas tran vcm_o_v avg v(vcm_o) from=28u to=30u

* first sample after the last one under 95% once the supply is held
* a current that never gets there reads the remaining 20 us, and so does a core
* that stayed off, since its final current is under half of the 5 uA design value
let held = time ge 10u
let below = held * (v(ota_ua) lt 0.95 * ibias_ua)
let last = vecmax(time * below)
let reached = held * (time gt last)
let ramp_end = vecmin(time + 1 - held)
let first = vecmin(time + 1 - reached)
let settle = 20
if (first lt 30u) and (ibias_ua gt 2.5)
  let settle = (first - ramp_end) * 1e6
end
echo "settle_us = $&settle"
.endc

.end
