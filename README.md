# sitclk

sitclk is a 96 MHz clock generator IP for a microcontroller, on SKY130 1.8 V devices. It is an
integer-N charge-pump PLL (N = 8) with a five-stage current-starved ring VCO, locked to a 12 MHz
crystal reference. Its charge pump trims its own up/down balance at start-up: after lock the loop
filter is held, both pump sources steer into a small capacitor for a fixed window, a StrongARM
comparator judges the sign of the result, and a successive-approximation search in `cal_ctrl`
sets a 5-bit trim DAC on the up source. The pump core (cp_core) is drawn in Magic from the kit's
device generators and its extraction replaces its schematic in every bench. The other blocks are
simulated as schematics. A Python loop model takes its parameters from block runs at each corner
and gives the spur, phase margin and jitter, and cal_ctrl has its own testbench, reset test and
stock OpenROAD flow.

```
 ref ─► buf ─┬──────────► PFD ── up,dn ──► CP CORE ── vctrl ──┬──► VCO ── clk ──┬─► buf ─► clk_out
             │             ▲               three legs a source │                 │
             │             │ div           5 b trim DAC on up  │                 │
             │             └──── ÷8 (hd cells) ◄───────────────│─────────────────┘
             │                              │ vcap, dum    LOOP FILTER (rst discharges)
             │                              ▼
             │                     StrongARM comparator
             │                              │
             └──► cal_ctrl (SystemVerilog, d_cosim) ──► trim[4:0] hold pre cal half cmp_clk ready rail
```

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 10 uA sourced into the pin from the supply; the only bias |
| ref | input | 12 MHz reference |
| rstn | input | active-low reset; holds the PFD, divider and cal_ctrl and discharges the filter |
| clk_out | output | 96 MHz |
| ready | output | calibration done |
| rail | output | the trim ended at code 0 or 31 |

## Results

Figures from the CI run of commit e89d55c (`.ci/run` on a fresh clone, which runs `signoff run` on
`signoff/sitclk.toml` and `signoff/cp_core.toml`). Both end SIGNOFF PASS. cp_core is drawn, and
every bench simulates its merged extraction (marked extracted). Every other block is its
schematic. The model rows come from the loop model, whose parameters the model bench measures at
each corner on the extracted core and the schematic VCO and filter. The logic rows come from RTL
simulation and the flow rows from cal_ctrl's routed layout.

| Row | Limit | Worst | Where | Range over runs | Status |
|---|---|---|---|---|---|
| lock_typical: lock from a discharged filter, tt | at most 10 us | 5.59 us | tt | | met, extracted cp_core |
| lock_us: lock from a discharged filter | at most 10 us | 6.84 us | ss_cold | 4.50 to 6.84 | met, extracted cp_core |
| freq_error_pct: output error over 8 reference cycles after ready | at most 0.05 % | 0.0103 % | ss_cold | 0.0056 to 0.0103 | met, extracted cp_core |
| spo_ps: static phase offset after ready | at most 50 ps | 34.9 ps | ss_cold | 15.9 to 34.9 | met, extracted cp_core |
| idd_ma: supply current, bias excluded | at most 0.9 mA | 0.190 mA | tt | | met, extracted cp_core |
| vco_v96: control voltage for 96 MHz | 0.6 to 1.1 V | 0.966 V | ss_cold | 0.780 to 0.966 | met, schematic |
| buffer_pm: replica buffer phase margin | at least 60 deg | 86.6 deg | ff_hot | 86.6 to 88.6 | met, extracted |
| mismatch_pct: after calibration, 0.6 to 1.1 V, 8 seeds, vcal 0.6/0.85/1.1 V | at most 2 % | 1.71 % | tt, vcal 0.6, seed 7 | 0.14 to 1.71 | met, extracted |
| mismatch_before_pct: the same, trim at mid-scale | reported | 3.32 % | ff_hot, vcal 0.6, seed 7 | 0.09 to 3.32 | extracted |
| mismatch_stretch | at most 1 % (stretch) | 1.71 % | tt, vcal 0.6, seed 7 | 25 of 72 runs over | missed, stretch |
| spur_dbc: reference spur after calibration | at most -50 dBc | -102.2 dBc | tt | -108.6 to -102.2 | met, model (extracted cp_core) |
| spur_stretch | at most -60 dBc (stretch) | -102.2 dBc | tt | | met, model |
| pm_deg: phase margin of the sampled loop | at least 50 deg | 56.2 deg | ff_hot | 56.2 to 57.3 | met, model |
| jitter_ps: period jitter, rms, an estimate from .noise | at most 20 ps | 16.3 ps | ff_hot | 7.1 to 16.3 | met, model (estimate) |
| ripple_agreement: 12 MHz ripple, model against transistors, code 0 | within 3 dB | 0.49 dB | ff_hot | 0.22 to 0.49 | met, model and extracted cp_core |
| logic_failures: cal_ctrl's testbench and reset test | 0 | 0 | | | met, RTL |
| flow_violations: routing, DRC, antenna, unrouted | 0 | 0 | | | met, routed layout |
| flow_slack_slow: worst slack, slow Liberty, 5 % derate | at least 0 ns | 0.769 ns (hold) | | | met, routed layout |
| flow_slack_fast: worst slack, fast Liberty, 5 % derate | at least 0 ns | 0.244 ns (hold) | | | met, routed layout |
| core_area: cp_core | reported | 39,896 um2 | | | extracted layout |
| ripple_difference (project): the same on the code 0 minus code 31 phasor | within 3 dB | 0.11 dB | tt | 0.06 to 0.11 | met, model and extracted cp_core |
| precharge_ss_cold (project): vcap - dum after precharge, 8 seeds | at most 8 mV | 0.63 mV | ss_cold, vcal 0.85 | 0.07 to 0.63 | met, extracted |
| cmp_offset (project): comparator offset at 0.6, 0.85, 1.1 V, 8 seeds | at most 8 mV | 6.74 mV | tt, seed 8 | 1.74 to 6.74 | met, schematic |
| startup_icp (project): Icp error 2 us after a 1 us supply ramp | at most 10 % | 1.10 % | ss_cold | 0.41 to 1.10 | met, extracted |
| startup_ring (project): ring at control 0 V after the same ramp | at least 10 MHz | 29.4 MHz | ss_cold | 29.4 to 47.7 | met, schematic |
| vco_divides_at_fmax (project) | 1 | 1 | every corner | | met, schematic |
| vco_v96_supply (project): V96 at 1.62 and 1.98 V on every corner | 0.6 to 1.1 V | 0.730 V | ff_hot, 1.62 V | 0.730 to 0.966 | met, schematic |
| pfd_reset (project): reset pulse width | 0.5 to 1.5 ns | 0.656 ns | ff_hot | 0.656 to 1.19 | met, schematic |
| icp_up, icp_dn (cp_core.toml): Icp at 0.85 V, code 16 | 47.5 to 52.5 uA | 49.75 uA (dn, ff_hot) | | | met, extracted |

The pll bench at each corner, from the same run. The spread is the rms of the per-cycle phase
error over the 45 cycles after ready, and its standard error is given beside the offset. The
phase step is the rms change from one cycle to the next, which is the integrator's error (a tight
run at tt gives 0.93 ps, as the note on the pll bench's accuracy records). Neither is jitter.

| Corner | Lock (us) | Trim, start to end | vctrl at lock (V) | Offset (ps) | Spread, standard error (ps) | Phase step (ps) | Error after ready (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 5.59 | 16 to 17 | 0.826 | +15.9 | 10.0, 1.6 | 13.8 | 0.0056 | 2124 |
| ss_cold | 6.84 | 16 to 19 | 0.967 | -34.9 | 22.6, 3.9 | 29.7 | 0.0103 | 2002 |
| ff_hot | 4.50 | 16 to 16 | 0.781 | -18.6 | 9.5, 1.6 | 12.6 | 0.0062 | 2085 |

A tight run at ss_cold (reltol 1e-4, 100 ps ceiling, extracted core) gives an offset of 39.1 ps,
4.2 ps more than CI reads, with the same lock time within 0.09 us and the same trim (the note on
the pll bench's accuracy). No tight run has been made at ff_hot.

The model bench at each corner, from the same run. It measures every parameter itself: Icp, the
mismatch against vctrl at the code that its own trim search gives (a DC search with the
comparator's offset neglected), the switching charge and lead gains of a pfd-driven pulse pair,
Kvco and V96, and the filter as built. The margin is taken from the DC Icp and from the measured
lead gains, and the lower is judged. The jitter is an estimate from .noise. Its ring part comes
from the impulse sensitivity function (charge impulses injected over the cycle in a transient of
the VCO) with each ring device's noise from .noise at 64 points of the cycle, and its control
part from the noise of both bias nodes, ni and nb, with their cross-spectrum, each weighted by its
own frequency sensitivity (the note on the jitter check). The ripple runs hold pfd, the extracted
cp_core and loop_filter at codes 0 and 31 and at the searched code. Each code is run at its own
balancing phase offset: a short run at the model's offset reads the net charge from both filter
plates, the measured lead gain turns it into an offset step, a second short run refines it, and
a third run at the null of the two reads the ripple at reltol 1e-6 (the note on the ripple run's
accuracy). What net charge remains is taken out with the filter's impedance, and that correction
is held under 0.3 dB.

@@MODEL_TABLE@@

Four planted faults were caught in the same run: the shortened PFD reset
(`tests/faults/pfd_short_reset.patch`) by the pfd_reset row, the filter's zero resistor drawn a
tenth of its length (`tests/faults/filter_short_zero_resistor.patch`) by the margin_pm row of the
short `margin` bench, the half-LSB unit left off so that the search truncates
(`tests/faults/cal_half_unit_off.patch`) by logic_failures, and a DAC finger wired to the wrong net
(`tests/faults/dac_lsb_wrong_net.patch`) by LVS in `signoff/cp_core.toml`.

CPU time, as `.ci/run` printed it: pll 2002 to 2124 s a corner, against a budget of 20 minutes;
cal 2272 s over its 72 runs; model 338 to 360 s a corner; flow 195 s; logic 20 s. Benches took
173 CPU-minutes in all, both sign-off runs 200 CPU-minutes with the faults' reruns, and the
sign-off 48 minutes on 8 cores, against 100 CPU-minutes and 30 minutes. The budget is missed and
stands in `signoff/pending` (Design failures, Whole loop).

## Stability and start-up

| Item | Where it is shown |
|---|---|
| replica buffer, a feedback amplifier | row buffer_pm: loop gain of the follower with its load, from an ac probe between dum and fb (`buffer` bench) |
| the loop, a feedback system | locked rows lock_typical and lock_us (the whole loop in transistors locks from a discharged filter at every corner); row pm_deg, the sampled loop's phase margin from the loop model with Icp, Kvco and the filter measured at each corner (`model` bench) |
| pump bias start-up | project row startup_icp: both sources within 10 % of 50 uA 2 us after the supply ramps from 0 in 1 us (`startup_cp` bench) |
| ring start-up | project row startup_ring: the ring runs at control 0 V 2 us after the same ramp (`startup_vco` bench) |

No block is self-biased. The pump takes its bias from ibias, the comparator is clocked and needs
none, and the VCO's current comes from its control voltage and a bleed resistor.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the top level `sitclk.sp` |
| `layout/` | the Magic script that draws cp_core from the kit's device generators |
| `rtl/` | `cal_ctrl.sv` and its co-simulation wrapper |
| `model/` | the loop model (`loop.py`): filter, sampled loop gain, ripple, spur and jitter |
| `benches/` | ngspice decks, one a bench, the measurement code they call, the command benches (`loop_model.py` for the model, `margin.py`, `charge.py`, `drift.py`) with the block, noise and ripple runs they share, the jitter check's configuration, and cal_ctrl's own testbenches (`logic/`) |
| `flow/` | cal_ctrl's configuration and constraints for the stock OpenROAD flow, and the script that runs it |
| `signoff/` | the sign-off configurations (`sitclk.toml`, and `cp_core.toml` for the drawn core), the locked limits and the pending list |
| `corners/` | the crossed-corner configuration, run by `make crossed` outside CI |
| `scripts/` | the merge of the extracted core's fingers, the accuracy comparisons of the pll bench and of the ripple run, the comparison of one trim code's mismatch readings at two calibration voltages, and the CPU-time summary of a sign-off run |
| `doc/` | datasheet and its plot scripts, cal_ctrl, layout, crossed corners, mismatch readings, pll and ripple accuracy, jitter check, design review, design failures |
| `tests/` | tests of the model, the measurement code and scripts, and the planted faults (`tests/faults/`); the tests make their own signals, so no input files are kept |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator (through `ngspice vlnggen`, and
for cal_ctrl's testbench), Icarus Verilog for the reset test, Yosys and OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME` for cal_ctrl's flow, Magic, netgen and KLayout for the
layout, Python 3 with numpy, scipy and matplotlib, and the sign-off command `signoff`,
which judges every bench against the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, with its reason. The kit is sky130A under `$PDK_ROOT`.

## Use

From a fresh clone:

```
make lock             # builds cal_ctrl and the extracted core, runs the whole loop at tt
make test             # builds cal_ctrl and runs the tests of the model, the measurement code and scripts
make extract          # draws cp_core, extracts it through signoff and merges its fingers
make crossed          # the block benches at the crossed corners (about 7 minutes on 2 cores)
make -j2 crossed-loop # the whole loop on the ss, -40 C die at 1.98 V and the ff, 85 C die at 1.62 V
make cal-windows      # one trim code read at vcal 0.6 and 1.1 V, with device bypass on and off
make jitter-check     # the jitter estimate against a seeded transient-noise run of the VCO at tt
make -j2 pll-accuracy # the pll bench at tt at CI's options and at tight ones, side by side
make -j2 ripple-accuracy # the model bench at tt at reltol 1e-6 and with its tolerances halved
make logic            # cal_ctrl's self-checking bench (Verilator) and reset test (Icarus)
make flow             # cal_ctrl through the stock OpenROAD flow, slow and fast Liberty
make plots RUN=build/signoff/sitclk   # the datasheet's plots from a sign-off run's folder
```

`make lock` prints nothing until its run ends, which takes about 35 CPU-minutes on the extracted
core. `make signoff` runs the whole
sign-off of the loop (`signoff run signoff/sitclk.toml`). CI runs `.ci/run`, which builds
everything, runs `make test`, and then `signoff run` on each configuration in `signoff/`.
