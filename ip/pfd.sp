.subckt pfd vdd vss rst ref div up dn slip div_late

* FLIP-FLOPS
xff_up ref vdd reset_b vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_1
xff_dn div vdd reset_b vss vss vdd vdd q_dn sky130_fd_sc_hd__dfrtp_1

* OUTPUT DRIVERS
xbuf_up q_up vss vss vdd vdd up sky130_fd_sc_hd__buf_2
xbuf_dn q_dn vss vss vdd vdd dn sky130_fd_sc_hd__buf_2

* RESET DELAY
* The reset edge passes an RC and an lvt inverter instead of a gate chain, because gate delay
* spreads 2.4 times over the corners and the RC only about 1.6 times.
xboth q_up q_dn vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_2   $ strong pull-down, small share of the delay
xr_delay both_b delay vss sky130_fd_pr__res_high_po w=1 l=46         $ 15 kOhm
xc_delay delay vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5           $ 40 fF
xthreshold_n late delay vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xthreshold_p late delay vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ trip near vdd/2 at every corner

* RESET
xclear late rst vss vss vdd vdd reset_b sky130_fd_sc_hd__nor2_1

* LOCK DETECTOR
* A cycle slips when up is still high a time tau after ref, or dn a time tau after div,
* so it is quiet while the phase error stays under tau less the reset pulse. tau comes
* from the same RC and lvt trip as the reset delay, about 3 ns.
xref_in ref vss vss vdd vdd ref_in sky130_fd_sc_hd__buf_1
xr_ref_tau ref_in ref_rc vss sky130_fd_pr__res_high_po w=1 l=96      $ 31 kOhm
xc_ref_tau ref_rc vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3       $ 80 fF
xref_tau_n ref_late_b ref_rc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_tau_p ref_late_b ref_rc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_out ref_late_b vss vss vdd vdd ref_late sky130_fd_sc_hd__inv_1

xdiv_in div vss vss vdd vdd div_in sky130_fd_sc_hd__buf_1
xr_div_tau div_in div_rc vss sky130_fd_pr__res_high_po w=1 l=96
xc_div_tau div_rc vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xdiv_tau_n div_late_b div_rc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiv_tau_p div_late_b div_rc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiv_out div_late_b vss vss vdd vdd div_late sky130_fd_sc_hd__inv_2   $ also drives cal_ctrl's loss counter

xrst_inv rst vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1
xsample_up ref_late q_up rst_b vss vss vdd vdd up_late sky130_fd_sc_hd__dfrtp_1
xsample_dn div_late q_dn rst_b vss vss vdd vdd dn_late sky130_fd_sc_hd__dfrtp_1
xslip up_late dn_late vss vss vdd vdd slip sky130_fd_sc_hd__or2_1

* WIRE LOADS
cw_reset reset_b vss 3f
cw_up up vss 5f
cw_dn dn vss 5f
cw_div_late div_late vss 5f
cw_slip slip vss 5f
.ends pfd
