* bias: beta-multiplier current reference with start-up, current outputs and the three references
.subckt bias vdda vssa ibias_ota ibias_cmp vcm_x vcm_y vcm_o

* beta multiplier, 2.5 uA a branch
xm1 gn gn vssa vssa sg13_hv_nmos w=2u l=4u ng=1
* gm/id 6 at 2.5 uA, sizing/tables/hv_nmos_tt.txt (L 4.00, 1.19 uA/um); long for mirror matching
xm2 gp gn source vssa sg13_hv_nmos w=8u l=4u ng=4
* four fingers of xm1, so K = 4
xrs source vssa vssa rppd w=0.5u l=115u
* 60 kohm sets 2.5 uA with K = 4
xm3 gp gp vdda vdda sg13_hv_pmos w=4u l=4u ng=1
xm4 gn gp vdda vdda sg13_hv_pmos w=4u l=4u ng=1
* gm/id 4.5 at 2.5 uA, sizing/tables/hv_pmos_tt.txt (L 4.00, 0.63 uA/um); 1.1 V of gate drive leaves 0.4 V at 2.2 V

* start-up
xmw1 st vssa weak vdda sg13_hv_pmos w=0.5u l=60u ng=1
xmw2 weak vssa vdda vdda sg13_hv_pmos w=0.5u l=60u ng=1
* 0.4 uA pull-up at 3.3 V, the only current the start-up keeps once the core runs
xmi st gn vssa vssa sg13_hv_nmos w=2u l=4u ng=1
* copy of xm1, sinks 2.5 uA against the pull-up
xms gp st gn vssa sg13_hv_nmos w=1u l=1u ng=1
* off once the core runs, with st 0.85 V below gn

* current outputs, 5 uA each
xmo_ota ibias_ota gn vssa vssa sg13_hv_nmos w=4u l=4u ng=2
xmo_cmp ibias_cmp gn vssa vssa sg13_hv_nmos w=4u l=4u ng=2
* two fingers of xm1

* start-up nodes held to the supply
* in a supply ramp at ss, -40 C the drain charge of the 60 um pull-ups otherwise
* drives weak to -6 V and st below ground, and the transient stops near 1.1 V
xcw vdda weak cap_cmim w=6u l=6u $ 54 fF
xcs vdda st cap_cmim w=6u l=6u $ 54 fF

* reference diode and ladder
xm5 ref gp vdda vdda sg13_hv_pmos w=4u l=4u ng=1
xmd ref ref vssa vssa sg13_hv_nmos w=1.3u l=4u ng=1
* 1.5 uA at 0.9 V; at this density the fall of vth with temperature cancels the rise of the beta-multiplier current
xra1 ref ladder_a1 vssa rppd w=0.5u l=192u
xra2 ladder_a1 ladder_a2 vssa rppd w=0.5u l=192u
xra3 ladder_a2 tap vssa rppd w=0.5u l=192u
xrb1 tap ladder_b1 vssa rppd w=0.5u l=192u
xrb2 ladder_b1 ladder_b2 vssa rppd w=0.5u l=192u
xrb3 ladder_b2 ladder_b3 vssa rppd w=0.5u l=192u
xrb4 ladder_b3 ladder_b4 vssa rppd w=0.5u l=192u
xrb5 ladder_b4 ladder_b5 vssa rppd w=0.5u l=192u
xrb6 ladder_b5 vssa vssa rppd w=0.5u l=192u
* nine equal 100 kohm units, so tap = 2/3 of ref whatever the resistor corner; 1 uA

* vcm_o filter, 100 kohm and 1 pF
xro ref vcm_o vssa rppd w=0.5u l=192u
xco vcm_o vssa cap_cmim w=25.82u l=25.82u

* vcm_x filter, 200 kohm and 2 pF
xrx1 tap filter_x vssa rppd w=0.5u l=192u
xrx2 filter_x vcm_x vssa rppd w=0.5u l=192u
xcx vcm_x vssa cap_cmim w=36u l=36u

* vcm_y follower, 7.5 uA tail
* c3 draws up to 1 pC from vcm_y in each integrate phase; three mirror units let the
* follower return it within about 150 ns, so c3 samples a settled vcm_y at the end of p2
xm6 tail gp vdda vdda sg13_hv_pmos w=12u l=4u ng=3
xmb1 follower_mirror tap tail vdda sg13_hv_pmos w=24u l=1u ng=6
xmb2 vcm_y vcm_y tail vdda sg13_hv_pmos w=24u l=1u ng=6
* gm/id 14 at 3.75 uA, sizing/tables/hv_pmos_tt.txt (L 1.00, 0.17 uA/um)
* The pair's wells sit on vdda. At ss_cold 2.2 V the tail settles near 1.65 V, so the body
* effect raises their threshold by 0.1 to 0.2 V and xm6 keeps 0.55 V against the 0.3 V it needs.
xmb3 follower_mirror follower_mirror vssa vssa sg13_hv_nmos w=6u l=4u ng=3
xmb4 vcm_y follower_mirror vssa vssa sg13_hv_nmos w=6u l=4u ng=3
* gm/id 8 at 3.75 uA, sizing/tables/hv_nmos_tt.txt (L 4.00, 0.57 uA/um)
xcy vcm_y vssa cap_cmim w=51u l=51u
* 3.9 pF takes the 20 fC kick of each cycle as 5 mV, and is the dominant pole of the follower

.ends bias
