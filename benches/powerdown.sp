sitclk powered down: supply current with en low and ref running
.include ../ip/sitclk.sp

* SUPPLIES
* The bias current and the output loads hang on supplies of their own, so
* that the supply current read at vdd is the IP's alone.
vdd vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
vload_supply vdd_load 0 {vdd}
ibias vdd_bias ibias 10u

* REFERENCE
* Crystal oscillator's output stage, 0.3 ns edges through 200 Ohm. It keeps running
* while the IP is powered down.
vref ref_src 0 pulse(0 {vdd} 20n 0.3n 0.3n 41.367n 83.3333n)
rref ref_src ref 200

* ENABLE
ven en_src 0 0
ren en_src en 1k

xdut vdd 0 ibias ref en clk_out lock ready rail sitclk

* OUTPUT LOADS
xload clk_out 0 0 vdd_load vdd_load clk_load sky130_fd_sc_hd__inv_4
cw_clk_out clk_out 0 30f
xlock_load lock 0 0 vdd_load vdd_load lock_load sky130_fd_sc_hd__inv_1
xready_load ready 0 0 vdd_load vdd_load ready_load sky130_fd_sc_hd__inv_1
xrail_load rail 0 0 vdd_load vdd_load rail_load sky130_fd_sc_hd__inv_1

* START
* The comparator's output latch has no reset, so it starts low.
.ic v(xdut.xcmp.hold)=0

.save i(vdd) v(xdut.ref_i) v(xdut.vctrl) v(xdut.xvco.ni) v(xdut.xvco.nb) v(xdut.xvco.r5) v(xdut.clk)
.tran 200p 2u 0 2n

.control
run

* SUPPLY CURRENT
* Six whole reference cycles at the end of the run, and the six before them to
* show that the current has settled.
meas tran idd_late avg i(vdd) from=1.5u to=2u
meas tran idd_early avg i(vdd) from=1u to=1.5u
let idd_off_ua = -idd_late*1e6
let idd_off_early_ua = -idd_early*1e6
print idd_off_ua idd_off_early_ua
set filetype=binary
write powerdown.raw i(vdd) v(xdut.ref_i) v(xdut.vctrl) v(xdut.xvco.ni) v(xdut.xvco.nb) v(xdut.xvco.r5) v(xdut.clk)
rusage time
.endc
.end
