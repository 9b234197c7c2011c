# cal_ctrl

cal_ctrl raises the loop's lock flag and sets the 5-bit trim of the charge pump's up source
once, at start-up, by successive approximation. The trim search starts when the loop locks, or
after a fixed wait if it does not. The block runs on the 12 MHz reference, and every output but
cmp_clk changes on the falling edge, half a cycle away from the phase detector's pulses (the
design review, DR8). The one exception is lock, which is also cleared asynchronously when the
reference is lost. The block is `rtl/cal_ctrl.sv`. In the loop it is co-simulated by ngspice
through d_cosim and Verilator, by way of the wrapper `rtl/cal_ctrl_cosim.v`, which packs the
ports into one input and one output vector.

## Ports and parameters

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 12 MHz reference |
| rstn | in | 1 | asynchronous reset, active low, driven by the IP's en pin |
| cmp | in | 1 | comparator output, high when vcap is above dum (too much up current) |
| slip | in | 1 | from the phase detector, high when the last cycle's phase error exceeded tau (about 3 ns), stable at the falling edge |
| div_late | in | 1 | the divider output delayed by tau (2 to 5 ns over corners) |
| trim | out | 5 | DAC code, 16 in reset |
| hold | out | 1 | holds the filter and blanks the phase detector's pulses during the search |
| pre | out | 1 | precharges Ccal from dum |
| cal | out | 1 | steers both sources into Ccal |
| half | out | 1 | switches the half-LSB down unit into Ccal |
| cmp_clk | out | 1 | clocks the comparator, changes on the rising edge |
| ready | out | 1 | calibration done |
| rail | out | 1 | the final code is 0 or 31, valid with ready |
| lock | out | 1 | the loop is locked |

The wrapper's input vector is {ref, rstn, cmp, slip, div_late} and its output vector is
{trim, hold, pre, cal, half, cmp_clk, ready, rail, lock}, most significant bit first.

| Parameter | Product value | Meaning |
|---|---|---|
| LOCK_WAIT | 128 | reference cycles from reset release to the start of the search if lock has not risen |
| SETTLE | 12 | reference cycles from the release of hold to ready |
| QUIET | 32 | consecutive quiet reference cycles that raise lock |

The cal bench co-simulates a short build (LOCK_WAIT = 24, SETTLE = 4) with slip tied high and
div_late tied low, because it holds vctrl itself. lock never rises there and the search starts
at the time-out. The testbench below runs the product values only, so the short build is not
checked by it.

## Registers

| Register | Width | Clock | Contents |
|---|---|---|---|
| state | 2 | clk falling | WAIT, SEARCH, SETTLING, DONE |
| count | 8 | clk falling | cycles of the wait and of the settle |
| bit_index | 3 | clk falling | trim bit under test, 4 down to 0 |
| phase | 3 | clk falling | cycle within one bit, 0 to 5 |
| quiet | 5 | clk falling | consecutive quiet cycles, held at 31 in lock |
| lock | 1 | clk falling | the lock flag |
| cmp_clk | 1 | clk rising | the comparator clock |
| ref_toggle | 1 | clk rising | inverts on every rising reference edge |
| ref_seen | 1 | div_late rising | ref_toggle at the last div_late edge |
| lost | 1 | div_late rising | no reference edge between the last two div_late edges |

Every register is cleared by rstn. quiet and lock are also cleared by lost.

## Sequence

After rstn rises the block counts quiet cycles and the wait side by side. The search starts on
the falling edge that raises lock, or on the LOCK_WAIT-th falling edge if lock has not risen by
then. hold rises and the search starts with trim at 16. Each bit takes six cycles:

| Phase | Outputs | What happens |
|---|---|---|
| 0 | pre | Ccal is precharged to dum |
| 1 to 4 | cal, half | both sources and the half-LSB down unit charge Ccal for four cycles |
| 5 | cmp_clk from the middle of the cycle | the comparator decides, and cmp is read at the cycle's falling edge |

When cmp is high the bit under test is cleared, and the next bit is set with the next precharge.
cmp_clk rises half a cycle after cal falls and stays high over the falling edge that reads cmp.
After bit 0 hold falls, and ready rises SETTLE cycles later, with rail set when the code is 0 or 31.

| Event | Falling edges after release, locked from the start | At the time-out | Time after release (us, within one cycle) |
|---|---|---|---|
| hold rises, search starts | 32, with lock | 128 | 2.7 or 10.7 |
| hold falls | 62 | 158 | 5.2 or 13.2 |
| ready and rail | 74 | 170 | 6.2 or 14.2 |

The window charges Ccal with Iup − Idn − LSB/2, so the comparator reports too much up current
when the code is more than half an LSB above the balance. The search therefore rounds the balance
to the nearest code, and a balance exactly half-way between two codes ends on the higher code.
A balance outside the DAC's range ends on code 0 or 31, and rail is raised.

Once the search has started, lock no longer acts on the sequence. The loop is open while hold is
high, so lock may fall during the search, and the search, trim and ready go on unchanged.

## Lock detector

A cycle is quiet when slip is low at its falling edge. We count quiet cycles on the falling
edge and raise lock on the QUIET-th in a row:

- slip high at a falling edge clears the count and lock on that edge
- after a slip, lock rises again on the 32nd quiet falling edge
- the count stays at 31 while lock is high

Nothing clocked by the reference can act when the reference stops, so its loss is found in the
div_late domain:

- ref_toggle inverts on every rising reference edge.
- On every rising div_late edge ref_seen takes ref_toggle, and lost is set when ref_toggle
  equals the ref_seen of the previous edge, that is when two div_late edges passed with no
  reference edge between them.
- lost clears quiet and lock asynchronously, through rstn AND NOT lost. lost is a flop output
  and rstn also clears lost, so the clear cannot glitch.

In lock div_late rises tau after ref, so each reference edge comes before its div_late edge and
lost stays low. A detector on div itself would trip in lock, because div's edges land on either
side of ref's, about 20 ps away, from one cycle to the next. When the reference stops, lost rises and lock
falls on the second div_late edge after the last rising reference edge, one period and tau after
it. The count is held cleared while the reference is missing. lost falls on the first div_late
edge after the reference returns, and lock rises on the 32nd quiet falling edge after that.

The toggle must reach the lost and ref_seen flops before the div_late edge that follows its
reference edge, within tau less the clock skew. The flow times this path against a div_late
edge 1.9 ns after ref (the shortest tau less the phase wander). Out of lock a div_late edge can
sample the toggle as it changes, but only when div is ahead of ref by about tau, where the cycle slips
anyway.

## Testbench

`benches/logic/cal_ctrl_tb.sv` runs in Verilator (`--binary --timing`) with the product's
parameters. It holds cal_ctrl and, in parallel, the co-simulation wrapper, a model of the pump and
comparator, and a model of the phase detector's lock outputs:

- The pump's own imbalance (Iup − Idn at code 16) is set in tenths of an LSB, and each code adds
  one LSB of up current.
- Ccal integrates (code − 16 + imbalance) while cal is high, less half an LSB while half is high,
  and is cleared while pre is high.
- The comparator latches "charge above zero" on the rising edge of cmp_clk and holds it.
- The bench sets a phase error of div behind ref. In lock it is 0 with 20 ps added and
  subtracted on alternate cycles. div_late rises 3 ns plus the error after each rising
  reference edge, and keeps running when the reference stops.
- slip is set 3 ns after each rising edge, high when the error is 3 ns or more or the reference
  is missing.

Charge is kept in integers (tenths of an LSB times ps), so that a half-LSB tie lands on exactly
zero. Each case resets the block, releases rstn in the middle of a high phase and runs the
calibration to ready. The expected code is the balance (16 − imbalance) rounded half up and
limited to 0 to 31. The cases are:

- in lock, every imbalance from −20 to +20 LSB in steps of 0.1 LSB (401 cases, which cover every
  code, every half-LSB tie and both rails), and −100 and +100 LSB
- with a 10 ns error, so that every cycle slips and the search starts at the time-out, −20 to
  +20 LSB in steps of 1 LSB (41 cases)
- in lock with one slipped cycle in the search, once for each of its 30 cycles (30 cases)
- one calibration in lock, followed by 200 cycles in lock, 10 periods with the reference stopped
  and its return

| Check | Fails when |
|---|---|
| rounding | the final trim differs from the expected code |
| rail | rail at ready differs from (trim is 0 or 31) |
| early_rail | rail is high before ready |
| after_ready | trim, rail, ready or hold moves in the 8 cycles after ready |
| output_edge | any output but cmp_clk and lock changes other than on a falling edge, with rstn high |
| cmp_clk_edge | cmp_clk changes other than on a rising edge |
| cmp_clk_delay | cmp_clk rises other than half a cycle after cal falls |
| cmp_clk_width, cmp_clk_hold | cmp_clk is high for other than one cycle, or rises with hold low |
| cal_cmp_clk_overlap | cal rises while cmp_clk is high |
| window_width, window_trim | cal is high for other than four cycles, or trim changes while it is |
| half_unit | half differs from cal |
| precharge_width, precharge_overlap | pre is high for other than one cycle, or together with cal |
| hold_missing | pre, cal or half is high with hold low |
| lock_start | in lock, hold and lock do not rise together on the QUIET-th falling edge after release |
| lock_wait | with every cycle slipping, hold rises on other than the LOCK_WAIT-th falling edge, or with lock high |
| hold_width | hold is high for other than 30 cycles |
| settle | ready rises other than SETTLE cycles after hold falls |
| step_count | the search has other than five precharges, windows, half pulses and comparisons |
| lock_rise | lock rises other than on a falling edge that ends exactly QUIET quiet cycles |
| lock_slip | lock is high after a falling edge at which slip is high |
| lock_drop | lock falls other than on a slipped falling edge, or on a div_late edge with the reference stopped |
| slip_search | with a slipped cycle in the search, lock does not fall after hold rises, or ready rises on other than falling edge QUIET + 30 + SETTLE |
| lock_held | lock is low at any of the 200 falling edges in lock after ready |
| lock_loss | lock is still high with the reference stopped, or fell earlier than one period or later than one period, tau and 1 ns after the last rising edge |
| lock_return | lock rises on other than the QUIET-th falling edge after the reference returns |
| loss_outputs | trim, hold, ready or rail differs after the reference's loss and return |
| reset_values | in reset, trim is not 16 or any other output is high |
| no_ready | ready does not rise within LOCK_WAIT + 30 + SETTLE + 20 cycles of release |
| wrapper | the wrapper's output vector differs from the block's outputs |

Every failure is counted, and the first three of each check are printed with their case.

## Reset test

`benches/logic/cal_ctrl_reset_tb.sv` runs the co-simulation wrapper in Icarus Verilog
(`iverilog -g2012`), so that an output bit that the wrapper leaves unconnected shows as z. It
fails on any unknown or floating output bit, lock included:

- on every output change and a quarter cycle after every clock edge, from the first reset on
- after rstn falls with the clock stopped, where the outputs must also hold their reset values
- in reset with the clock running, after ready, and in the middle of the search

The loop is quiet in this test and div_late is the clock delayed by 3 ns. The comparator model
drives cmp unknown except while cmp_clk is high, and slip is unknown for 3 ns after each rising
edge, so that an output computed from either outside its valid time turns unknown. Icarus takes
the else branch of an if on an unknown value, so a condition on cmp or slip is not caught this
way. Both calibrations must also reach ready with the expected code.

## Physical flow

`flow/run_flow.sh` takes the block through the stock OpenROAD-flow-scripts flow of the PDK
(platform sky130hd), with `flow/cal_ctrl/config.mk` and `flow/cal_ctrl/constraint.sdc`. ORFS
runs inside the bench's own folder under `build/`. The flow is set up as follows:

- CORNERS = slow fast, with the PDK's ss Liberty at 100 C and 1.60 V and its ff Liberty at
  −40 C and 1.95 V, the nearest that it has to the slow and fast ends of 1.62 to 1.98 V and
  −40 to 85 C
- HOLD_SLACK_MARGIN = 0.05 ns, core utilisation 20 % and placement density 0.45
- clock ref on clk, 83.333 ns, with a 5 % derate (set_timing_derate, 0.95 early and 1.05 late)
- clock div_late on div_late, 83.333 ns, with its rising edge 1.9 ns after ref's, so that the
  path from ref_toggle to the loss flops is timed as in lock
- paths from div_late to ref are false. lost is the only one, it clears quiet and lock
  asynchronously, and its release after the reference returns can come near a falling edge,
  which delays the quiet count by one cycle at most.
- cmp arrives 25 ns after the rising edge (20 ns of comparator decision and the boundary
  buffers) and is read on the falling edge
- slip arrives 10 ns after the rising edge (tau of at most 5 ns and the phase detector's flops)
  and is read on the falling edge
- every output must settle 10 ns before the next rising edge, and drives 10 fF
- rstn is a false path. It is released with no relation to the reference, and at the first
  edges after release only single bits can change (count[0], quiet[0], ref_toggle and the loss
  flops), so a late release delays the time-out or lock by two cycles at most.

After the flow, `flow/report.tcl` reads the routed database with both Liberty corners, the same
SDC and the flow's OpenRCX parasitics. It prints the detailed router's remaining DRC violations,
the markers of the PDK's KLayout DRC deck on the final GDS (the flow's `make drc`), the antenna
violations of check_antennas and the signal nets with no wire. The slack at each
corner is the worse of its setup and hold slack.

## Results

The logic figures are from RTL simulation, run by
`signoff sim signoff/sitclk.toml logic --out build/logic-own/signoff`. The flow figures are from
the routed layout with the flow's OpenRCX extraction, run by
`signoff sim signoff/sitclk.toml flow --out build/flow-own/signoff`.

| Figure | Value | Limit |
|---|---|---|
| failures (testbench and reset test) | 0 | at most 0 |
| violations (router DRC, KLayout DRC, antenna, unrouted) | 0 (0, 0, 0, 0) | at most 0 |
| slack_slow_ns | 0.287 (setup 0.287, hold 0.788) | at least 0 |
| slack_fast_ns | 0.251 (setup 1.387, hold 0.251) | at least 0 |

The worst setup path at both corners runs from ref_toggle to lost, against the div_late edge
1.9 ns after ref. Within ref the worst setup path runs from cmp to a trim register, with 15.2 ns
of slack at the slow corner. The worst hold path is the ready register's own loop at the slow
corner and the loop of quiet[0] at the fast corner. The routed block holds 191 cells besides taps
and fillers, 19 of them buffers that the flow added in timing repair, and the flow reports
2,292 um² of design area. The flow took 157 CPU seconds and the logic benches 16. The flow's LVS
target (`make lvs`) was not run, because it is known to fail as installed here.

## Planted fault

`tests/faults/cal_half_unit_off.patch` writes half low instead of high where the window opens,
so the half-LSB unit never conducts and the search truncates. On a patched copy the testbench
reported 19,643 failures: 168 of rounding (every case in which rounding and truncation give
different codes), 19,000 of half_unit and 475 of step_count. It is listed as a fault of
row logic_failures.
