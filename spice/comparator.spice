.subckt comparator vdda vssa out vcm_o x ibias_cmp strobe autozero autozero_b result

* bias termination and tails
xbias1 ibias_cmp ibias_cmp vdda vdda sg13_hv_pmos w=3.3u l=1u ng=1 $ 5 uA in 6.6 um, gm/id 8, sizing/tables/hv_pmos_tt.txt
xbias2 ibias_cmp ibias_cmp vdda vdda sg13_hv_pmos w=3.3u l=1u ng=1 $ second half of the diode
xtail tail ibias_cmp vdda vdda sg13_hv_pmos w=3.3u l=1u ng=1 $ half the diode, 2.5 uA
xtail2 tail2 ibias_cmp vdda vdda sg13_hv_pmos w=3.3u l=1u ng=1 $ half the diode, 2.5 uA

* preamp, pmos pair in its own well
xin_p diode out tail tail sg13_hv_pmos w=8u l=1u ng=2 $ 1.25 uA, gm/id 14, sizing/tables/hv_pmos_tt.txt, gm near 17 uS
xin_m preamp vcm_o tail tail sg13_hv_pmos w=8u l=1u ng=2 $ matched to xin_p
xload_p diode diode vssa vssa sg13_hv_nmos w=3u l=2u ng=1 $ gm/id 12, sizing/tables/hv_nmos_tt.txt
xload_m preamp diode vssa vssa sg13_hv_nmos w=3u l=2u ng=1 $ long for output resistance, gain near 150

* autozero switch onto x
xsaz x autozero preamp vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 $ near minimum, carries only the preamp current
xsaz_dummy x autozero_b x vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 $ half of xsaz

* latch reference, sampled from the preamp output in reset
* The latch compares the preamp output with the level it had at the end of reset, so the
* trip point stays where the reset loop left it. The sample switch is long because it
* leaks into the preamp output at its low rail. At ff_hot the hold node then droops
* 7 mV/ms, which is 0.05 mV/ms at the input through the preamp's gain of 150.
xsample preamp autozero hold vssa sg13_hv_nmos w=0.3u l=1u ng=1 $ 16 pA at minimum length, settles 200 fF in 0.1 us
xsample_dummy hold autozero_b hold vssa sg13_hv_nmos w=0.3u l=0.5u ng=1 $ half the gate area of xsample
xhold hold vssa cap_cmim w=11.5u l=11.5u $ 200 fF against switch charge and leakage

* strobe gating, so the latch never fires while the preamp drives x
xsb_p strobe_b strobe vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 $ small, strobe load
xsb_n strobe_b strobe vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 $ small, strobe load
xen_p1 enable_mid strobe_b vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 $ series pair of the nor
xen_p2 enable autozero enable_mid vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 $ series pair of the nor
xen_n1 enable strobe_b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum
xen_n2 enable autozero vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum
xeb_p enable_b enable vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ drives the latch tail and resets
xeb_n enable_b enable vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ drives the latch tail and resets

* second stage, always on, so latch kicks reach the preamp only through diode loads
xs2_p stage_p preamp tail2 tail2 sg13_hv_pmos w=2u l=1u ng=1 $ 1.25 uA, gm/id 9, sizing/tables/hv_pmos_tt.txt
xs2_m stage_m hold tail2 tail2 sg13_hv_pmos w=2u l=1u ng=1 $ matched to xs2_p
xs2_load_p stage_p stage_p vssa vssa sg13_hv_nmos w=1u l=1u ng=1 $ gm/id 11, gain near one, low kick impedance
xs2_load_m stage_m stage_m vssa vssa sg13_hv_nmos w=1u l=1u ng=1 $ matched to xs2_load_p

* regenerative latch, pmos input, outputs reset low
xl_tail latch_tail enable_b vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ on while strobe is high
xl_in_p node_p stage_m latch_tail vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ 20 mV offset here is 0.1 mV at the input
xl_in_m node_m stage_p latch_tail vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ matched to xl_in_p
xl_up_p decide_zero decide_one node_p vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ cross-coupled pair
xl_up_m decide_one decide_zero node_m vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ cross-coupled pair
xl_dn_p decide_zero decide_one vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 $ cross-coupled pair
xl_dn_m decide_one decide_zero vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 $ cross-coupled pair
xl_rst1 node_p enable_b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 $ reset, minimum
xl_rst2 node_m enable_b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 $ reset, minimum
xl_rst3 decide_zero enable_b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 $ reset, minimum
xl_rst4 decide_one enable_b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 $ reset, minimum

* sr latch, nor pair, holds between strobes
xsr1_p1 sr1 decide_zero vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ series pair of the nor
xsr1_p2 q sr2_out sr1 vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ series pair of the nor
xsr1_n1 q decide_zero vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum
xsr1_n2 q sr2_out vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum
xsr2_p1 sr2 decide_one vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ series pair of the nor
xsr2_p2 sr2_out q sr2 vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ series pair of the nor
xsr2_n1 sr2_out decide_one vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum
xsr2_n2 sr2_out q vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum

* output buffer
xout_p result sr2_out vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ drives the decision latch of phase_gen
xout_n result sr2_out vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 $ drives the decision latch of phase_gen

.ends comparator
