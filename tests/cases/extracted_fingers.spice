* integrator_core, extracted by Magic
.subckt core vdda vssa a b c
X0 a c cap_cmim l=10u w=10u
X1 a g vssa vssa sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=6u l=2u pre_layout=0
X2 vssa g a vssa sg13_hv_nmos ad=3p pd=12u as=4p ps=14u w=6u l=2u pre_layout=0
X3 a g vssa vssa sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=1u pre_layout=0
X4 b h vdda vdda sg13_hv_pmos ad=1p pd=6u as=0 ps=0 w=2u l=0.4u pre_layout=0
X5 vdda h b vdda sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=2u l=0.4u pre_layout=0
X6 c g vssa vssa sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=2u pre_layout=0
Cw0 a b 1.5e-15
Cw1 a vssa 2e-15
.ends
