.subckt cp_core vdd vss ibias up dn hold pre cal half t4 t3 t2 t1 t0 vctrl vcap dum fb

* BIAS
xmref input_drain ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 uA input diode, two 8 um fingers like every NMOS mirror
xmrefc ibias vcn input_drain vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ diode taken at the cascode drain, so the pin stays one Vgs and input_drain matches the sinks
xmcpsink vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcpdiode vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak diode sets vcp about 0.2 V below the PMOS mirror gates
xmcnsource vcn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcndiode vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode sets vcn about 0.2 V above the NMOS mirror gates

* PMOS REFERENCE
xmprsink reference_sink ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmprsinkc vbp vcn reference_sink vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ same density as the down cascode, so both sinks see the same Vds
xmpr reference_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18 $ 1 um fingers throughout the up source and DAC, so narrow-width effects cancel
xmprc vbp vcp reference_drain vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode taken at the cascode drain, so reference_drain matches the up source's Vds

* UP SOURCE
xmup up_mirror vbp vdd vdd sky130_fd_pr__pfet_01v8 w=184 l=2 nf=184 ad=26.68 as=26.97 pd=237.36 ps=239.94 $ 46 uA, 92 % of Icp
xmupc up_legs vcp up_mirror vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* TRIM DAC
xmbit0 bit0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA
xmbit1 bit1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmbit2 bit2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xmbit3 bit3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xmbit4 bit4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 4 uA
xmsw0 up_mirror t0_n bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw1 up_mirror t1_n bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw2 up_mirror t2_n bit2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw3 up_mirror t3_n bit3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw4 up_mirror t4_n bit4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DOWN SOURCE
xmdn down_mirror ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ 50 uA, 8 um fingers like every NMOS mirror
xmdnc down_legs vcn down_mirror vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* HALF-LSB UNIT
xmhalf half_source ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.125 uA, long and narrow instead of a deep mirror chain
xmhalfcap vcap half half_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhalfdum dum half_n half_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STEERING LEGS
xmuout vctrl gate_up_out up_legs vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt and small: the whole up stack needs 0.34 V at ss, -40 C, and the gate charge stays low
xmudum dum gate_up_dum up_legs vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmucap vcap gate_up_cap up_legs vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdout vctrl gate_down_out down_legs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmddum dum gate_down_dum down_legs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdcap vcap gate_down_cap down_legs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MODE DECODE
xmpumpp1 pump_on_pullup hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpumpp2 pump_on cal pump_on_pullup vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpumpn1 pump_on hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpumpn2 pump_on cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpumpoffp pump_off pump_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpumpoffn pump_off pump_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcalbp cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcalbn cal_n cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhalfbp half_n half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmhalfbn half_n half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmprebp pre_n pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmprebn pre_n pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt0p t0_n t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt0n t0_n t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1p t1_n t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt1n t1_n t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2p t2_n t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt2n t2_n t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt3p t3_n t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt3n t3_n t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt4p t4_n t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt4n t4_n t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UP DRIVERS
* A leg turns off only once the other leg of its source conducts, so the source always
* has a path and never collapses. Every edge is strong, because a weak edge's delay
* follows the supply and moves the net switching charge with it.
xmgoup1 gate_up_out_pullup up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgoup3 gate_up_out gate_up_dum gate_up_out_pullup vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgoup2 gate_up_out pump_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xmgoun1 gate_up_out up gate_up_out_pulldown vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmgoun2 gate_up_out_pulldown pump_on vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmaup1 up_pumping_n up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaup2 up_pumping_n pump_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaun1 up_pumping_n up up_pumping_pulldown vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaun2 up_pumping_pulldown pump_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgdup1 gate_up_dum_pullup up_pumping_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmgdup3 gate_up_dum gate_up_out gate_up_dum_pullup vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmgdup2 gate_up_dum cal_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgdun1 gate_up_dum up_pumping_n gate_up_dum_pulldown vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgdun2 gate_up_dum_pulldown cal_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgcup gate_up_cap cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgcun gate_up_cap cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DOWN DRIVERS
* dn reaches its out leg through one more stage than up does, and its dum leg through
* one fewer, so dn_late holds the dum leg back by two stages. Both out legs then
* lengthen their PFD pulse by the same count of stages.
xmdnbp dn_n dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ with xmdnbn, loads dn like up, so both rise together
xmdnbn dn_n dn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdlate1p dn_early_n dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdlate1n dn_early_n dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdlate2p dn_late dn_early_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdlate2n dn_late dn_early_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhdo1 gate_down_out_pullup dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmhdo2 gate_down_out pump_off gate_down_out_pullup vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the down out leg's turn-on, and with it the charge's centre
xmhdon1 gate_down_out dn_n gate_down_out_pulldown vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhdon3 gate_down_out_pulldown gate_down_dum vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhdon2 gate_down_out pump_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhddp1 gate_down_dum_pullup dn_late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhddp2 gate_down_dum_pullup pump_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhddp3 gate_down_dum cal gate_down_dum_pullup vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhddn1 gate_down_dum dn_late gate_down_dum_pulldown vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhddn2 gate_down_dum_pulldown pump_on gate_down_dum_interlock vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhddn4 gate_down_dum_interlock gate_down_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhddn3 gate_down_dum cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhdcp gate_down_cap cal_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhdcn gate_down_cap cal_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRECHARGE GATE AND CCAL
xmpren dum pre vcap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 kOhm at w=1 left a 28 ns time constant at ss, -40 C, vcal 0.85 V
xmprep dum pre_n vcap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xccal vcap vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF

* REPLICA BUFFER
xmbtail buffer_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 20 uA
xmbinp buffer_mirror vctrl buffer_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ lvt and wide so the tail keeps some Vds at vctrl = 0.6 V, ss
xmbinn dum fb buffer_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmbload buffer_mirror buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ lvt load keeps the input pair's drains above 0.8 V with 1.1 V in
xmbout dum buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* The idle legs dump up to 50 uA into dum while only one source pumps, more than
* the 20 uA tail can return, so 2 pF holds dum near vctrl through long pulses.
xcdum dum vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 m=2
.ends cp_core
