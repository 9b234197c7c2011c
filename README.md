# sitclk

sitclk is a 96 MHz clock generator IP for a microcontroller, on SKY130 1.8 V devices. It is an
integer-N charge-pump PLL (N = 8) with a five-stage current-starved ring VCO, locked to a 12 MHz
crystal reference. Its charge pump trims its own up/down balance at start-up: after lock the loop
filter is held, both pump sources steer into a small capacitor for a fixed window, a StrongARM
comparator judges the sign of the result, and a successive-approximation search in `cal_ctrl` sets
a 5-bit trim DAC on the up source. A lock detector in the PFD raises a lock flag after 32 quiet
reference cycles, which starts the search. The output is within 0.05 % of 96 MHz from the 0.05 %
point until the search starts and again from ready. The release of hold after the search takes it
out of that band at ss_cold, so a microcontroller that needs the 0.05 % waits for ready. An enable
pin powers the IP down. The pump core (cp_core), the VCO and the comparator are drawn in Magic from
the kit's device generators, and their extractions replace their schematics in every bench. The
PFD, the divider and the loop filter are simulated as schematics. A Python loop model takes its
parameters from block runs at each corner and gives the spur, phase margin and jitter, and cal_ctrl
has its own testbench, reset test and stock OpenROAD flow.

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
| en | input | enable. Low: every current from vdd off but leakage, the filter discharged, the logic in reset and ref gated off. The ibias pin still sinks its current to vss while en is low, so the bias source must be switched off with en to reach the standby current. Rising en starts a lock from the discharged filter. Hold en low until vdd is within its range, because en is the only reset of the logic. With en tied to vdd the filter can stay held and the loop unlocked |
| clk_out | output | 96 MHz |
| lock | output | high after 32 consecutive quiet reference cycles (phase error under about 3 ns); falls on a slipped cycle or when the reference stops, and rises again after 32 quiet cycles. The output is within 0.05 % from the 0.05 % point until the search starts and again from ready, but the release of hold after the search takes it out of the band at ss_cold. A microcontroller that needs the 0.05 % waits for ready |
| ready | output | calibration done; stays high until en falls |
| rail | output | the trim ended at code 0 or 31 |

## Results

Figures and CPU times from the CI run of commit d787f4c (`.ci/run` on a fresh clone with an empty
HOME, which runs `signoff run` on every configuration in `signoff/`), which exited 0.
`comparator.toml`, `cp_core.toml` and `vco.toml` end SIGNOFF PASS. `sitclk.toml` ends SIGNOFF OPEN,
with 41 of its 43 rows met and two project rows of the model at the searched code at tt missed and
listed in `signoff/pending` (below). Every row of the specification is met. cp_core, the VCO and
the comparator are drawn, and every bench simulates their merged extractions (marked extracted).
The PFD, divider and filter are schematics. signoff labels every sitclk row "on the schematic"
because that configuration mixes extracted and schematic blocks, so the table says each figure's
source. The model rows come from the loop model, whose parameters the model bench measures at each
corner on the extracted core and VCO and the schematic filter. The logic rows come from RTL
simulation and the flow rows from cal_ctrl's routed layout. Every row of that run's `values.csv`
equals the one of the CI run of commit 6e6722b, the first on these netlists, for all four
configurations, and the datasheet's plots are drawn from the run of 6e6722b.

| Row | Limit | Worst | Where | Range over runs | Status |
|---|---|---|---|---|---|
| lock_typical: lock from a discharged filter, tt | at most 10 us | 5.67 us | tt | | met, extracted |
| lock_us: lock from a discharged filter | at most 10 us | 6.92 us | ss_cold | 4.42 to 6.92 | met, extracted |
| freq_error_pct: output error over 8 reference cycles after ready | at most 0.05 % | 0.0064 % | ss_cold | 0.0043 to 0.0064 | met, extracted |
| spo_ps: static phase offset after ready | at most 50 ps | 7.6 ps at a 150 ps step ceiling, not the converged offset | ff_hot | 3.9 to 7.6 | met, extracted |
| idd_ma: supply current, bias excluded | at most 0.9 mA | 0.210 mA | tt | | met, extracted |
| vco_v96: control voltage for 96 MHz | 0.6 to 1.1 V | 0.938 V | ss_cold | 0.780 to 0.938 | met, extracted VCO |
| buffer_pm: replica buffer phase margin | at least 60 deg | 86.5 deg | ff_hot | 86.5 to 88.5 | met, extracted |
| mismatch_pct: after calibration, 0.6 to 1.1 V, 8 seeds, vcal 0.6/0.85/1.1 V | at most 2 % | 0.481 % | ff_hot, vcal 1.1, seed 1 | 0.056 to 0.481 | met, extracted |
| mismatch_before_pct: the same, trim at mid-scale | reported | 2.57 % | ss_cold, vcal 0.85, seed 1 | 0.083 to 2.57 | extracted |
| mismatch_stretch | at most 1 % (stretch) | 0.481 % | ff_hot, vcal 1.1, seed 1 | all 72 runs under | met, stretch |
| spur_dbc: reference spur after calibration | at most -50 dBc | -88.1 dBc | ss_cold | -130.3 to -88.1 | met, model (extracted cp_core and VCO) |
| spur_stretch | at most -60 dBc (stretch) | -88.1 dBc | ss_cold | | met, model |
| pm_deg: phase margin of the sampled loop, lower of DC Icp and advance gains | at least 50 deg | 54.8 deg | ss_cold | 54.8 to 56.1 | met, model |
| jitter_ps: period jitter, rms, an estimate from .noise | at most 20 ps | 12.7 ps | tt | 11.4 to 12.7 | met, model (estimate, extracted VCO) |
| ripple_agreement: 12 MHz ripple, model against balanced transistor runs, code 0 | within 3 dB | 0.27 dB | ff_hot | 0.042 to 0.27 | met, model and extracted cp_core |
| logic_failures: cal_ctrl's testbench and reset test | 0 | 0 | | | met, RTL |
| flow_violations: routing, DRC, antenna, unrouted | 0 | 0 | | | met, routed layout |
| flow_slack_slow: worst slack, slow Liberty, 5 % derate | at least 0 ns | 0.287 ns (setup, ref to div_late) | | | met, routed layout |
| flow_slack_fast: worst slack, fast Liberty, 5 % derate | at least 0 ns | 0.251 ns (hold) | | | met, routed layout |
| core_area: cp_core | reported | 42,029 um2 | | | extracted layout |
| ripple_difference (project): the same on the code 0 minus code 31 phasor | within 3 dB | 0.16 dB | ff_hot | 0.067 to 0.16 | met, model and extracted cp_core |
| ripple_residual (project): change of the ripple when the remaining net charge is taken out | at most 0.3 dB | 1.19 dB | tt, searched code | 0.12 to 1.19 | missed at tt, pending |
| spur_trimmed_agreement (project): spur at the searched code, model against transistors | within 3 dB | 14.99 dB | tt | 0.15 to 14.99 | missed at tt, pending |
| margin_pm (project): pm_deg in the short margin bench | at least 50 deg | 54.8 deg | ss_cold | 54.8 to 56.1 | met, model |
| switching_charge (project): net charge of the second pfd-driven pair at V96, 1.62 and 1.98 V | at most 1.5 fC | 0.89 fC | tt, 1.98 V | -0.89 to +0.87 (signed) | met, extracted |
| pfd_skew (project): up rise minus dn rise, coincident ref and div, 1.62 and 1.98 V | at most 5 ps | 0.48 ps | tt, 1.62 V | -0.48 to +0.46 (signed) | met, extracted cp_core |
| precharge_ss_cold (project): vcap - dum after precharge, 8 seeds | at most 8 mV | 1.00 mV | ss_cold, vcal 0.85, seed 8 | 0.09 to 1.00 | met, extracted |
| cmp_offset (project): comparator offset at 0.6, 0.85, 1.1 V, 16 seeds | at most 8 mV | 5.26 mV | ss_cold, seed 1 | 0.74 to 5.26 | met, extracted comparator |
| comparator_decides, comparator_time (project): ±2 mV at 0.55, 0.85, 1.15 V | right, within 20 ns | right, 9.71 ns | ss_cold | 2.48 to 9.71 ns | met, extracted comparator |
| filter_r, filter_c1, filter_c2 (project): values as built | within 20 % of 5.3 kOhm, 120 pF, 8 pF | 4.71 kOhm, 134.6 pF, 9.04 pF | ff_hot, ss_cold, ss_cold | | met, schematic |
| mismatch_drift (project, reported): trimmed mismatch from -40 to 85 C at a fixed code, nominal die (no mismatch samples) | reported | 0.62 % (1.23 LSB) | ss_cold | 0.31 to 0.62 | extracted |
| startup_icp (project): Icp error 2 us after a 1 us supply ramp | at most 10 % | 1.10 % | ss_cold | 0.48 to 1.10 | met, extracted |
| startup_ring (project): ring at control 0 V after the same ramp | at least 10 MHz | 31.0 MHz | ss_cold | 31.0 to 46.6 | met, extracted VCO |
| vco_divides_at_fmax (project) | 1 | 1 | every corner | | met, extracted VCO |
| vco_v96_supply (project): V96 at 1.62 and 1.98 V on every corner | 0.6 to 1.1 V | 0.723 V | ff_hot, 1.62 V | 0.723 to 0.938 | met, extracted VCO |
| pfd_reset (project): reset pulse width | 0.5 to 1.5 ns | 0.630 ns | ff_hot | 0.630 to 1.157 | met, schematic |
| pfd_tau, pfd_slip (project): lock detector's delay, and slip on a 10 ns lag only | 2 to 5 ns, right | 2.40 ns, right | ff_hot | 2.40 to 4.20 ns | met, schematic |
| lock_flag_delay (project): lock flag after the 0.05 % point | at least 0 us | 0.88 us | ss_cold | 0.88 to 1.29 | met, extracted |
| ready_after_en (project) | at most 14 us | 11.30 us | ss_cold | 9.21 to 11.30 | met, extracted |
| lock_held (project): falls of lock between ready and the last reference edge | 0 | 0 | every corner | | met, extracted |
| lock_fall (project): lock's fall after the last reference edge, reference stopped | within 3 periods | 1.07 periods | ss_cold | 1.04 to 1.07 | met, extracted |
| spo_stderr (project): standard error of spo_ps over the 40-cycle tail | at most 5 ps | 2.52 ps | ss_cold | 1.39 to 2.52 | met, extracted |
| idd_off_typical, idd_off (project): supply current with en low, ref running | at most 1 uA at tt, 5 uA | 0.015 uA at tt, 1.85 uA | ff_hot | 0.007 to 1.85 | met, extracted |
| icp_up, icp_dn (cp_core.toml): Icp at 0.85 V, code 16 | 47.5 to 52.5 uA | 49.75 uA (dn, ff_hot) | | 49.75 to 50.45 | met, extracted |
| v96 (vco.toml): V96 at tt | 0.65 to 1.05 V | 0.805 V | tt | | met, extracted VCO |
| ring_wire, ring_balance (vco.toml): extracted capacitance of r1 to r5 | at most 3 fF, within 10 % | 2.93 fF (r3), 8.5 % | | 2.69 to 2.93 fF | met, extracted VCO |
| offset (comparator.toml): comparator offset, 16 seeds, tt | at most 8 mV | 4.26 mV | tt, seed 1 | 0.74 to 4.26 | met, extracted comparator |

"Extracted" alone means that every drawn block the bench uses (cp_core, the VCO, the comparator)
is its merged extraction. The drawn blocks' areas, from the same run, are 42,029 um2 (cp_core),
2,536.5 um2 (VCO, 41.6 by 61.0 um) and 861.5 um2 (comparator, 16.9 by 51.0 um). The VCO's Kvco
at V96 is 196 to 222 MHz/V over the three corners at both supply ends.

The mismatch readings end 5 ns before each vctrl ramp and start 150 ns after each step (the note
on the mismatch readings). The seeded mismatch draws fall on each drawn block's devices in
extraction order, so a seed's sample differs from the one in releases with other netlists.

The pll bench at each corner, from the same run. en rises at 0.1 us. The reference stops 40
reference cycles after ready, and the run ends four periods later. The offset is the mean phase
error over the 40 cycles after ready, with its rms spread and standard error beside it. It is set
by the pump's switching charge, which the bench's 150 ps step ceiling does not converge, so the
offsets below are not the converged offset. The converged offset has not been run on the present
netlists. The phase step is the rms change from one cycle to the next, which is mostly the
integrator's error (a tight run at ss_cold gave 1.8 ps, the note on the pll bench's accuracy).
Neither is jitter.

| Corner | Lock (us) | Lock flag (us) | Flag after the 0.05 % point (us) | Ready (us) | Trim, start to end | Offset at a 150 ps step ceiling, not converged (ps) | Spread, standard error (ps) | Phase step (ps) | Error after ready (%) | Lock falls after the last ref edge (periods) | Simulated (us) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.67 | 6.96 | 1.29 | 10.46 | 16 to 17 | +7.5 | 7.7, 1.4 | 10.0 | 0.0043 | 1.06 | 14.25 | 884 |
| ss_cold | 6.92 | 7.80 | 0.88 | 11.30 | 16 to 19 | -3.9 | 13.5, 2.5 | 17.4 | 0.0064 | 1.07 | 15.08 | 944 |
| ff_hot | 4.42 | 5.71 | 1.29 | 9.21 | 16 to 16 | +7.6 | 10.3, 2.0 | 13.1 | 0.0050 | 1.04 | 13.00 | 757 |

Times are from en. The search starts on the same falling edge as the lock flag (0.14 to 0.37 ns
later, the bridges' delay), and lock stays high from ready to the last reference edge at every
corner. While hold is high the VCO drifts in phase against ref, and after the release the loop
pulls that phase back within a few cycles. Over the 8-cycle windows that end between the start of
the search and ready, the largest error is 0.034 % at tt and 0.028 % at ff_hot but 0.096 % at
ss_cold, where the windows that end 0.12 to 0.71 us after the release lie out of the band. These
were read from the same run's raw files, at CI's options, by a short script that is not kept. The
bench prints only the windows that start after the release, as settling_error_pct (0.014, 0.090 and
0.017 % at tt, ss_cold and ff_hot). The figures hold with the window bounds moved by 5 ns and the
edges read at 0.4 or 0.6 of the supply, because every bound lies about 40 ns from a div edge. Over
the 32 windows after ready, which are settled, the same reading scatters by 0.0015 to 0.0024 % rms
(0.006 % at worst), the integrator's error at CI's options. On the earlier netlists the tight runs
on the ss, -40 C die read 0.074 and 0.084 % for the windows after the release at 1.62 and 1.98 V,
0.008 and 0.012 % above the same runs at CI's options (the note on the pll bench's accuracy). No
tight run at tt or ff_hot reads these windows, so their margin under 0.05 % is not proven.

The note on the loop offset takes the offset apart with short decks. On the earlier netlists (the
VCO and the comparator as schematics) the tight runs on the ss, -40 C die (`make -j2 tight-loop`)
gave -7.1 ± 3.8 ps at 1.62 V and +13.3 ± 3.6 ps at 1.98 V at a 100 ps step ceiling, which does
not converge the switching charge either, and the frequency error after the 12-cycle settle
stayed at 0.0024 % in both (the note on the pll bench's accuracy). With the VCO and the
comparator drawn, `make -j2 crossed-loop` gives +17.5 ± 5.7 ps on the ss, -40 C die at 1.98 V and
-7.6 ± 2.0 ps on the ff, 85 C die at 1.62 V, both at the 150 ps step ceiling and not converged,
with every row of the specification met at both. The standard error at the first of them is over
the 5 ps of the project row spo_stderr, which CI judges at the locked corners only (the note on the
crossed corners).

The model bench at each corner, from the same run. It measures every parameter itself: Icp, the
mismatch against vctrl at the code that its own trim search gives (a DC search with the
comparator's offset neglected), the switching charge and advance gains of the second of two
pfd-driven pulse pairs, Kvco and V96, and the filter as built. The margin is taken from the DC Icp
and from the measured advance gains, and the lower is judged. The jitter is an estimate from .noise.
Its ring part comes from the impulse sensitivity function (charge impulses injected over the cycle
in a transient of the VCO) with each ring device's noise from .noise at 64 points of the cycle,
and its control part from the noise of both bias nodes, ni and nb, with their cross-spectrum, each
weighted by its own frequency sensitivity (the note on the jitter check). The VCO in these runs is
its extraction, whose ring devices are found by their nets. The ripple runs hold pfd, the
extracted cp_core and loop_filter at codes 0 and 31 and at the searched code. Each code is run at
its own balancing phase offset: a short run at the model's offset reads the net charge from both
filter plates, the measured advance gain turns it into an offset step, a second short run refines
it, and a third run at the null of the two reads the ripple at reltol 1e-6 (the note on the ripple
run's accuracy). What net charge remains is taken out with the filter's impedance.

| Corner | Icp (uA) | Advance gain up, down (uA) | Kvco (MHz/V) | Trim | PM from Icp, from advance gains (deg) | Crossover (kHz) | Spur, model and transistors (dBc) | Ripple at the trim, model and transistors (uV) | Jitter, ring, control (ps) | Code 0, model and transistors (uV) | Code 31, model and transistors (uV) | Residual correction (dB) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 50.08 | 53.95, 57.08 | 217.3 | 17 | 56.94, 55.76 | 1110 to 1256 | -130.3, -115.3 | 0.034, 0.190 | 12.69, 7.49, 10.24 | 5.14, 5.16 | 4.22, 4.28 | 1.19 | 480 |
| ss_cold | 50.16 | 56.17, 54.53 | 211.6 | 18 | 56.24, 54.77 | 1149 to 1275 | -88.1, -88.3 | 4.46, 4.36 | 12.47, 7.27, 10.13 | 12.24, 12.02 | 1.35, 1.24 | 0.12 | 413 |
| ff_hot | 49.88 | 52.48, 57.22 | 195.7 | 16 | 56.07, 56.06 | 931 to 1056 | -104.9, -105.1 | 0.70, 0.68 | 11.42, 7.00, 9.02 | 2.53, 2.61 | 3.63, 3.65 | 0.13 | 470 |

The model's offset for each code lies within 0.06 to 1.3 ps of the one that balances its ripple
run. At tt the ripple left at the searched code is only 0.19 uV in the transistors, and the model
gives 0.034 uV, so the spur agreement there is 14.99 dB (limit 3). The remaining net charge of the
third run, -0.75 aC against a standard error of 0.14 aC, is 1.19 dB of that 0.19 uV (limit 0.3).
In the run of commit 7d18b85, with the VCO as a schematic and V96 at 0.827 V against 0.805 V now,
the same figures were 0.146 and 0.240 uV, 4.30 dB and 0.34 dB. Both rows stand in
`signoff/pending` with their three attempts (Design failures, Loop model). Every row of the
specification is met at every corner.

Four planted faults were caught in the same run: the shortened PFD reset
(`tests/faults/pfd_short_reset.patch`) by the pfd_reset row, the filter's zero resistor drawn a
tenth of its length (`tests/faults/filter_short_zero_resistor.patch`) by the margin_pm row of the
short `margin` bench, the half-LSB unit left off so that the search truncates
(`tests/faults/cal_half_unit_off.patch`) by logic_failures, and a DAC finger wired to the wrong net
(`tests/faults/dac_lsb_wrong_net.patch`) by LVS in `signoff/cp_core.toml`.

CPU time, as `.ci/run` printed it in the run of d787f4c: pll 757 to 944 s a corner for 13.00 to
15.08 us simulated; cal 962 s over its 72 runs; model 413 to 480 s a corner; margin 226 s, charge
237 s and drift 18 s together 481 s; cmp_offset 185 s; vco 168 s; flow 105 s; logic 11 s. The
sitclk benches took 101 CPU-minutes against the plan's 210, the three block configurations 2 more,
and the whole sign-off 20 minutes of wall time on 8 cores. signoff's own user time over the four
configurations, with DRC, LVS, extraction and the faults' reruns, was 113 CPU-minutes, so a 2-core
machine needs about 57 minutes for the sign-off and a few more for the build and tests, inside
CI's 120. The longest single job is the pll run at ss_cold (16 minutes). This machine's CPU times
move by a third or more between runs of the same benches: the run of 2ff4e46 took 163
CPU-minutes of sitclk benches and 181 of signoff user time, about 91 minutes on 2 cores. The model
bench is over its own budget of 400 s a corner in every run, because its pair run reads a second
pair and its ripple runs are long. The drawn VCO and
comparator add about 5 % to a pll run (1.4 % more solver iterations, the note on the pll bench's
accuracy).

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
make layout-png       # the pictures of the three drawn blocks in doc/, from their GDS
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
