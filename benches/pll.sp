sitclk whole loop: lock from a discharged filter, calibration, offset and supply current
.include ../ip/sitclk.sp

* SUPPLIES
* The bias current and the output's load hang on supplies of their own, so
* that the supply current read at vdd is the IP's alone.
vdd vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
vload_supply vdd_load 0 {vdd}
ibias vdd_bias ibias 10u

* REFERENCE
* Crystal oscillator's output stage: 0.3 ns edges through 200 Ohm
vref ref_src 0 pulse(0 {vdd} 20n 0.3n 0.3n 41.367n 83.3333n)
rref ref_src ref 200

* RESET
vrstn rstn_src 0 pwl(0 0 100n 0 100.3n {vdd})
rrstn rstn_src rstn 1k

xdut vdd 0 ibias ref rstn clk_out ready rail sitclk

* OUTPUT LOAD
xload clk_out 0 0 vdd_load vdd_load clk_load sky130_fd_sc_hd__inv_4
cw_clk_out clk_out 0 30f
xready_load ready 0 0 vdd_load vdd_load ready_load sky130_fd_sc_hd__inv_1
xrail_load rail 0 0 vdd_load vdd_load rail_load sky130_fd_sc_hd__inv_1

* SIMULATION
* ngspice holds trtol at 1 because of the XSPICE devices. Between the clock's
* edges the step runs at the ceiling, and the ring's phase error builds up over
* those steps, so the ceiling is kept at 150 ps to hold the error down.
* make pll-accuracy checks these options against reltol 1e-4 and 100 ps.
.param reltol_set=2e-3 step_ceiling=150p

* START
* The comparator's output latch has no reset, so it starts low. The ring's
* operating point is its metastable point, so one stage is pinned low to avoid
* a start that depends on round-off.
.ic v(xdut.xcmp.hold)=0 v(xdut.xvco.r1)=0

.save v(xdut.ref_i) v(xdut.div) v(ready) v(xdut.vctrl) i(vdd)
+ v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.hold)
.options bypass=1 klu reltol={reltol_set}
* The run ends 32 reference cycles after ready (about 16.3 us)
.tran 200p 19u 0 {step_ceiling}
.control
run
* Supply current over 28 whole reference cycles after ready
meas tran idd_avg avg i(vdd) from=16.5u to=18.8333u
let idd_ma = -idd_avg*1e3
print idd_ma
meas tran vctrl_lock_v avg v(xdut.vctrl) from=16.5u to=18.8333u
set filetype=binary
write pll.raw v(xdut.ref_i) v(xdut.div) v(ready) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.vctrl) v(xdut.hold)
rusage time
.endc
.end
