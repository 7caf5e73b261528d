island_charge: charge that S2x and its dummy leave on the island n2 a cycle, in an ideal integrator

* x is the virtual ground in both phases, so the charge shows only in a loop that routes it
* as the converter does: onto c2 in p2 and while n2 is frozen, onto c3 in p1. the block
* sits in an ideal integrator with c1's bottom plate on ground, c3 on y, s3x and s3c ideal,
* and no signal packet, so out drifts only by what s2x and its dummy leave each cycle.

vsupply vdda 0 {vdd}
vground vssa 0 0
vcm vcm_x 0 0.6
vcm_o vcm_o 0 0.95

* amplifier, 80 dB with one pole at 10 MHz of unity gain. a bare vcvs would swing out by
* its gain times the injection step on x while s2x and s3x are both open, and the island with it.
gota 0 core vcm_x x 1m
rcore core vcm_o 10meg
ccore core 0 15.9p
eota out 0 core 0 1

c1 x 0 1p
c3 out y 4p
s3x y x sample 0 ideal
s3c y vcm_x integrate 0 ideal
.model ideal sw vt=0.5 vh=0 ron=10 roff=1e15

* x has no dc path of its own, so it is held on vcm_x until 0.2 us, with s2x closed
sreset x vcm_x reset 0 ideal
vreset reset 0 pwl(0 1 0.2u 1 0.2001u 0)

xcap vssa x out phi2_x phi2_x_b integrating_cap

* phases of one 1 us cycle from each rising clock edge at 0.3 us + k us, with the delays of
* spice/phase_gen.spice at tt (midpoints): phi2_x falls at 9.37 ns and phi2_x_b rises 0.1 ns
* later, s3x closes at 32.94 ns and opens at 509.96 ns, phi2_x rises at 526.02 ns and phi2_x_b
* falls 0.1 ns later. gates swing the full supply with 1 ns edges; the run starts in p2.
vphi2 phi2_x 0 pulse({vdd} 0 308.87n 1n 1n 515.65n 1u)
vphi2_b phi2_x_b 0 pulse(0 {vdd} 308.97n 1n 1n 515.65n 1u)
vsample sample 0 pulse(0 1 332.89n 0.1n 0.1n 476.92n 1u)
vintegrate integrate 0 pulse(1 0 309.32n 0.1n 0.1n 516.6n 1u)

* out is read to a microvolt on a 40 uV step
.option reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-20

.control
save out
tran 0.2n 8.4u 0 2n
rusage all

* out at the end of p2, 5 ns before the rising edges of cycles 2 to 8; the drift of the
* last six cycles, whose start has settled, times c2 = 4 pF
meas tran out_2 find v(out) at=2.295u > /dev/null
meas tran out_3 find v(out) at=3.295u > /dev/null
meas tran out_8 find v(out) at=8.295u > /dev/null
meas tran out_7 find v(out) at=7.295u > /dev/null
let charge_fc = abs(out_8 - out_2)*4e-12*1e15/6
let cycle_3_fc = abs(out_3 - out_2)*4e-12*1e15
let cycle_8_fc = abs(out_8 - out_7)*4e-12*1e15
echo "charge_fc = $&charge_fc"
echo "cycle_3_fc = $&cycle_3_fc"
echo "cycle_8_fc = $&cycle_8_fc"
.endc
.end
