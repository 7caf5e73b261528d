* up-shifter, VDDD in, VDDA out, same polarity
* The pull-up mirrors the input branch and is off while the input is low, so the
* input nMOS never fights a pMOS driven from VDDA. Once the output is high the
* branch is cut and a weak keeper holds the output.
.subckt level_shift_up vdda vddd vssa input output

* input buffer at VDDD
xi1_n input_b input vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ low-voltage unit, sees VDDD only
xi1_p input_b input vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ low-voltage unit
xi2_n input_d input_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ low-voltage unit
xi2_p input_d input_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ low-voltage unit

* mirror branch, cut by the output
xpull mirror input_d cut vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ 30 uA at VGS 1.08 V, ss, -40 C
xcut cut output_b vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ as wide as xpull
xdiode mirror mirror vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ takes the xpull current near 1 V of VSG
xsource shifted mirror vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ 1:1 mirror

* pull-down and keeper
xsink shifted input_b vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ 30 uA against the keeper's 10 uA at ss, -40 C, 3.6 V
xkeep shifted output_b vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1 $ weak on purpose

* output at VDDA
xo1_n output_b shifted vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
xo1_p output_b shifted vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
xo2_n output output_b vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ drives the phase_gen input and wiring
xo2_p output output_b vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ twice the nMOS
.ends level_shift_up

.subckt level_shift vdda vddd vssa clk reset decision_h clk_h reset_h decision

xclk vdda vddd vssa clk clk_h level_shift_up
xreset vdda vddd vssa reset reset_h level_shift_up

* down-shifter, an hv inverter on VDDD takes the VDDA swing at its gates
xd1_n decision_b decision_h vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
xd1_p decision_b decision_h vddd vddd sg13_hv_pmos w=1u l=0.4u ng=1 $ 7 uA at VGS -1.08 V, ss, -40 C
xd2_n decision decision_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ low-voltage unit
xd2_p decision decision_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ low-voltage unit

.ends level_shift
