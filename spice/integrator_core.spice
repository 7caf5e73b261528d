.subckt integrator_core vdda vssa vin vref x out vcm_x vcm_y ibias_ota phi1_x phi1_x_b phi1_in phi1_in_b
+ phi2_x phi2_x_b phi2_gnd phi2_ref phi2_ref_b

* bias input
xbias_diode ibias_ota ibias_ota vdda vdda sg13_hv_pmos w=12u l=1u ng=1 $ 5 uA, gm/id 10, 0.44 uA/um, sizing/tables/hv_pmos_tt.txt

* sink bias
xbias_feed_n vbn ibias_ota vdda vdda sg13_hv_pmos w=3u l=1u ng=1 $ 1.25 uA, a quarter of the diode
xbias_vbn vbn vbn vssa vssa sg13_hv_nmos w=3u l=2u ng=1 $ gm/id 12, 0.40 uA/um, sizing/tables/hv_nmos_tt.txt

* nmos cascode bias
xbias_feed_nc vbnc ibias_ota vdda vdda sg13_hv_pmos w=3u l=1u ng=1 $ 1.25 uA
xbias_nc_top vbnc vbnc nc_mid vssa sg13_hv_nmos w=2.4u l=1u ng=1 $ density of the cascodes
xbias_nc_bottom nc_mid vbnc vssa vssa sg13_hv_nmos w=1u l=5u ng=1 $ triode, puts the sink drains at 0.22 to 0.27 V

* pmos cascode bias
xbias_sink_pc vbpc vbn vssa vssa sg13_hv_nmos w=3u l=2u ng=1 $ 1.25 uA, one sink unit
xbias_pc_top vbpc vbpc pc_mid vdda sg13_hv_pmos w=2.8u l=0.6u ng=1 $ density of the cascodes
xbias_pc_bottom pc_mid vbpc vdda vdda sg13_hv_pmos w=1u l=4u ng=1 $ triode, 0.33 to 0.45 V across the loads

* input pair
xtail tail ibias_ota vdda vdda sg13_hv_pmos w=60u l=1u ng=5 $ 25 uA, five diode units
xin_ref fold_ref vcm_x tail tail sg13_hv_pmos w=64u l=0.4u ng=8 $ gm/id 17, 0.20 uA/um, sizing/tables/hv_pmos_tt.txt
xin_x fold_out x tail tail sg13_hv_pmos w=64u l=0.4u ng=8 $ gm/id 17, 0.20 uA/um, sizing/tables/hv_pmos_tt.txt

* folding sinks
* each sink carries the whole tail, so either side can slew at 25 uA
xsink_ref fold_ref vbn vssa vssa sg13_hv_nmos w=60u l=2u ng=10 $ 25 uA, gm/id 12, 0.42 uA/um
xsink_out fold_out vbn vssa vssa sg13_hv_nmos w=60u l=2u ng=10 $ 25 uA, gm/id 12, 0.42 uA/um

* nmos cascodes
xcasc_n_ref mirror vbnc fold_ref vssa sg13_hv_nmos w=24u l=1u ng=4 $ 12.5 uA, gm/id 14, 0.52 uA/um, sizing/tables/hv_nmos_tt.txt
xcasc_n_out out vbnc fold_out vssa sg13_hv_nmos w=24u l=1u ng=4 $ 12.5 uA, gm/id 14, 0.52 uA/um, sizing/tables/hv_nmos_tt.txt

* low-voltage cascode mirror
xload_ref load_ref mirror vdda vdda sg13_hv_pmos w=30u l=1u ng=5 $ 12.5 uA, gm/id 10, 0.42 uA/um
xload_out load_out mirror vdda vdda sg13_hv_pmos w=30u l=1u ng=5 $ 12.5 uA, gm/id 10, 0.42 uA/um
xcasc_p_ref mirror vbpc load_ref vdda sg13_hv_pmos w=28u l=0.6u ng=4 $ gm/id 12, 0.45 uA/um, sizing/tables/hv_pmos_tt.txt
xcasc_p_out out vbpc load_out vdda sg13_hv_pmos w=28u l=0.6u ng=4 $ gm/id 12, 0.45 uA/um, sizing/tables/hv_pmos_tt.txt

* c1 and c3 from 1 pF units
xc1 x c1_bottom cap_cmim w=25.77u l=25.77u $ 1.000 pF with the edge term
xc3_1 y out cap_cmim w=25.77u l=25.77u
xc3_2 y out cap_cmim w=25.77u l=25.77u
xc3_3 y out cap_cmim w=25.77u l=25.77u
xc3_4 y out cap_cmim w=25.77u l=25.77u

* c1_bottom floats for a step after s1g, s1r or s1i opens while x has no feedback, so
* each carries a dummy on c1_bottom sized to the share of its charge left on the plate

* s1i
* the pmos wells of s1i and s1r sit on vref, which neither terminal ever exceeds
xs1i_n vin phi1_in c1_bottom vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ 4.3 kohm worst at ss_cold, sizing/tables/switches.txt
xs1i_p vin phi1_in_b c1_bottom vref sg13_hv_pmos w=2u l=0.4u ng=1 $ carries the top of the range
xs1i_n_dummy c1_bottom phi1_in_b c1_bottom vssa sg13_hv_nmos w=0.4u l=0.45u ng=1 $ share 0.36 to 0.49, sizing/tables/switches.txt
xs1i_p_dummy c1_bottom phi1_in c1_bottom vref sg13_hv_pmos w=0.8u l=0.4u ng=1 $ as the nmos dummy

* s1g
xs1g c1_bottom phi2_gnd vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ 1.6 kohm at ss_cold
xs1g_dummy c1_bottom phi2_gnd_b c1_bottom vssa sg13_hv_nmos w=0.4u l=0.45u ng=1 $ share 0.37, sizing/tables/switches.txt

* phi2_gnd has no complement from phase_gen; this inverter's delay turns the dummy on just after s1g opens
xs1g_invert_n phi2_gnd_b phi2_gnd vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 $ logic unit
xs1g_invert_p phi2_gnd_b phi2_gnd vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ logic unit

* s1r
xs1r_n vref phi2_ref c1_bottom vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ 4.3 kohm at ss_cold with the pmos
xs1r_p vref phi2_ref_b c1_bottom vref sg13_hv_pmos w=2u l=0.4u ng=1
xs1r_n_dummy c1_bottom phi2_ref_b c1_bottom vssa sg13_hv_nmos w=0.4u l=0.45u ng=1 $ share 0.49, sizing/tables/switches.txt
xs1r_p_dummy c1_bottom phi2_ref c1_bottom vref sg13_hv_pmos w=0.8u l=0.4u ng=1 $ as the nmos dummy

* s3x and its dummy
xs3x y phi1_x x vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 $ 5.2 kohm at ss_cold, 4.0 fC at ff_hot, sizing/tables/switches.txt
xs3x_dummy x phi1_x_b x vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 $ half size

* s3c and its dummy
* s3c is in series with c3 in the integrate phase; at 5 kohm it left a slow doublet in the settling
xs3c y phi2_x vcm_y vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 $ 1.9 kohm at ss_cold, sizing/tables/switches.txt
xs3c_dummy y phi2_x_b y vssa sg13_hv_nmos w=0.75u l=0.45u ng=1 $ half size

.ends integrator_core
