comparator input offset: one slow differential ramp at each common mode
.include ../ip/comparator.sp

* SUPPLIES
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* CLOCK
* cmp_clk as cal_ctrl makes it: one decision a reference cycle, high for half of it
vclk clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 41.467n 83.3333n)
xbuf_clk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* INPUTS
* The difference ramps from -16 to +16 mV over 32 decisions (1 mV each) at each
* common mode in turn. The comparator precharges every cycle, so each decision is a
* fresh sample of the same offset, and the first high decision of a ramp brackets it.
.param tramp=2.6667u
vdiff diff 0 pwl(0 -16m {tramp} 16m {tramp+0.01n} -16m {2*tramp} 16m {2*tramp+0.01n} -16m {3*tramp} 16m)
vcm cm 0 pwl(0 0.6 {tramp} 0.6 {tramp+0.01n} 0.85 {2*tramp} 0.85 {2*tramp+0.01n} 1.1)
ep src_p cm diff 0 0.5
en src_n cm diff 0 -0.5
rin_p src_p inp 1k
rin_n src_n inn 1k

* DEVICE UNDER TEST
xdut vdd_dut 0 clk inp inn out comparator
xload out 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1
.ic v(xdut.hold)=0

.save v(vdd) v(clk) v(out) v(diff)
* With the default trtol of 7 the step grew across the clock edge at ss_cold, and
* every fourth decision near the trip point came out wrong. trtol=1 agrees with a run
* at a 100 ps ceiling.
.options trtol=1
.tran 50p 8u 0 1n

.control
run
let half = 0.5*v(vdd)[0]
let period = 83.3333e-9
let step = 32e-3/32
let offsets = vector(3)

* FIRST HIGH DECISION OF EACH RAMP
* The ramp starts 16 mV below zero, so out is low at its first decision. The clock edge
* that made the first high decision is the last one before out rises.
let j = 0
while j < 3
  let t_start = j*2.6667e-6 + 10e-9
  meas tran t_high when v(out)=$&half rise=1 from=$&t_start
  let edges = floor((t_high - 20e-9)/period)
  let t_edge = 20e-9 + edges*period
  meas tran diff_edge find v(diff) at=$&t_edge
  let offsets[j] = diff_edge - step/2
  let j = j + 1
end

let offset_06_mv = 1e3*offsets[0]
let offset_085_mv = 1e3*offsets[1]
let offset_11_mv = 1e3*offsets[2]
let offset_mv = 1e3*vecmax(abs(offsets))
print offset_06_mv offset_085_mv offset_11_mv offset_mv
rusage time
.endc
.end
