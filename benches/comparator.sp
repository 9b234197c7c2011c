comparator decision time, correctness, kickback and idle current
.include ../ip/comparator.sp

* SUPPLIES
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* CLOCK
* cmp_clk timing: 84 ns period, high for half of it, rising at 20 ns + k periods
vclk clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 41.8n 84n)
xbuf_clk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* INPUTS
* +2 mV then -2 mV at common modes 0.55, 0.85 and 1.15 V, changed 20 ns before each clock edge
vin_p src_p 0 pwl(0 0.551
+ 84n 0.551 84.5n 0.549
+ 168n 0.549 168.5n 0.851
+ 252n 0.851 252.5n 0.849
+ 336n 0.849 336.5n 1.151
+ 420n 1.151 420.5n 1.149)
vin_n src_n 0 pwl(0 0.549
+ 84n 0.549 84.5n 0.551
+ 168n 0.551 168.5n 0.849
+ 252n 0.849 252.5n 0.851
+ 336n 0.851 336.5n 1.149
+ 420n 1.149 420.5n 1.151)
rin_p src_p probe_p 1k
rin_n src_n probe_n 1k
* ammeters at the ports: the charge drawn by inp over 1 pF is the kickback that Ccal would see
vprobe_p probe_p inp 0
vprobe_n probe_n inn 0

* DEVICE UNDER TEST
xdut vdd_dut 0 clk inp inn out comparator
xload out 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1
.ic v(xdut.hold)=0
.nodeset v(xdut.hold)=0

.save v(vdd) v(clk) v(out) v(inp) v(inn) vprobe_p#branch vprobe_n#branch vdut#branch
* The last hold read falls 1 ns before the seventh clock edge, near 524.4 ns, and later at ss_cold.
* The run ends at 530 ns so that read stays inside it.
.tran 20p 530n

.control
* IDLE CURRENT
* Taken at the operating point with clk low. After each decision the tail node recharges through
* the input pair, falling to tens of nA within 40 ns, which is not a static current.
op
let idle_na = abs(i(vdut))*1e9
print idle_na

run
let half = 0.5*v(vdd)[0]
let period = 84e-9

let decide_ns = 0
let correct = 1
let kickback_mv = 0
let kickback_settled_mv = 0

* DECISIONS
let k = 1
while k <= 6
  meas tran t_clk when v(clk)=$&half rise=$&k
  meas tran t_out when v(out)=$&half cross=$&k
  let delay = t_out - t_clk
  if delay > decide_ns*1e-9
    let decide_ns = delay*1e9
  end

  let t_read = t_clk + 40e-9
  let t_held = t_clk + period - 1e-9
  meas tran v_read find v(out) at=$&t_read
  meas tran v_held find v(out) at=$&t_held
  * odd decisions are +2 mV, so out is high
  let want = (k - 2*floor(k/2))*v(vdd)[0]
  if abs(v_read - want) > half or abs(v_held - want) > half
    let correct = 0
  end

  * charge from before the clock edge, because the input devices start to switch below 50 %
  let t_before = t_clk - 2e-9
  meas tran q_decide integ i(vprobe_p) from=$&t_before to=$&t_out
  meas tran q_settled integ i(vprobe_p) from=$&t_before to=$&t_read
  if abs(q_decide)*1e15 > kickback_mv
    let kickback_mv = abs(q_decide)*1e15
  end
  if abs(q_settled)*1e15 > kickback_settled_mv
    let kickback_settled_mv = abs(q_settled)*1e15
  end

  let k = k + 1
end

print decide_ns correct kickback_mv kickback_settled_mv
rusage time
.endc
.end
