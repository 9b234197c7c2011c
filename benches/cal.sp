sitclk calibration: pump mismatch before and after the trim search at a held control voltage
.include ../ip/cp_core.sp
.include ../ip/comparator.sp
.param vcal=0.85

* SUPPLIES
vdd vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
ibias vdd_bias ibias 10u

* CONTROL VOLTAGE
* The instrument that holds vctrl and reads the pump current. In each window the
* pump current is read once at vcal, up alone and then down alone, each only
* briefly because the idle leg of the other source then drives dum away. Then
* both sources pump together while vctrl steps from 0.6 to 1.1 V, 200 ns a step,
* so that the reading is Iup - Idn with dum at rest. Each step disturbs the mirror
* gates through the sources' gate-drain capacitance, and vbp recovers with a 40 ns
* time constant through its diode, so every step is held 150 ns before its reading.
* The first step, from vcal down to 0.6 V, is held 300 ns.
vhold vctrl 0 pwl(0 {vcal} 500n {vcal}
+ 501n 0.6 799n 0.6 801n 0.7 999n 0.7 1001n 0.8 1199n 0.8 1201n 0.9 1399n 0.9 1401n 1.0 1599n 1.0 1601n 1.1 1799n 1.1 1801n {vcal}
+ 5300n {vcal}
+ 5301n 0.6 5599n 0.6 5601n 0.7 5799n 0.7 5801n 0.8 5999n 0.8 6001n 0.9 6199n 0.9 6201n 1.0 6399n 1.0 6401n 1.1 6599n 1.1 6601n {vcal})

* REFERENCE AND RESET
vref ref_src 0 pulse(0 {vdd} 20n 0.3n 0.3n 41.367n 83.3333n)
rref ref_src ref 200
vrstn rstn_src 0 pwl(0 0 100n 0 100.3n {vdd})
rrstn rstn_src rstn 1k
xref_buf ref 0 0 vdd vdd ref_i sky130_fd_sc_hd__buf_2
xrstn_buf rstn 0 0 vdd vdd rstn_i sky130_fd_sc_hd__buf_2

* PUMP PULSES FROM THE BENCH
vup_before up_before 0 pwl(0 0 300n 0 300.2n {vdd} 340n {vdd} 340.2n 0 500n 0 500.2n {vdd} 1800n {vdd} 1800.2n 0)
vdn_before dn_before 0 pwl(0 0 400n 0 400.2n {vdd} 440n {vdd} 440.2n 0 500n 0 500.2n {vdd} 1800n {vdd} 1800.2n 0)
vup_after up_after 0 pwl(0 0 5100n 0 5100.2n {vdd} 5140n {vdd} 5140.2n 0 5300n 0 5300.2n {vdd} 6600n {vdd} 6600.2n 0)
vdn_after dn_after 0 pwl(0 0 5200n 0 5200.2n {vdd} 5240n {vdd} 5240.2n 0 5300n 0 5300.2n {vdd} 6600n {vdd} 6600.2n 0)
xup_or up_before up_after 0 0 vdd vdd up sky130_fd_sc_hd__or2_1
xdn_or dn_before dn_after 0 0 vdd vdd dn sky130_fd_sc_hd__or2_1

* DEVICES UNDER TEST
xcp vdd 0 ibias up dn hold pre cal half t4 t3 t2 t1 t0 vctrl vcap dum dum cp_core
xcmp vdd 0 cmp_clk vcap dum cmp_out comparator
xcmp_buf cmp_out 0 0 vdd vdd cmp_i sky130_fd_sc_hd__buf_1

* CALIBRATION LOGIC
* cal_ctrl as built for this bench: a lock wait of 24 cycles and a settle of
* 4, because vctrl is held here and no loop needs to settle. slip is tied high
* and div_late low, so lock never rises and the search starts at the time-out.
abridge_in [ref_i rstn_i cmp_i vdd 0] [d_ref d_rstn d_cmp d_slip d_div_late] logic_in
acal [d_ref d_rstn d_cmp d_slip d_div_late]
+ [d_t4 d_t3 d_t2 d_t1 d_t0 d_hold d_pre d_cal d_half d_cmp_clk d_ready d_rail d_lock] cal_ctrl_short
abridge_out [d_t4 d_t3 d_t2 d_t1 d_t0 d_hold d_pre d_cal d_half d_cmp_clk d_ready d_rail d_lock]
+ [l_t4 l_t3 l_t2 l_t1 l_t0 l_hold l_pre l_cal l_half l_cmp_clk l_ready l_rail l_lock] logic_out
.model logic_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
.model cal_ctrl_short d_cosim simulation="$ROOT/build/cosim/cal_ctrl_short.so"
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xb_t4 l_t4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
xb_t3 l_t3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xb_t2 l_t2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
xb_t1 l_t1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
xb_t0 l_t0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1
xb_hold l_hold 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1
xb_pre l_pre 0 0 vdd vdd pre sky130_fd_sc_hd__buf_1
xb_cal l_cal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
xb_half l_half 0 0 vdd vdd half sky130_fd_sc_hd__buf_1
xb_cmp_clk l_cmp_clk 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xb_ready l_ready 0 0 vdd vdd ready sky130_fd_sc_hd__buf_1
cw_ready ready 0 5f

* The comparator's output latch has no reset, so it starts low
.ic v(xcmp.hold)=0

.save i(vhold) v(vcap) v(dum) v(up) v(dn) v(hold) v(t4) v(t3) v(t2) v(t1) v(t0) v(vdd) v(ready)
* Device bypass leaves each reading 10 to 30 nA of numerical error (0.06 % of Icp), which
* make cal-windows shows against a run with bypass off.
.param bypass_set=1
.options bypass={bypass_set} klu
.tran 100p 6.65u 0 1n
.control
run

* PUMP CURRENTS
* Alone, 15 to 35 ns after the switch. Together, over 40 ns of each step that ends 5 ns
* before the next vctrl ramp, because the instrument's charging current for the ramp
* would otherwise enter the reading. The same windows read 5 ns earlier give the
* reading's sensitivity to where the window sits.
meas tran up_alone_before avg i(vhold) from=315n to=335n
meas tran dn_alone_before avg i(vhold) from=415n to=435n
meas tran up_alone_after avg i(vhold) from=5115n to=5135n
meas tran dn_alone_after avg i(vhold) from=5215n to=5235n
let icp_before = (abs(up_alone_before) + abs(dn_alone_before))/2
let icp_after = (abs(up_alone_after) + abs(dn_alone_after))/2
let net_before = vector(6)
let net_after = vector(6)
let shift_after = vector(6)
let k = 0
while k < 6
  let t_from = 0.754e-6 + 0.2e-6*k
  let t_to = t_from + 40e-9
  meas tran reading avg i(vhold) from=$&t_from to=$&t_to
  let net_before[k] = reading
  let t_from = t_from + 4.8e-6
  let t_to = t_to + 4.8e-6
  meas tran reading avg i(vhold) from=$&t_from to=$&t_to
  let net_after[k] = reading
  let t_from = t_from - 5e-9
  let t_to = t_to - 5e-9
  meas tran reading avg i(vhold) from=$&t_from to=$&t_to
  let shift_after[k] = reading - net_after[k]
  let k = k + 1
end
let mismatch_before_pct = 100*vecmax(abs(net_before))/icp_before
let mismatch_pct = 100*vecmax(abs(net_after))/icp_after
let icp_ua = 1e6*icp_after
let net_after_na = 1e9*net_after
let net_before_na = 1e9*net_before
let window_shift_na = 1e9*vecmax(abs(shift_after))
print mismatch_before_pct mismatch_pct icp_ua window_shift_na
print net_after_na
print net_before_na

* PRECHARGE
* vcap against dum at the end of each precharge cycle, 1 ns before cal rises
let errors = vector(5)
let k = 0
while k < 5
  let t_pre = 2.0617e-6 + 83.3333e-9*(1 + 6*k) - 1e-9
  meas tran vcap_end find v(vcap) at=$&t_pre
  meas tran dum_end find v(dum) at=$&t_pre
  let errors[k] = abs(vcap_end - dum_end)
  let k = k + 1
end
let precharge_error_mv = 1e3*vecmax(errors)
print precharge_error_mv

* FINAL CODE
meas tran supply find v(vdd) at=6.64u
meas tran ready_v find v(ready) at=6.64u
meas tran b4 find v(t4) at=6.64u
meas tran b3 find v(t3) at=6.64u
meas tran b2 find v(t2) at=6.64u
meas tran b1 find v(t1) at=6.64u
meas tran b0 find v(t0) at=6.64u
let level = supply/2
let trim = 16*(b4 gt level) + 8*(b3 gt level) + 4*(b2 gt level) + 2*(b1 gt level) + (b0 gt level)
let ready_seen = ready_v gt level
print trim ready_seen
rusage time
.endc
.end
