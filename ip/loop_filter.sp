.subckt loop_filter vctrl rst vss

* ZERO BRANCH
* 5.3 kOhm: 1.41 um wide for low 1/f and mismatch, 21.8 um long at 325 Ohm/sq plus heads
xr1 vctrl nz vss sky130_fd_pr__res_high_po w=1.41 l=21.8
* 120 pF: 66 units of 30 x 30 um at 2 fF/um2
xc1 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=66

* RIPPLE CAPACITOR
* 8 pF: 5 units of 28.1 x 28.1 um
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1 m=5

* RESET DISCHARGE
* 2 um switches empty 120 pF in well under 100 ns and leak pA when off
xmd1 nz rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2 vctrl rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
* The MIM's bottom plate (metal3, its second terminal) joins vss, so its 2 % to
* substrate adds nothing, and the top plates see only their own straps.
cw_vctrl vctrl vss 20f
.ends loop_filter
