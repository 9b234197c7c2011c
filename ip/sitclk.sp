.subckt sitclk vdd vss ibias ref en clk_out lock ready rail

* REFERENCE AND ENABLE
* ref is gated by en, so nothing inside toggles while the IP is powered down.
xen_buf en vss vss vdd vdd en_i sky130_fd_sc_hd__buf_2
xrst_inv en_i vss vss vdd vdd rst sky130_fd_sc_hd__inv_2
xref_gate ref en_i vss vss vdd vdd ref_i sky130_fd_sc_hd__and2_2

* BIAS SHUNT
* With en low the pin current is taken to vss ahead of every mirror, so every bias
* current of the pump, its buffer and the half-LSB unit stops.
xmbias_off ibias rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOOP
xpfd vdd vss rst ref_i div up dn slip div_late pfd
xcp vdd vss ibias up dn hold pre cal half t4 t3 t2 t1 t0 vctrl vcap dum dum cp_core
xfilter vctrl rst vss loop_filter
xvco vdd vss en_i vctrl clk vco
xdiv vdd vss clk en_i div divider
xout_buf clk vss vss vdd vdd clk_out sky130_fd_sc_hd__buf_4

* CALIBRATION COMPARATOR
xcmp vdd vss cmp_clk vcap dum cmp_out comparator
xcmp_buf cmp_out vss vss vdd vdd cmp_i sky130_fd_sc_hd__buf_1

* CALIBRATION LOGIC
* cal_ctrl runs in Verilator through d_cosim; every bridge delay is set here
* because the XSPICE default of 1 ns would shift the sequence against ref.
abridge_in [ref_i en_i cmp_i slip div_late] [d_ref d_en d_cmp d_slip d_div_late] sitclk_logic_in
acal [d_ref d_en d_cmp d_slip d_div_late]
+ [d_t4 d_t3 d_t2 d_t1 d_t0 d_hold d_pre d_cal d_half d_cmp_clk d_ready d_rail d_lock] sitclk_cal_ctrl
abridge_out [d_t4 d_t3 d_t2 d_t1 d_t0 d_hold d_pre d_cal d_half d_cmp_clk d_ready d_rail d_lock]
+ [l_t4 l_t3 l_t2 l_t1 l_t0 l_hold l_pre l_cal l_half l_cmp_clk l_ready l_rail l_lock] sitclk_logic_out

* LOGIC BOUNDARY BUFFERS
xb_t4 l_t4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_1
xb_t3 l_t3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_1
xb_t2 l_t2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_1
xb_t1 l_t1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_1
xb_t0 l_t0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_1
xb_hold l_hold vss vss vdd vdd hold sky130_fd_sc_hd__buf_1
xb_pre l_pre vss vss vdd vdd pre sky130_fd_sc_hd__buf_1
xb_cal l_cal vss vss vdd vdd cal sky130_fd_sc_hd__buf_1
xb_half l_half vss vss vdd vdd half sky130_fd_sc_hd__buf_1
xb_cmp_clk l_cmp_clk vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xb_ready l_ready vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
xb_rail l_rail vss vss vdd vdd rail sky130_fd_sc_hd__buf_2
xb_lock l_lock vss vss vdd vdd lock sky130_fd_sc_hd__buf_2

* WIRE LOADS
* up and dn carry their wire in the pfd's own netlist
cw_ref_i ref_i vss 15f
cw_div div vss 10f
cw_clk clk vss 10f
cw_cmp_clk cmp_clk vss 5f
cw_vctrl_vco vctrl vss 20f $ about 200 um from the filter to the VCO
cw_vcap vcap vss 10f $ about 100 um to the comparator
cw_dum dum vss 10f
cw_div_late div_late vss 10f
.ends sitclk

.model sitclk_logic_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
.model sitclk_cal_ctrl d_cosim simulation="$ROOT/build/cosim/cal_ctrl_cosim.so"
.model sitclk_logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
