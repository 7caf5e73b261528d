* gates at VDDA
.subckt phase_gen_inv vdda vssa input output
xn output input vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 $ logic unit, a few fF of load
xp output input vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ twice the nMOS for hole mobility
.ends phase_gen_inv

.subckt phase_gen_driver vdda vssa input output
xn output input vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 $ 30 fF switch gate in 1 ns at ss, -40 C
xp output input vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 $ twice the nMOS
.ends phase_gen_driver

.subckt phase_gen_nand2 vdda vssa a b output
xn1 output a mid vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ two in series, twice the unit
xn2 mid b vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ two in series, twice the unit
xp1 output a vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
xp2 output b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
.ends phase_gen_nand2

.subckt phase_gen_nand3 vdda vssa a b c output
xn1 output a mid1 vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 $ three in series, three times the unit
xn2 mid1 b mid2 vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 $ three in series
xn3 mid2 c vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 $ three in series
xp1 output a vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
xp2 output b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
xp3 output c vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
.ends phase_gen_nand3

.subckt phase_gen_nor2 vdda vssa a b output
xn1 output a vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
xn2 output b vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
xp1 mid a vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ two in series, twice the unit
xp2 output b mid vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ two in series, twice the unit
.ends phase_gen_nor2

.subckt phase_gen_nor3 vdda vssa a b c output
xn1 output a vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
xn2 output b vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
xn3 output c vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
xp1 mid1 a vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 $ three in series, three times the unit
xp2 mid2 b mid1 vdda sg13_hv_pmos w=3u l=0.4u ng=1 $ three in series
xp3 output c mid2 vdda sg13_hv_pmos w=3u l=0.4u ng=1 $ three in series
.ends phase_gen_nor3

.subckt phase_gen_oai21 vdda vssa a b c output
xn1 output a mid vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ two in series, twice the unit
xn2 output b mid vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ two in series, twice the unit
xn3 mid c vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ two in series, twice the unit
xp1 top a vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ two in series, twice the unit
xp2 output b top vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ two in series, twice the unit
xp3 output c vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
.ends phase_gen_oai21

.subckt phase_gen_aoi21 vdda vssa a b c output
xn1 output a mid vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ two in series, twice the unit
xn2 mid b vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ two in series, twice the unit
xn3 output c vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
xp1 top a vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ two in series, twice the unit
xp2 top b vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ two in series, twice the unit
xp3 output c top vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ two in series, twice the unit
.ends phase_gen_aoi21

.subckt phase_gen_switch vdda vssa a b gate gate_b
xn a gate b vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit, drives one gate
xp a gate_b b vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
.ends phase_gen_switch

* weak feedback of the storage nodes
.subckt phase_gen_keeper vdda vssa input output
xn output input vssa vssa sg13_hv_nmos w=0.3u l=2u ng=1 $ a seventh of the unit nMOS, so the switch and its driver override it
xp output input vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 $ a sixteenth of the unit pMOS, ample against leakage
.ends phase_gen_keeper

* rising-edge flop on the generator's clock pair, master open while the clock is low
* clock_b leads clock by one inverter, so both switches conduct briefly at each edge.
* That is safe because a flop's own output moves only after a switch and an inverter.
.subckt phase_gen_flop vdda vssa data clock clock_b q
xt1 vdda vssa data master clock_b clock phase_gen_switch
xm1 vdda vssa master master_b phase_gen_inv
xm2 vdda vssa master_b master phase_gen_keeper
xt2 vdda vssa master_b slave clock clock_b phase_gen_switch
xs1 vdda vssa slave q phase_gen_inv
xs2 vdda vssa q slave phase_gen_keeper
.ends phase_gen_flop

* inverting latch, open while enable is high
.subckt phase_gen_latch vdda vssa data enable enable_b q_b
xt vdda vssa data store enable enable_b phase_gen_switch
xf vdda vssa store q_b phase_gen_inv
xk vdda vssa q_b store phase_gen_keeper
.ends phase_gen_latch

* delay tap, RC then a starved receiver
* The OTA runs open loop for two or three steps at each clock edge, so the step is
* kept near the least that leaves 5 ns of non-overlap at ff_hot (6.6 ns).
* The RC sets the step, so it moves with the resistor and capacitor corners and
* little with the MOS corner or the supply. The long receiver limits the crossbar
* current while its input ramps slowly.
.subckt phase_gen_delay vdda vssa input output
xr input ramp vssa rppd w=0.5u l=300u $ 156 kohm at 260 ohm/sq
xc ramp vssa cap_cmim w=4.5u l=4.5u $ 30 fF, with the resistor's own 28 fF a step of 7 ns at tt
xn1 sharp ramp vssa vssa sg13_hv_nmos w=0.3u l=2u ng=1 $ starved, threshold near vdda/2
xp1 sharp ramp vdda vdda sg13_hv_pmos w=1u l=2u ng=1
xn2 output sharp vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit, drives the next resistor and the gates
xp2 output sharp vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
.ends phase_gen_delay

.subckt phase_gen vdda vssa clk_h reset_h result phi1_x phi1_x_b phi1_in phi1_in_b
+ phi2_x phi2_x_b phi2_gnd phi2_ref phi2_ref_b autozero autozero_b strobe decision_h

* clock taps, one RC step apart
xe1 vdda vssa clk_h clock_b phase_gen_inv
xe2 vdda vssa clock_b early phase_gen_inv
xd0 vdda vssa early tap0 phase_gen_delay
xd1 vdda vssa tap0 tap1 phase_gen_delay
xd2 vdda vssa tap1 tap2 phase_gen_delay
xd3 vdda vssa tap2 tap3 phase_gen_delay
xd4 vdda vssa tap3 tap4 phase_gen_delay

* reset retiming on the early clock, one step ahead of tap0
* so autozero falls before phi2_x on the edge that ends reset
* reset_h also sets reset1 directly while reset2 is set. In the supply ramp the clock
* up-shifter gives a rising edge before reset_h is valid, and a flop that takes it would
* let the phases run until the next real edge. Entry into reset stays on the rising edge
* because reset2 is clear then. Only a reset raised in the first cycle after release acts at once.
xr1 vdda vssa reset_h early clock_b reset_clocked phase_gen_flop
xr2 vdda vssa reset1 early clock_b reset2 phase_gen_flop
xr3 vdda vssa reset_h reset2 reset_clocked reset1_b phase_gen_aoi21
xr4 vdda vssa reset1_b reset1 phase_gen_inv

* phi2_x, up from tap2 falling to tap0 rising, and through reset
xg1 vdda vssa tap0 tap2 x_low phase_gen_nor2
xg2 vdda vssa x_low reset1 x_n phase_gen_nor2
xb1 vdda vssa x_n phi2_x phase_gen_driver
xb2 vdda vssa phi2_x phi2_x_b phase_gen_inv

* strobe, tap1 rising to the falling edge, never in reset
xg3 vdda vssa tap1 tap0 reset1_b strobe_n phase_gen_nand3
xb3 vdda vssa strobe_n strobe phase_gen_inv

* P2 for the C1 bottom plate, tap3 falling to tap2 rising, and through reset
xg4 vdda vssa tap2 tap3 reset1_b p2 phase_gen_oai21

* phi1_x, tap3 rising to the falling edge
xg7 vdda vssa tap3 tap0 reset1_b sample_x_n phase_gen_nand3
xb4 vdda vssa sample_x_n phi1_x phase_gen_driver
xb5 vdda vssa phi1_x phi1_x_b phase_gen_inv

* phi1_in, tap4 rising to tap1 falling
xg8 vdda vssa tap4 tap1 reset1_b sample_in_n phase_gen_nand3
xb6 vdda vssa sample_in_n phi1_in phase_gen_driver
xb7 vdda vssa phi1_in phi1_in_b phase_gen_driver

* decision latch, open from tap3 rising to the falling edge, fed 0 from reset
* until the edge after the one that ends it
xg9 vdda vssa tap3 tap0 open_n phase_gen_nand2
xg10 vdda vssa open_n open phase_gen_inv
xg11 vdda vssa result result_b phase_gen_inv
xg12 vdda vssa result_b reset1 reset2 data phase_gen_nor3
xlatch vdda vssa data open open_n decision_b phase_gen_latch
xb8 vdda vssa decision_b decision_h phase_gen_inv

* reference selection
xg13 vdda vssa p2 decision_b ground_n phase_gen_nand2
xb9 vdda vssa ground_n phi2_gnd phase_gen_driver
xg14 vdda vssa p2 decision_h reset1_b reference_n phase_gen_nand3
xb10 vdda vssa reference_n phi2_ref phase_gen_driver
xb11 vdda vssa phi2_ref phi2_ref_b phase_gen_driver

* autozero
xb12 vdda vssa reset1_b autozero phase_gen_inv
xb13 vdda vssa autozero autozero_b phase_gen_inv

.ends phase_gen
