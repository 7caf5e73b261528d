.subckt integrating_cap vssa x out phi2_x phi2_x_b

* c2 from 1 pF units
xc2_1 n2 out cap_cmim w=25.77u l=25.77u $ 1.000 pF with the edge term, as in c1
xc2_2 n2 out cap_cmim w=25.77u l=25.77u
xc2_3 n2 out cap_cmim w=25.77u l=25.77u
xc2_4 n2 out cap_cmim w=25.77u l=25.77u

* s2x
xs2x n2 phi2_x x vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 $ 5.2 kohm at ss_cold, 4.0 fC at ff_hot, sizing/tables/switches.txt

* the dummy sits on x, not on n2: n2 is frozen while the dummy is on, so only on x
* does it return the charge that s2x takes from the island when it closes
xs2x_dummy x phi2_x_b x vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 $ half size

.ends integrating_cap
