# sitclk

sitclk is a 96 MHz clock generator IP for a microcontroller, on SKY130 1.8 V devices. It is an
integer-N charge-pump PLL (N = 8) with a five-stage current-starved ring VCO, locked to a 12 MHz
crystal reference. Its charge pump trims its own up/down balance at start-up: after lock the loop
filter is held, both pump sources steer into a small capacitor for a fixed window, a StrongARM
comparator judges the sign of the result, and a successive-approximation search in `cal_ctrl`
sets a 5-bit trim DAC on the up source. A lock detector in the PFD raises a lock flag after 32
quiet reference cycles, which starts the search and tells the microcontroller when the clock may
be used, and an enable pin powers the whole IP down. The pump core (cp_core), the VCO and the
comparator are drawn in Magic from the kit's device generators, and their extractions replace
their schematics in every bench. The PFD, the divider and the loop filter are simulated as
schematics. A Python loop model takes its parameters from block runs at each corner
and gives the spur, phase margin and jitter, and cal_ctrl has its own testbench, reset test and
stock OpenROAD flow.

```
 ref ─► and (en) ─┬────────► PFD ── up,dn ──► CP CORE ── vctrl ──┬──► VCO ── clk ──┬─► buf ─► clk_out
                  │           ▲   lock       three legs a source  │    (en)         │
                  │           │   detector   5 b trim DAC on up   │                 │
                  │           │ div   │ slip, div_late            │                 │
                  │           └────── │ ─── ÷8 (hd cells) ◄──────── │ ────────────────┘
                  │                   │            │ vcap, dum  LOOP FILTER (discharged while en is low)
                  │                   │            ▼
                  │                   │   StrongARM comparator
                  │                   ▼            │
                  └──► cal_ctrl (SystemVerilog, d_cosim) ──► trim[4:0] hold pre cal half cmp_clk lock ready rail
```

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 10 uA sourced into the pin from the supply; the only bias |
| ref | input | 12 MHz reference |
| en | input | enable. Low: every current of the IP off, the filter discharged, the logic in reset and ref gated off. Rising en starts a lock from the discharged filter |
| clk_out | output | 96 MHz |
| lock | output | high after 32 consecutive quiet reference cycles (phase error under about 3 ns); falls on a slipped cycle or when the reference stops, and rises again after 32 quiet cycles |
| ready | output | calibration done; stays high until en falls |
| rail | output | the trim ended at code 0 or 31 |

## Results

Figures from the CI run of commit 7d18b85 (`.ci/run` on a fresh clone with an empty HOME, which
runs `signoff run` on `signoff/sitclk.toml` and `signoff/cp_core.toml`). `cp_core.toml` ends
SIGNOFF PASS. `sitclk.toml` ends SIGNOFF OPEN, with 41 of its 43 rows met and two project rows of
the model at the searched code at tt missed and listed in `signoff/pending` (below). Every row of
the specification is met. cp_core is drawn, and every bench simulates its merged extraction
(marked extracted). Every other block is its schematic. signoff labels every sitclk row "on the
schematic" because that configuration mixes extracted and schematic blocks, so the table says
each figure's source. The model rows come from the loop model, whose parameters the model bench
measures at each corner on the extracted core and the schematic VCO and filter. The logic rows
come from RTL simulation and the flow rows from cal_ctrl's routed layout.

| Row | Limit | Worst | Where | Range over runs | Status |
|---|---|---|---|---|---|
| lock_typical: lock from a discharged filter, tt | at most 10 us | 5.67 us | tt | | met, extracted cp_core |
| lock_us: lock from a discharged filter | at most 10 us | 6.92 us | ss_cold | 4.75 to 6.92 | met, extracted cp_core |
| freq_error_pct: output error over 8 reference cycles after ready | at most 0.05 % | 0.0088 % | ss_cold | 0.0037 to 0.0088 | met, extracted cp_core |
| spo_ps: static phase offset after ready | at most 50 ps | 8.9 ps | tt | 2.9 to 8.9 | met, extracted cp_core |
| idd_ma: supply current, bias excluded | at most 0.9 mA | 0.204 mA | tt | | met, extracted cp_core |
| vco_v96: control voltage for 96 MHz | 0.6 to 1.1 V | 0.968 V | ss_cold | 0.783 to 0.968 | met, schematic |
| buffer_pm: replica buffer phase margin | at least 60 deg | 86.5 deg | ff_hot | 86.5 to 88.5 | met, extracted |
| mismatch_pct: after calibration, 0.6 to 1.1 V, 8 seeds, vcal 0.6/0.85/1.1 V | at most 2 % | 0.564 % | ss_cold, vcal 0.85, seed 4 | 0.052 to 0.564 | met, extracted |
| mismatch_before_pct: the same, trim at mid-scale | reported | 2.56 % | ss_cold, vcal 1.1, seed 1 | 0.068 to 2.56 | extracted |
| mismatch_stretch | at most 1 % (stretch) | 0.564 % | ss_cold, vcal 0.85, seed 4 | all 72 runs under | met, stretch |
| spur_dbc: reference spur after calibration | at most -50 dBc | -88.5 dBc | ss_cold | -117.9 to -88.5 | met, model (extracted cp_core) |
| spur_stretch | at most -60 dBc (stretch) | -88.5 dBc | ss_cold | | met, model |
| pm_deg: phase margin of the sampled loop, lower of DC Icp and advance gains | at least 50 deg | 55.4 deg | ss_cold | 55.4 to 56.2 | met, model |
| jitter_ps: period jitter, rms, an estimate from .noise | at most 20 ps | 12.4 ps | tt | 11.1 to 12.4 | met, model (estimate, schematic VCO) |
| ripple_agreement: 12 MHz ripple, model against balanced transistor runs, code 0 | within 3 dB | 0.15 dB | ss_cold | 0.057 to 0.15 | met, model and extracted cp_core |
| logic_failures: cal_ctrl's testbench and reset test | 0 | 0 | | | met, RTL |
| flow_violations: routing, DRC, antenna, unrouted | 0 | 0 | | | met, routed layout |
| flow_slack_slow: worst slack, slow Liberty, 5 % derate | at least 0 ns | 0.287 ns (setup, ref to div_late) | | | met, routed layout |
| flow_slack_fast: worst slack, fast Liberty, 5 % derate | at least 0 ns | 0.251 ns (hold) | | | met, routed layout |
| core_area: cp_core | reported | 42,029 um2 | | | extracted layout |
| ripple_difference (project): the same on the code 0 minus code 31 phasor | within 3 dB | 0.13 dB | ss_cold | 0.062 to 0.13 | met, model and extracted cp_core |
| ripple_residual (project): change of the ripple when the remaining net charge is taken out | at most 0.3 dB | 0.34 dB | tt, searched code | 0.034 to 0.34 | missed at tt, pending |
| spur_trimmed_agreement (project): spur at the searched code, model against transistors | within 3 dB | 4.30 dB | tt | 0.11 to 4.30 | missed at tt, pending |
| margin_pm (project): pm_deg in the short margin bench | at least 50 deg | 55.4 deg | ss_cold | 55.4 to 56.2 | met, model |
| switching_charge (project): net charge of the second pfd-driven pair at V96, 1.62 and 1.98 V | at most 1.5 fC | 0.93 fC | tt, 1.98 V | -0.93 to +0.82 (signed) | met, extracted |
| pfd_skew (project): up rise minus dn rise, coincident ref and div, 1.62 and 1.98 V | at most 5 ps | 0.48 ps | tt, 1.62 V | -0.48 to +0.45 (signed) | met, extracted cp_core |
| precharge_ss_cold (project): vcap - dum after precharge, 8 seeds | at most 8 mV | 0.69 mV | ss_cold, vcal 0.85, seed 8 | 0.08 to 0.69 | met, extracted |
| cmp_offset (project): comparator offset at 0.6, 0.85, 1.1 V, 16 seeds | at most 8 mV | 6.74 mV | tt, seed 8 | 0.74 to 6.74 | met, schematic |
| comparator_decides, comparator_time (project): ±2 mV at 0.55, 0.85, 1.15 V | right, within 20 ns | right, 8.99 ns | ss_cold | 1.96 to 8.99 ns | met, schematic |
| filter_r, filter_c1, filter_c2 (project): values as built | within 20 % of 5.3 kOhm, 120 pF, 8 pF | 4.71 kOhm, 134.6 pF, 9.04 pF | ff_hot, ss_cold, ss_cold | | met, schematic |
| mismatch_drift (project, reported): trimmed mismatch from -40 to 85 C at a fixed code | reported | 0.62 % (1.24 LSB) | ss_cold | 0.31 to 0.62 | extracted |
| startup_icp (project): Icp error 2 us after a 1 us supply ramp | at most 10 % | 1.10 % | ss_cold | 0.48 to 1.10 | met, extracted |
| startup_ring (project): ring at control 0 V after the same ramp | at least 10 MHz | 29.1 MHz | ss_cold | 29.1 to 47.4 | met, schematic |
| vco_divides_at_fmax (project) | 1 | 1 | every corner | | met, schematic |
| vco_v96_supply (project): V96 at 1.62 and 1.98 V on every corner | 0.6 to 1.1 V | 0.733 V | ff_hot, 1.62 V | 0.733 to 0.968 | met, schematic |
| pfd_reset (project): reset pulse width | 0.5 to 1.5 ns | 0.630 ns | ff_hot | 0.630 to 1.157 | met, schematic |
| pfd_tau, pfd_slip (project): lock detector's delay, and slip on a 10 ns lag only | 2 to 5 ns, right | 2.40 ns, right | ff_hot | 2.40 to 4.20 ns | met, schematic |
| lock_flag_delay (project): lock flag after the 0.05 % point | at least 0 us | 0.96 us | ss_cold | 0.96 to 1.29 | met, extracted cp_core |
| ready_after_en (project) | at most 14 us | 11.38 us | ss_cold | 9.46 to 11.38 | met, extracted cp_core |
| lock_held (project): falls of lock between ready and the last reference edge | 0 | 0 | every corner | | met, extracted cp_core |
| lock_fall (project): lock's fall after the last reference edge, reference stopped | within 3 periods | 1.07 periods | ss_cold | 1.04 to 1.07 | met, extracted cp_core |
| spo_stderr (project): standard error of spo_ps over the 40-cycle tail | at most 5 ps | 3.60 ps | ss_cold | 1.61 to 3.60 | met, extracted cp_core |
| idd_off_typical, idd_off (project): supply current with en low, ref running | at most 1 uA at tt, 5 uA | 0.013 uA at tt, 1.70 uA | ff_hot | 0.001 to 1.70 | met, extracted cp_core |
| icp_up, icp_dn (cp_core.toml): Icp at 0.85 V, code 16 | 47.5 to 52.5 uA | 49.75 uA (dn, ff_hot) | | 49.75 to 50.45 | met, extracted |

The mismatch readings end 5 ns before each vctrl ramp and start 150 ns after each step (the note
on the mismatch readings). The seeded mismatch draws fall on cp_core's devices in extraction order,
and redrawing dn's input inverter renumbered 55 of the 101 merged devices, so each seed's sample
differs from the one in earlier releases. This is why the worst before calibration moved from 5.99
to 2.56 %.

The pll bench at each corner, from the same run. en rises at 0.1 us. The reference stops 40
reference cycles after ready, and the run ends four periods later. The offset is the mean phase
error over the 40 cycles after ready, with its rms spread and standard error beside it. The phase
step is the rms change from one cycle to the next, which is mostly the integrator's error (a tight
run at ss_cold gave 1.8 ps, the note on the pll bench's accuracy). Neither is jitter.

| Corner | Lock (us) | Lock flag (us) | Flag after the 0.05 % point (us) | Ready (us) | Trim, start to end | Offset (ps) | Spread, standard error (ps) | Phase step (ps) | Error after ready (%) | Lock falls after the last ref edge (periods) | Simulated (us) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.67 | 6.96 | 1.29 | 10.46 | 16 to 17 | +8.9 | 10.0, 1.6 | 14.8 | 0.0062 | 1.06 | 14.25 | 1425 |
| ss_cold | 6.92 | 7.88 | 0.96 | 11.38 | 16 to 19 | -2.9 | 16.6, 3.6 | 20.0 | 0.0088 | 1.07 | 15.17 | 1516 |
| ff_hot | 4.75 | 5.96 | 1.21 | 9.46 | 16 to 16 | +6.7 | 8.7, 2.4 | 8.2 | 0.0037 | 1.04 | 13.25 | 1269 |

Times are from en. The search starts on the same falling edge as the lock flag (0.14 to 0.37 ns
later, the bridges' delay), and lock stays high from ready to the last reference edge at every
corner. The offset was +15.8 to +17.1 ps before up and dn were balanced and the lock flag came in.
The note on the loop offset takes it apart with short decks. The tight runs on the ss, -40 C die
(`make -j2 tight-loop`) give -7.1 ± 3.8 ps at 1.62 V and +13.3 ± 3.6 ps at 1.98 V (+30.8 ps there
before), and the frequency error after the 12-cycle settle stays at 0.0024 % in both (the note on
the pll bench's accuracy and the note on the crossed corners). The ff, 85 C die at 1.62 V was not
run again.

The model bench at each corner, from the same run. It measures every parameter itself: Icp, the
mismatch against vctrl at the code that its own trim search gives (a DC search with the
comparator's offset neglected), the switching charge and advance gains of the second of two
pfd-driven pulse pairs, Kvco and V96, and the filter as built. The margin is taken from the DC Icp
and from the measured advance gains, and the lower is judged. The jitter is an estimate from .noise.
Its ring part comes from the impulse sensitivity function (charge impulses injected over the cycle
in a transient of the VCO) with each ring device's noise from .noise at 64 points of the cycle,
and its control part from the noise of both bias nodes, ni and nb, with their cross-spectrum, each
weighted by its own frequency sensitivity (the note on the jitter check). The ripple runs hold
pfd, the extracted cp_core and loop_filter at codes 0 and 31 and at the searched code. Each code
is run at its own balancing phase offset: a short run at the model's offset reads the net charge
from both filter plates, the measured advance gain turns it into an offset step, a second short run
refines it, and a third run at the null of the two reads the ripple at reltol 1e-6 (the note on
the ripple run's accuracy). What net charge remains is taken out with the filter's impedance.

| Corner | Icp (uA) | Advance gain up, down (uA) | Kvco (MHz/V) | Trim | PM from Icp, from advance gains (deg) | Crossover (kHz) | Spur, model and transistors (dBc) | Ripple at the trim, model and transistors (uV) | Jitter, ring, control (ps) | Code 0, model and transistors (uV) | Code 31, model and transistors (uV) | Residual correction (dB) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 50.08 | 54.12, 57.14 | 208.7 | 17 | 57.22, 56.17 | 1069 to 1210 | -117.9, -113.6 | 0.146, 0.240 | 12.42, 7.45, 9.94 | 4.98, 5.01 | 4.33, 4.37 | 0.34 | 743 |
| ss_cold | 50.16 | 56.16, 54.65 | 201.7 | 18 | 56.78, 55.43 | 1099 to 1220 | -88.5, -88.7 | 4.45, 4.36 | 11.67, 6.83, 9.46 | 12.27, 12.05 | 1.39, 1.29 | 0.034 | 716 |
| ff_hot | 49.88 | 52.48, 57.22 | 190.3 | 16 | 56.01, 56.10 | 907 | -105.0, -105.1 | 0.71, 0.70 | 11.12, 6.85, 8.76 | 2.57, 2.60 | 3.66, 3.67 | 0.10 | 737 |

With the pair run on the second pair, the model's offset for each code lies within 0.1 to 1.4 ps
of the one that balances its ripple run (it was 4 to 24 ps). At tt the ripple left at the
searched code is only 0.24 uV, and the model gives 0.146 uV. That misses the 3 dB spur agreement
(4.30 dB) and the 0.3 dB residual correction (0.34 dB) at tt alone. Both stand in
`signoff/pending` with their three attempts (Design failures, Loop model).

Four planted faults were caught in the same run: the shortened PFD reset
(`tests/faults/pfd_short_reset.patch`) by the pfd_reset row, the filter's zero resistor drawn a
tenth of its length (`tests/faults/filter_short_zero_resistor.patch`) by the margin_pm row of the
short `margin` bench, the half-LSB unit left off so that the search truncates
(`tests/faults/cal_half_unit_off.patch`) by logic_failures, and a DAC finger wired to the wrong net
(`tests/faults/dac_lsb_wrong_net.patch`) by LVS in `signoff/cp_core.toml`.

CPU time, as `.ci/run` printed it: pll 1269 to 1516 s a corner for 13.25 to 15.17 us simulated;
cal 1311 s over its 72 runs; model 716 to 743 s a corner; margin 371 s, charge 325 s and drift
22 s together 718 s; cmp_offset 270 s; flow 150 s; logic 16 s. The benches took 156 CPU-minutes
against the plan's 210, and the whole sign-off 30 minutes of wall time on 8 cores. The model bench
is over its own budget of 400 s a corner. Its pair run now reads a second pair (126 to 135 s, against
52 s for one pair in a run of the same bench on this machine), and its three ripple runs per code
take 525 to 545 s in all. Part of the drop from the previous
release's 279 CPU-minutes is this machine's: the same cal deck took 18 s a run here against 50 s
in that release's CI run. A second `.ci/run` on a fresh clone of commit 894967a, which changes
only documents, plots, the pending list, one row's description and a print of the CPU-time script
(with its test) after 7d18b85, gave every figure equal
(`values.csv` identical for both configurations), in 148 CPU-minutes of benches and 27 minutes of
sign-off. A third run, on a fresh clone of commit bdbb8f1, in which ref or div running early is
called an advance throughout the code and notes, again gave identical values, in 131 CPU-minutes
of benches (pll 1098 to 1169 s a corner, cal 1169 s, model 569 to 622 s a corner) and 24 minutes of
sign-off. The CPU times move by a sixth between these runs of the same benches.

## Stability and start-up

| Item | Where it is shown |
|---|---|
| replica buffer, a feedback amplifier | row buffer_pm: loop gain of the follower with its load, from an ac probe between dum and fb (`buffer` bench) |
| the loop, a feedback system | locked rows lock_typical and lock_us (the whole loop in transistors locks from a discharged filter at every corner); row pm_deg, the sampled loop's phase margin from the loop model with Icp, the advance gains, Kvco and the filter measured at each corner (`model` bench), and the same figure in the short `margin` bench (project row margin_pm) |
| pump bias start-up | project row startup_icp: both sources within 10 % of 50 uA 2 us after the supply ramps from 0 in 1 us (`startup_cp` bench) |
| ring start-up | project row startup_ring: the ring runs at control 0 V 2 us after the same ramp (`startup_vco` bench) |
| power-down and restart | project rows idd_off_typical and idd_off: supply current with en low and the reference running (`powerdown` bench); every lock row starts from en rising onto the discharged filter (`pll` bench) |

No block is self-biased. The pump takes its bias from ibias, the comparator is clocked and needs
none, and the VCO's current comes from its control voltage and a bleed resistor.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the top level `sitclk.sp` |
| `layout/` | the Magic scripts that draw cp_core, the VCO and the comparator from the kit's device generators (and, for the comparator's latch, the kit's standard cells) |
| `rtl/` | `cal_ctrl.sv` and its co-simulation wrapper |
| `model/` | the loop model (`loop.py`): filter, sampled loop gain, ripple, spur and jitter |
| `benches/` | ngspice decks, one a bench, the measurement code they call, the command benches (`loop_model.py` for the model, `margin.py`, `charge.py`, `drift.py`) with the block, noise and ripple runs they share, the jitter check's configuration, and cal_ctrl's own testbenches (`logic/`) |
| `flow/` | cal_ctrl's configuration and constraints for the stock OpenROAD flow, and the script that runs it |
| `signoff/` | the sign-off configurations (`sitclk.toml`, and `cp_core.toml`, `vco.toml` and `comparator.toml` for the drawn blocks), the locked limits and the pending list |
| `corners/` | the crossed-corner configuration, run by `make crossed` outside CI |
| `scripts/` | the merge of the extracted core's fingers, the accuracy comparisons of the pll bench and of the ripple run, the comparison of one trim code's mismatch readings at two calibration voltages, and the CPU-time summary of a sign-off run |
| `doc/` | datasheet and its plot scripts, cal_ctrl, layout, crossed corners, loop offset, mismatch readings, pll and ripple accuracy, jitter check, design review, design failures |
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
make extract          # draws cp_core, the comparator and the VCO, extracts each through signoff and merges its fingers
make crossed          # the block benches at the crossed corners (about 7 minutes on 2 cores)
make -j2 crossed-loop # the whole loop on the ss, -40 C die at 1.98 V and the ff, 85 C die at 1.62 V
make -j2 tight-loop   # the whole loop at tight options on the ss, -40 C die at 1.62 and 1.98 V
make cal-windows      # one trim code read at vcal 0.6 and 1.1 V, with device bypass on and off
make jitter-check     # the jitter estimate against a seeded transient-noise run of the VCO at tt
make -j2 pll-accuracy # the pll bench at tt at CI's options and at tight ones, side by side
make -j2 ripple-accuracy # the model bench at tt at reltol 1e-6 and with its tolerances halved
make logic            # cal_ctrl's self-checking bench (Verilator) and reset test (Icarus)
make flow             # cal_ctrl through the stock OpenROAD flow, slow and fast Liberty
make plots RUN=build/signoff/sitclk   # the datasheet's plots from a sign-off run's folder
```

`make lock` prints nothing until its run ends, which takes about 25 CPU-minutes. `make signoff` runs the whole
sign-off of the loop (`signoff run signoff/sitclk.toml`). CI runs `.ci/run`, which builds
everything, runs `make test`, and then `signoff run` on each configuration in `signoff/`.
