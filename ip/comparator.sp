.subckt comparator vdd vss clk inp inn out

* INPUT PAIR AND TAIL
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_p drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 12 um2: 2.2 mV sigma of the pair
xin_n drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* KICKBACK CANCELLATION
* Each input also drives a long device with drain and source on clk. Its channel empties as clk
* rises while the input device's channel forms, so the inputs get back most of the charge they would
* otherwise give (60 fC at 1.15 V common mode, 60 mV on Ccal, without these devices).
xcancel_p clk inp clk vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=3.2 ad=1.015 as=1.015 pd=7.58 ps=7.58   $ 0.93 of the channel area and less overlap: flattest fit over corners
xcancel_n clk inn clk vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=3.2 ad=1.015 as=1.015 pd=7.58 ps=7.58

* LATCH
xlatch_np latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long latch devices: their offset is not divided by much gain
xlatch_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE
xpre_lp latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_ln latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_dp drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_dn drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* Inverters isolate the latch nodes from the SR latch, whose input capacitance follows its state
* and would give the decision a hysteresis of several mV.
xsense_p latch_p vss vss vdd vdd set sky130_fd_sc_hd__inv_1
xsense_n latch_n vss vss vdd vdd reset sky130_fd_sc_hd__inv_1
xhold reset hold_b vss vss vdd vdd hold sky130_fd_sc_hd__nor2_1
xhold_b set hold vss vss vdd vdd hold_b sky130_fd_sc_hd__nor2_1
xdrive hold vss vss vdd vdd out sky130_fd_sc_hd__buf_1

* WIRE LOADS
cw_latch_p latch_p vss 1f
cw_latch_n latch_n vss 1f
cw_out out vss 2f
.ends comparator
