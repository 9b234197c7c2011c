# cal_ctrl

cal_ctrl sets the 5-bit trim of the charge pump's up source once, at start-up, by successive
approximation. It runs on the 12 MHz reference, and every output but cmp_clk changes on the
falling edge, half a cycle away from the phase detector's pulses. The block is
`rtl/cal_ctrl.sv`. In the loop it is co-simulated by ngspice through d_cosim and Verilator, by
way of the wrapper `rtl/cal_ctrl_cosim.v`, which packs the ports into one input and one output
vector.

## Ports and parameters

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 12 MHz reference |
| rstn | in | 1 | asynchronous reset, active low |
| cmp | in | 1 | comparator output, high when vcap is above dum (too much up current) |
| trim | out | 5 | DAC code, 16 in reset |
| hold | out | 1 | holds the filter and blanks the phase detector's pulses during the search |
| pre | out | 1 | precharges Ccal from dum |
| cal | out | 1 | steers both sources into Ccal |
| half | out | 1 | switches the half-LSB down unit into Ccal |
| cmp_clk | out | 1 | clocks the comparator, changes on the rising edge |
| ready | out | 1 | calibration done |
| rail | out | 1 | the final code is 0 or 31, valid with ready |

| Parameter | Product value | Meaning |
|---|---|---|
| LOCK_WAIT | 128 | reference cycles from reset release to the start of the search |
| SETTLE | 36 | reference cycles from the release of hold to ready |

The cal bench co-simulates a short build (LOCK_WAIT = 24, SETTLE = 4), because it holds vctrl
itself. The testbench below runs the product values only, so the short build is not checked by it.

## Registers

| Register | Width | Contents |
|---|---|---|
| state | 2 | WAIT, SEARCH, SETTLING, DONE |
| count | 8 | cycles of the wait and of the settle |
| bit_index | 3 | trim bit under test, 4 down to 0 |
| phase | 3 | cycle within one bit, 0 to 5 |
| cmp_clk | 1 | the only register on the rising edge |

## Sequence

After rstn rises the block counts LOCK_WAIT falling edges, then raises hold and starts the search
with trim at 16. Each bit takes six cycles:

| Phase | Outputs | What happens |
|---|---|---|
| 0 | pre | Ccal is precharged to dum |
| 1 to 4 | cal, half | both sources and the half-LSB down unit charge Ccal for four cycles |
| 5 | cmp_clk from the middle of the cycle | the comparator decides, and cmp is read at the cycle's falling edge |

When cmp is high the bit under test is cleared, and the next bit is set with the next precharge.
cmp_clk rises half a cycle after cal falls and stays high over the falling edge that reads cmp.
After bit 0 hold falls, and ready rises SETTLE cycles later, with rail set when the code is 0 or 31.

| Event | Falling edges after reset release | Time after release (us, within one cycle) |
|---|---|---|
| hold rises, search starts | 128 | 10.7 |
| hold falls | 158 | 13.2 |
| ready and rail | 194 | 16.2 |

The window charges Ccal with Iup − Idn − LSB/2, so the comparator reports too much up current
when the code is more than half an LSB above the balance. The search therefore rounds the balance
to the nearest code, and a balance exactly half-way between two codes ends on the higher code.
A balance outside the DAC's range ends on code 0 or 31, and rail is raised.

## Testbench

`benches/logic/cal_ctrl_tb.sv` runs in Verilator (`--binary --timing`) with the product's
LOCK_WAIT and SETTLE. It holds cal_ctrl and, in parallel, the co-simulation wrapper, and a model of
the pump and comparator:

- The pump's own imbalance (Iup − Idn at code 16) is set in tenths of an LSB, and each code adds
  one LSB of up current.
- Ccal integrates (code − 16 + imbalance) while cal is high, less half an LSB while half is high,
  and is cleared while pre is high.
- The comparator latches "charge above zero" on the rising edge of cmp_clk and holds it.

Charge is kept in integers (tenths of an LSB times ps), so that a half-LSB tie lands on exactly
zero. Each case resets the block, releases rstn in the middle of a high phase and runs the
calibration to ready. The cases are every imbalance from −20 to +20 LSB in steps of 0.1 LSB (401
cases, which cover every code, every half-LSB tie and both rails), and −100 and +100 LSB. The
expected code is the balance (16 − imbalance) rounded half up and limited to 0 to 31.

| Check | Fails when |
|---|---|
| rounding | the final trim differs from the expected code |
| rail | rail at ready differs from (trim is 0 or 31) |
| early_rail | rail is high before ready |
| after_ready | trim, rail, ready or hold moves in the 8 cycles after ready |
| output_edge | any output but cmp_clk changes other than on a falling edge, with rstn high |
| cmp_clk_edge | cmp_clk changes other than on a rising edge |
| cmp_clk_delay | cmp_clk rises other than half a cycle after cal falls |
| cmp_clk_width, cmp_clk_hold | cmp_clk is high for other than one cycle, or rises with hold low |
| cal_cmp_clk_overlap | cal rises while cmp_clk is high |
| window_width, window_trim | cal is high for other than four cycles, or trim changes while it is |
| half_unit | half differs from cal |
| precharge_width, precharge_overlap | pre is high for other than one cycle, or together with cal |
| hold_missing | pre, cal or half is high with hold low |
| lock_wait | hold rises on other than the LOCK_WAIT-th falling edge after release |
| hold_width | hold is high for other than 30 cycles |
| settle | ready rises other than SETTLE cycles after hold falls |
| step_count | the search has other than five precharges, windows, half pulses and comparisons |
| reset_values | in reset, trim is not 16 or any other output is high |
| no_ready | ready does not rise within 214 cycles of release |
| wrapper | the wrapper's output vector differs from the block's outputs |

Every failure is counted, and the first three of each check are printed with their case.

## Reset test

`benches/logic/cal_ctrl_reset_tb.sv` runs the co-simulation wrapper in Icarus Verilog
(`iverilog -g2012`), so that an output bit that the wrapper leaves unconnected shows as z. It
fails on any unknown or floating output bit:

- on every output change and a quarter cycle after every clock edge, from the first reset on
- after rstn falls with the clock stopped, where the outputs must also hold their reset values
- in reset with the clock running, after ready, and in the middle of the search

The comparator model drives cmp unknown except while cmp_clk is high, so that an output computed
from cmp outside the decision turns unknown. Icarus takes the else branch of an if on an unknown
value, so a condition on cmp outside the decision is not caught this way. Both calibrations must
also reach ready with the expected code.

## Physical flow

`flow/run_flow.sh` takes the block through the stock OpenROAD-flow-scripts flow of the PDK
(platform sky130hd), with `flow/cal_ctrl/config.mk` and `flow/cal_ctrl/constraint.sdc`. ORFS
runs inside the bench's own folder under `build/`. The flow is set up as follows:

- CORNERS = slow fast, with the PDK's ss Liberty at 100 C and 1.60 V and its ff Liberty at
  −40 C and 1.95 V, the nearest that it has to the slow and fast ends of 1.62 to 1.98 V and
  −40 to 85 C
- HOLD_SLACK_MARGIN = 0.05 ns, core utilisation 20 % (an 88 um square die) and placement
  density 0.45
- clock ref on clk, 83.333 ns, with a 5 % derate (set_timing_derate, 0.95 early and 1.05 late)
- cmp arrives 25 ns after the rising edge (20 ns of comparator decision and the boundary
  buffers) and is read on the falling edge
- every output must settle 10 ns before the next rising edge, and drives 10 fF
- rstn is a false path. It is released with no relation to the reference, and at the first
  falling edge after release only count[0] can change, so a late release costs one cycle of the
  wait.

After the flow, `flow/report.tcl` reads the routed database with both Liberty corners, the same
SDC and the flow's OpenRCX parasitics. It prints the detailed router's remaining DRC violations,
the markers of the PDK's KLayout DRC deck on the final GDS (the flow's `make drc`), the antenna
violations of check_antennas and the signal nets with no wire. The slack at each
corner is the worse of its setup and hold slack.

## Results

The logic figures are from RTL simulation, run by
`signoff sim signoff/sitclk.toml logic --corner tt --out build/logic-work/logic4`. The flow figures
are from the routed layout with the flow's OpenRCX extraction, run by
`signoff sim signoff/sitclk.toml flow --corner tt --out build/logic-work/flow3`. The CI run of
commit e89d55c gave the same figures (flow 195 CPU seconds, logic 20).

| Figure | Value | Limit |
|---|---|---|
| failures (testbench and reset test) | 0 | at most 0 |
| violations (router DRC, KLayout DRC, antenna, unrouted) | 0 (0, 0, 0, 0) | at most 0 |
| slack_slow_ns | 0.769 (setup 15.660, hold 0.769) | at least 0 |
| slack_fast_ns | 0.244 (setup 16.432, hold 0.244) | at least 0 |

The worst setup path at both corners runs from cmp to a trim register, and the worst hold path
is the ready register's own loop. The routed block holds 164 cells besides taps and fillers, 13
of them delay cells that the flow added for hold, and the flow reports 1,798 um² of cell area.
The two benches together took 187 CPU seconds (18 for the logic, 170 for the flow). The flow's
LVS target (`make lvs`) was not run, because it is known to fail as installed here.

## Planted fault

`tests/faults/cal_half_unit_off.patch` writes half low instead of high where the window opens,
so the half-LSB unit never conducts and the search truncates. On a patched copy the testbench
reported 16,678 failures: 155 of rounding (every case in which rounding and truncation give
different codes), 16,120 of half_unit and 403 of step_count. It is listed as a fault of
row logic_failures.
