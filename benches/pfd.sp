pfd reset pulse, skew, dead zone and reset hold
.include ../ip/pfd.sp

* SUPPLY
vsupply vdd 0 {vdd}

* STIMULUS
* 150 ps edges, 5 ns pulses. Rising edges (ns): both at 10, ref is early by 5/10/20 ps at 30/50/70,
* div is early by 5/10/20 ps at 90/110/130, ref alone at 150. ref and div also arrive while rst is high.
vref ref_src 0 pwl(0 0
+ 1.425n 0 1.575n {vdd} 6.425n {vdd} 6.575n 0
+ 9.925n 0 10.075n {vdd} 14.925n {vdd} 15.075n 0
+ 29.925n 0 30.075n {vdd} 34.925n {vdd} 35.075n 0
+ 49.925n 0 50.075n {vdd} 54.925n {vdd} 55.075n 0
+ 69.925n 0 70.075n {vdd} 74.925n {vdd} 75.075n 0
+ 89.930n 0 90.080n {vdd} 94.930n {vdd} 95.080n 0
+ 109.935n 0 110.085n {vdd} 114.935n {vdd} 115.085n 0
+ 129.945n 0 130.095n {vdd} 134.945n {vdd} 135.095n 0
+ 149.925n 0 150.075n {vdd} 154.925n {vdd} 155.075n 0
+ 159.925n 0 160.075n {vdd} 164.925n {vdd} 165.075n 0
+ 169.925n 0 170.075n {vdd} 174.925n {vdd} 175.075n 0
+ 189.925n 0 190.075n {vdd} 209.925n {vdd} 210.075n 0
+ 229.925n 0 230.075n {vdd} 249.925n {vdd} 250.075n 0)
vdiv div_src 0 pwl(0 0
+ 2.425n 0 2.575n {vdd} 7.425n {vdd} 7.575n 0
+ 9.925n 0 10.075n {vdd} 14.925n {vdd} 15.075n 0
+ 29.930n 0 30.080n {vdd} 34.930n {vdd} 35.080n 0
+ 49.935n 0 50.085n {vdd} 54.935n {vdd} 55.085n 0
+ 69.945n 0 70.095n {vdd} 74.945n {vdd} 75.095n 0
+ 89.925n 0 90.075n {vdd} 94.925n {vdd} 95.075n 0
+ 109.925n 0 110.075n {vdd} 114.925n {vdd} 115.075n 0
+ 129.925n 0 130.075n {vdd} 134.925n {vdd} 135.075n 0
+ 164.925n 0 165.075n {vdd} 169.925n {vdd} 170.075n 0
+ 199.925n 0 200.075n {vdd} 219.925n {vdd} 220.075n 0
+ 229.925n 0 230.075n {vdd} 249.925n {vdd} 250.075n 0)
vrst rst_src 0 pwl(0 {vdd} 4.925n {vdd} 5.075n 0 154.925n 0 155.075n {vdd} 184.925n {vdd} 185.075n 0)

* INPUT BUFFERS
xbuf_ref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_1
xbuf_div div_src 0 0 vdd vdd div sky130_fd_sc_hd__buf_1
xbuf_rst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xdut vdd 0 rst ref div up dn slip div_late pfd

* PUMP DRIVER LOADS
* cp_core's drivers present about 20 um of gate on up and 17 um on dn. The wire is in the pfd.
xload_up1 up 0 0 vdd vdd load_up1 sky130_fd_sc_hd__inv_4
xload_up2 up 0 0 vdd vdd load_up2 sky130_fd_sc_hd__inv_4
xload_up3 up 0 0 vdd vdd load_up3 sky130_fd_sc_hd__inv_4
xload_dn1 dn 0 0 vdd vdd load_dn1 sky130_fd_sc_hd__inv_4
xload_dn2 dn 0 0 vdd vdd load_dn2 sky130_fd_sc_hd__inv_4
xload_dn3 dn 0 0 vdd vdd load_dn3 sky130_fd_sc_hd__inv_2

.save v(vdd) v(up) v(dn) v(ref) v(div) v(rst) v(slip) v(div_late)
.tran 10p 275n

.control
run
let half = 0.5*v(vdd)[0]

* PULSE WIDTHS
* rise k of up and dn is the pulse of the k-th edge pair after rst falls
meas tran up1 trig v(up) val=half rise=1 targ v(up) val=half fall=1
meas tran dn1 trig v(dn) val=half rise=1 targ v(dn) val=half fall=1
meas tran up2 trig v(up) val=half rise=2 targ v(up) val=half fall=2
meas tran dn2 trig v(dn) val=half rise=2 targ v(dn) val=half fall=2
meas tran up3 trig v(up) val=half rise=3 targ v(up) val=half fall=3
meas tran dn3 trig v(dn) val=half rise=3 targ v(dn) val=half fall=3
meas tran up4 trig v(up) val=half rise=4 targ v(up) val=half fall=4
meas tran dn4 trig v(dn) val=half rise=4 targ v(dn) val=half fall=4
meas tran up5 trig v(up) val=half rise=5 targ v(up) val=half fall=5
meas tran dn5 trig v(dn) val=half rise=5 targ v(dn) val=half fall=5
meas tran up6 trig v(up) val=half rise=6 targ v(up) val=half fall=6
meas tran dn6 trig v(dn) val=half rise=6 targ v(dn) val=half fall=6
meas tran up7 trig v(up) val=half rise=7 targ v(up) val=half fall=7
meas tran dn7 trig v(dn) val=half rise=7 targ v(dn) val=half fall=7

let reset_ns = up1*1e9
let reset_dn_ns = dn1*1e9
let up_dn_skew_ps = abs(up1 - dn1)*1e12

* DEAD ZONE
* error = net width (up - dn) minus its value at coincidence minus the applied offset.
* dead_zone_ps is the largest applied offset whose error exceeds half of it, 0 if none does.
let net0 = up1 - dn1
let error_ref5_ps = (up2 - dn2 - net0 - 5e-12)*1e12
let error_ref10_ps = (up3 - dn3 - net0 - 10e-12)*1e12
let error_ref20_ps = (up4 - dn4 - net0 - 20e-12)*1e12
let error_div5_ps = (up5 - dn5 - net0 + 5e-12)*1e12
let error_div10_ps = (up6 - dn6 - net0 + 10e-12)*1e12
let error_div20_ps = (up7 - dn7 - net0 + 20e-12)*1e12
let dead_zone_ps = 0
if abs(error_ref5_ps) > 2.5 or abs(error_div5_ps) > 2.5
  let dead_zone_ps = 5
end
if abs(error_ref10_ps) > 5 or abs(error_div10_ps) > 5
  let dead_zone_ps = 10
end
if abs(error_ref20_ps) > 10 or abs(error_div20_ps) > 10
  let dead_zone_ps = 20
end

* RESET
* up and dn stay low under rst with edges arriving, and rst clears an up held by ref alone
meas tran start_max_up max v(up) from=0.5n to=5n
meas tran start_max_dn max v(dn) from=0.5n to=5n
meas tran set_up find v(up) at=154.5n
meas tran hold_max_up max v(up) from=157n to=180n
meas tran hold_max_dn max v(dn) from=157n to=180n
let rst_holds = 0
if start_max_up < 0.1*half and start_max_dn < 0.1*half and hold_max_up < 0.1*half and hold_max_dn < 0.1*half
  let rst_holds = 1
end
let rst_clears = 0
if set_up > 1.8*half and hold_max_up < 0.1*half
  let rst_clears = 1
end

print reset_ns reset_dn_ns up_dn_skew_ps
print error_ref5_ps error_ref10_ps error_ref20_ps error_div5_ps error_div10_ps error_div20_ps
* LOCK DETECTOR
* tau from div to div_late at the coincident pair; a cycle is quiet after coincident pairs,
* slipped after div lags by 10 ns, and quiet again after the next coincident pair
meas tran tau trig v(div) val=half rise=1 td=225n targ v(div_late) val=half rise=1 td=225n
let tau_ns = tau*1e9
meas tran slip_quiet find v(slip) at=25n
meas tran slip_lagging find v(slip) at=220n
meas tran slip_again find v(slip) at=270n
let slip_correct = 0
if slip_quiet < 0.1*half and slip_lagging > 1.8*half and slip_again < 0.1*half
  let slip_correct = 1
end

print dead_zone_ps rst_holds rst_clears
print tau_ns slip_correct
rusage time
.endc
.end
