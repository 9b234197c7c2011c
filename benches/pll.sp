sitclk whole loop: lock from a discharged filter, lock flag, calibration, offset, supply current and a stopped reference
.include ../ip/sitclk.sp

* SUPPLIES
* The bias current and the output's load hang on supplies of their own, so
* that the supply current read at vdd is the IP's alone.
vdd vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
vload_supply vdd_load 0 {vdd}
ibias vdd_bias ibias 10u

* REFERENCE
* Crystal oscillator's output stage: 0.3 ns edges through 200 Ohm. The oscillator stops
* 40 periods after ready, so that lock must fall, and the run ends four periods later.
* tail counts 1 V a microsecond from ready. ready rises just after a falling ref edge, so the
* oscillator is cut 20 ns into a low half period and no edge is clipped.
.param period=83.3333n tail_cycles=40 stopped_cycles=4
.param tail_stop={1e6*tail_cycles*period + 0.02}
.csparam run_end={1e6*(tail_cycles + stopped_cycles)*period + 0.02}
.csparam half={vdd/2}
vxtal xtal 0 pulse(0 {vdd} 20n 0.3n 0.3n 41.367n {period})
btail 0 tail i = v(ready) > {vdd/2} ? 1e-6 : 0
ctail tail 0 1p
bref ref_src 0 v = v(tail) < {tail_stop} ? v(xtal) : 0
rref ref_src ref 200

* ENABLE
ven en_src 0 pwl(0 0 100n 0 100.3n {vdd})
ren en_src en 1k

xdut vdd 0 ibias ref en clk_out lock ready rail sitclk

* OUTPUT LOAD
xload clk_out 0 0 vdd_load vdd_load clk_load sky130_fd_sc_hd__inv_4
cw_clk_out clk_out 0 30f
xlock_load lock 0 0 vdd_load vdd_load lock_load sky130_fd_sc_hd__inv_1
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
.ic v(xdut.xcmp.hold)=0 v(xdut.xvco.r1)=0 v(tail)=0

.save v(xdut.ref_i) v(xdut.div) v(ready) v(lock) v(xdut.vctrl) i(vdd) v(tail)
+ v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.hold)
.options bypass=1 klu reltol={reltol_set}
* The run stops four periods after the reference does, or at 17 us when ready never comes
.tran 200p 17u 0 {step_ceiling}
.control
stop when v(tail) > $&run_end
run

* Supply current over 20 whole reference cycles of the tail
meas tran ready_at when v(ready)=$&half rise=1
let idd_from = ready_at + 2*83.3333e-9
let idd_to = ready_at + 22*83.3333e-9
meas tran idd_avg avg i(vdd) from=$&idd_from to=$&idd_to
let idd_ma = -idd_avg*1e3
print idd_ma
meas tran vctrl_lock_v avg v(xdut.vctrl) from=$&idd_from to=$&idd_to
let sim_us = 1e6*time[length(time)-1]
print sim_us
set filetype=binary
write pll.raw v(xdut.ref_i) v(xdut.div) v(ready) v(lock) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.vctrl) v(xdut.hold)
rusage time
.endc
.end
