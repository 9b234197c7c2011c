.subckt comparator vdd vss clk inp inn out

* INPUT PAIR AND TAIL
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_p drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ 24 um2: offset sigma near 2 mV at every common mode
xin_n drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* KICKBACK CANCELLATION
* Each input also drives a long device with drain and source on clk. Its channel empties as clk
* rises while the input device's channel forms, so the inputs get back most of the charge they would
* otherwise give (114 fC at 1.15 V common mode and tt without these devices).
* The fit leaves 10 to 17 fC at 1.15 V and ss_cold, where the slow decision lets more of the input
* devices' charge in before the output moves. Neither the area nor the width of these devices
* moves that corner much, so the area is set to balance it against ff_hot.
xcancel_p clk inp clk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3.4 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 0.85 of the channel area: least worst-corner kickback on the extraction
xcancel_n clk inn clk vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3.4 ad=1.74 as=1.74 pd=12.58 ps=12.58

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

.ends comparator
