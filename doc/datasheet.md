# sitclk datasheet

sitclk is a 96 MHz clock generator for a microcontroller, on SKY130 1.8 V devices. It is an
integer-N charge-pump PLL that multiplies a 12 MHz crystal reference by 8. The loop has a
tri-state phase detector, a 50 uA current-steering charge pump, a second-order filter (5.3 kΩ
in series with 120 pF, 8 pF across), a five-stage current-starved ring VCO and a divide-by-8 of
standard cells.

The charge pump trims its own up/down balance at start-up. After lock the filter is held, both
pump sources are steered into a 1 pF capacitor for four reference cycles, and a StrongARM
comparator judges the sign of the result. A five-step successive-approximation search in
cal_ctrl sets a 5-bit DAC on the up source. This keeps the pump mismatch, and with it the control
ripple and the static phase offset, low over the whole control range.

A lock detector in the phase detector raises a lock flag after 32 quiet reference cycles. The flag
starts the trim search, and it falls when a cycle slips or the reference stops. The output is
within 0.05 % of 96 MHz from the 0.05 % point until the search starts and again from ready. The
release of hold after the search takes it out of that band at ss_cold, so a microcontroller that
needs the 0.05 % waits for ready. An enable pin powers the IP down.

The pump core (cp_core, with its DAC and replica buffer), the VCO and the comparator are drawn in
Magic, and their extractions are simulated in every bench. The PFD, the divider and the loop
filter are simulated as schematics. Unless a row says otherwise, every figure below comes from
the CI run of commit d787f4c, whose figures equal those of the CI run of 6e6722b, from which the
plots are drawn.

## Block diagram

```
 ref ─► and (en) ─┬──────────► PFD ── up,dn ──► CP CORE ──── vctrl ────┬──► VCO (en) ── clk ──┬─► buf ─► clk_out
                  │             ▲ lock             │ vcap, dum         │                      │
                  │             │ detector         ▼                   └─► LOOP FILTER        │
                  │             │ div     StrongARM comparator                                │
                  │             │   │ slip,        │ cmp                                      │
                  │             │   │ div_late     │                                          │
                  │             └── │ ─ ÷8 ◄────── │ ─────────────────────────────────────────┘
                  │                 ▼              │
                  └──────────► cal_ctrl ◄──────────┘
                                 │
                                 └──► trim[4:0] hold pre cal half to CP CORE, cmp_clk to the comparator, lock ready rail
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| ibias | input | 10 uA sourced into the pin from the supply, the only bias (the pin sits at one Vgs while en is high, and is shunted to vss while en is low) |
| ref | input | 12 MHz reference, CMOS levels |
| en | input | enable, active high. Low powers the IP down and holds it in reset. The ibias pin still sinks its current to vss while en is low, so the bias source must be switched off with en to reach the standby current. Hold en low until vdd is within its range, because en is the only reset of the logic. With en tied to vdd the filter can stay held and the loop unlocked |
| clk_out | output | 96 MHz, sky130_fd_sc_hd__buf_4 drive; low while en is low |
| lock | output | the loop is locked: 32 consecutive quiet reference cycles. The output is within 0.05 % from the 0.05 % point until the search starts and again from ready, but the release of hold after the search takes it out of the band at ss_cold. A microcontroller that needs the 0.05 % waits for ready |
| ready | output | calibration finished |
| rail | output | the trim search ended at code 0 or 31 |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| reference | | 12 | | MHz |
| bias current | | 10 | | uA |

The benches run at three corners, the mismatch rows also with 8 fixed mismatch seeds and the
comparator's offset with 16.

| Corner | Process | Supply (V) | Temperature (C) | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot | ff | 1.98 | 85 | low |

## Performance

The table holds every row of the specification as `signoff run` judged it in CI. The source
column says what was simulated. "Loop" is the whole loop in transistors with cal_ctrl
co-simulated, cp_core, the VCO and the comparator extracted, and the PFD, divider and filter as
schematics. "Extracted" means that every drawn block the bench uses is its extraction. The model rows come from the
loop model, whose parameters the model bench measures at each corner. The logic rows come from
RTL simulation and the flow rows from cal_ctrl's routed layout. Every row of the specification is
met. `signoff/cp_core.toml`, `signoff/vco.toml` and `signoff/comparator.toml` end SIGNOFF PASS,
and `signoff/sitclk.toml` ends SIGNOFF OPEN on two project rows of the model at the searched code
at tt (Further figures).

| Parameter | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| lock from a discharged filter to 96 MHz ±0.05 %, over 8 reference cycles, typical | ≤ 10 | 5.67 | us | tt | loop | met |
| the same, every corner | ≤ 10 | 6.92 | us | ss_cold | loop | met |
| output frequency error after calibration, over 8 reference cycles | ≤ 0.05 | 0.0064 | % | ss_cold | loop | met |
| static phase offset after calibration, magnitude | ≤ 50 | 7.6 at a 150 ps step ceiling, not the converged offset | ps | ff_hot | loop | met |
| supply current, locked, bias excluded | ≤ 0.9 | 0.210 | mA | tt | loop | met |
| control voltage for 96 MHz (V96) | 0.6 to 1.1 | 0.938 | V | ss_cold | extracted VCO | met |
| replica buffer phase margin as a follower, with its load | ≥ 60 | 86.5 | deg | ff_hot | extracted | met |
| pump mismatch after calibration, control 0.6 to 1.1 V, trim held at 0.6, 0.85 or 1.1 V | ≤ 2 | 0.481 | % | ff_hot, vcal 1.1 V, seed 1 | extracted | met |
| pump mismatch before calibration, trim at code 16 | reported | 2.57 | % | ss_cold, vcal 0.85 V, seed 1 | extracted | reported |
| pump mismatch after calibration (stretch) | ≤ 1 | 0.481 | % | ff_hot, vcal 1.1 V, seed 1 | extracted | met in all 72 runs |
| reference spur at 12 MHz offset | ≤ -50 | -88.1 | dBc | ss_cold | model, parameters from extracted cp_core and VCO | met |
| reference spur (stretch) | ≤ -60 | -88.1 | dBc | ss_cold | model, parameters from extracted cp_core and VCO | met |
| phase margin of the sampled loop, the lower of DC Icp and measured advance gains | ≥ 50 | 54.8 | deg | ss_cold | model, measured Icp, advance gains, Kvco and filter | met |
| period jitter, rms, an estimate from .noise | ≤ 20 | 12.7 | ps | tt | model, .noise and ISF of the extracted VCO | met |
| control ripple at 12 MHz, model against balanced transistor runs, trim at code 0 | ≤ 3 | 0.27 | dB | ff_hot | model and extracted cp_core | met |
| failed checks of the cal_ctrl bench and reset test | 0 | 0 | | | RTL (Verilator, Icarus) | met |
| violations after the stock OpenROAD flow | 0 | 0 | | | routed layout of cal_ctrl | met |
| worst slack, slow Liberty corner, 5 % derate | ≥ 0 | 0.287 | ns | ss, 100 C, 1.60 V (setup, ref to div_late) | routed layout of cal_ctrl | met |
| worst slack, fast Liberty corner, 5 % derate | ≥ 0 | 0.251 | ns | ff, -40 C, 1.95 V (hold) | routed layout of cal_ctrl | met |
| cp_core area | reported | 42,029 | um² | | extracted layout | reported |

The pump mismatch is the worst |Iup - Idn| over six control voltages, in percent of the mean pump
current, taken over 3 corners, 3 trim voltages and 8 seeds (72 runs). The frequency error and
most of the offset's spread come from the simulator's timing error, not from jitter (see the note
on the pll bench's accuracy). The offset is set by the pump's switching charge, which the pll
bench's 150 ps step ceiling does not converge, so the figure is not the converged offset. The
converged offset has not been run on the present netlists.

### Further figures

The project's own rows and the block figures behind the loop, from the same run. The pump
currents come from the run of the drawn core's own configuration.

| Parameter | Limit | Worst | Unit | Corner | Source |
|---|---|---|---|---|---|
| up and down pump current at 0.85 V, code 16 | 47.5 to 52.5 | 49.75 to 50.45 | uA | every corner | extracted cp_core |
| net switching charge of the second of two pfd-driven pairs at V96, at 1.62 and 1.98 V | ≤ 1.5 (magnitude) | -0.89 | fC | tt, 1.98 V | extracted |
| up rise minus dn rise at the pump, coincident ref and div, at 1.62 and 1.98 V | ≤ 5 (magnitude) | -0.48 | ps | tt, 1.62 V | extracted cp_core |
| pump current error 2 us after a 1 us supply ramp | ≤ 10 | 1.10 | % | ss_cold | extracted cp_core |
| vcap - dum after each precharge, 8 seeds | ≤ 8 | 1.00 | mV | ss_cold, vcal 0.85 V | extracted |
| change of the trimmed mismatch from -40 to 85 C at a fixed code, nominal die (no mismatch samples) | reported | 0.62 (1.23 LSB) | % | ss_cold | extracted cp_core |
| comparator offset at 0.6, 0.85 and 1.1 V common mode, 16 seeds | ≤ 8 | 5.26 | mV | ss_cold | extracted comparator |
| comparator decision of ±2 mV at 0.55, 0.85 and 1.15 V common mode | right, ≤ 20 | right, 9.71 | ns | ss_cold | extracted comparator |
| V96 at vdd 1.62 and 1.98 V | 0.6 to 1.1 | 0.723 | V | ff_hot, 1.62 V | extracted VCO |
| Kvco at V96, both supply ends | | 196 to 222 | MHz/V | every corner | extracted VCO |
| ring frequency at control 0 V after a 1 us supply ramp | ≥ 10 | 31.0 | MHz | ss_cold | extracted VCO |
| divider divides by 8 at the VCO's top frequency | yes | yes | | every corner | extracted VCO, schematic divider |
| PFD reset pulse | 0.5 to 1.5 | 0.630 | ns | ff_hot | schematic |
| lock detector's delay tau, div to div_late | 2 to 5 | 2.40 to 4.20 | ns | ff_hot, ss_cold | schematic |
| slip only on a 10 ns lag, not on coincident edges | right | right | | every corner | schematic |
| lock flag after the 0.05 % point | ≥ 0 | 0.88 | us | ss_cold | loop |
| ready after en | ≤ 14 | 11.30 | us | ss_cold | loop |
| falls of lock between ready and the last reference edge | 0 | 0 | | every corner | loop |
| fall of lock after the last reference edge, reference stopped | ≤ 3 | 1.07 | periods | ss_cold | loop |
| standard error of the offset over the 40 cycles after ready | ≤ 5 | 2.52 | ps | ss_cold | loop |
| supply current with en low, reference running, typical | ≤ 1 | 0.015 | uA | tt | extracted |
| supply current with en low, reference running | ≤ 5 | 1.85 | uA | ff_hot | extracted |
| loop filter as built: R, C1, C2 | within 20 % of 5.3 kΩ, 120 pF, 8 pF | 4.71 kΩ, 134.6 pF, 9.04 pF | | ff_hot, ss_cold, ss_cold | schematic |
| 12 MHz ripple, model against transistors, phasor difference of codes 0 and 31 | ≤ 3 | 0.16 | dB | ff_hot | model and extracted cp_core |
| change of the 12 MHz ripple when the remaining net charge is taken out | ≤ 0.3 | 1.19 (missed, pending) | dB | tt, searched code | extracted cp_core |
| spur at the searched code, model against transistors | ≤ 3 | 14.99 (missed, pending) | dB | tt | model and extracted cp_core |
| control ripple at 12 MHz at the calibrated code, model | | 0.034 to 4.46 | uV | every corner | model, parameters from extracted cp_core and VCO |
| loop crossover, from the advance gains | | 1056 to 1275 | kHz | every corner | model |

The two missed rows judge the model at the searched code at tt, where balancing up and dn left
only 0.19 uV of ripple in the transistors and the model gives 0.034 uV. At ss_cold and ff_hot both
are met (spur agreement 0.19 and 0.15 dB, residual correction 0.12 and 0.13 dB). Both stand in
`signoff/pending`.

## Start-up sequence

While en is low, every current from vdd is off but leakage. The pump's bias is shunted to vss ahead
of every mirror, so the ibias pin still sinks its current to vss, and the bias source must be
switched off with en to reach the standby current. The VCO's V-to-I and bleed are opened, ref is
gated off, the phase detector, the divider and cal_ctrl are held in reset, and both filter
capacitors are discharged, so every start is a lock from vctrl = 0. cal_ctrl runs on the reference
clock and changes its outputs on the falling edge, half a cycle away from the phase detector's
pulses.

| Phase | Reference cycles | Outputs |
|---|---|---|
| acquisition | until 32 consecutive quiet cycles, at most 128 (LOCK_WAIT) | hold = 0, trim = 16; lock rises with the 32nd quiet cycle |
| trim search, 5 bits of 6 cycles each | 30 | hold = 1, and for each bit 1 cycle of pre, 4 cycles of cal and half, then cmp_clk half a cycle after cal falls |
| settle | 12 | hold = 0 |
| done | | ready = 1, rail = 1 if the code is 0 or 31 |

A cycle is quiet when neither up is still high a time tau after ref nor dn a time tau after div.
tau comes from an RC and an lvt trip in the phase detector (3.10, 4.20 and 2.40 ns at tt, ss_cold
and ff_hot, pfd bench), so a quiet cycle has a phase error under tau less the reset pulse. lock
falls on a slipped cycle, and when two div edges delayed by tau pass with no ref edge between them,
which is one period and tau after the last ref edge when the reference stops. It rises again after
32 quiet cycles. ready and the trim stay until en falls. The search starts at lock, or at the
LOCK_WAIT time-out if lock never comes.

The trim is found once, at the temperature and supply of the search, and is not refreshed as
they move. On a mismatched die a trim found at 85 C and 1.98 V can fail the 2 % at -40 C and
1.62 V. The drift figure under Further figures is for the nominal die at the corner's own supply,
because the drift bench has no mismatch samples. Taking en low and high again trims afresh.

The pll bench at each corner, en rising at 0.1 us (times from en):

| Corner | 0.05 % point (us) | lock and search start (us) | hold released (us) | ready (us) | lock falls after the last ref edge (periods) |
|---|---|---|---|---|---|
| tt | 5.67 | 6.96 | 9.46 | 10.46 | 1.06 |
| ss_cold | 6.92 | 7.80 | 10.30 | 11.30 | 1.07 |
| ff_hot | 4.42 | 5.71 | 8.21 | 9.21 | 1.04 |

The search takes 30 cycles (2.5 us) and SETTLE 12 (1.0 us), so ready follows lock by 3.5 us at
every corner.

While hold is high the VCO drifts in phase against ref, and after the release the loop pulls that
phase back within a few cycles. At ss_cold this takes the 8-cycle error out of the band, to 0.096
%, for the windows that end 0.12 to 0.71 us after the release, so a microcontroller that needs the
0.05 % waits for ready. At tt and ff_hot the windows that end between the start of the search and
ready stay within 0.034 and 0.028 %. These figures were read from the raw files of the CI run of
commit d787f4c, at CI's options, by a short script that is not kept. They hold with the window
bounds moved by 5 ns. The same reading scatters by 0.0015 to 0.0024 % rms over the settled windows
after ready, and tight runs at ss_cold on earlier netlists read the windows after the release 0.008
to 0.012 % higher than CI's options. No tight run at tt or ff_hot reads these windows, so their
margin under 0.05 % is not proven.

The search rounds to the nearest code because half an LSB of down current is added during the
window. One LSB is 0.5 % of Icp, and codes 0 to 31 span -8 % to +7.5 %. A raised rail means that
the pump's imbalance lies outside the DAC's range.

## Plots

The plots are drawn by `make plots RUN=<run folder>` (default `build/signoff/sitclk`) with the
scripts `doc/plot_*.py`. Each script prints the run files it read.

### Lock transient

![Lock and trim search at tt](lock_tt.png)

pll bench at tt, extracted cp_core, VCO and comparator, CI run of commit 6e6722b (times in the plot from the start of
the run). en rises at 0.1 us and the control voltage rises from zero. The loop is within 0.05 % of
96 MHz 5.67 us later, and the lock flag rises 1.29 us after that and starts the trim search
(shaded). At tt the 8-cycle error stays within 0.034 % from the start of the search to ready at
CI's options, which no tight run has checked (Start-up sequence), and ready rises 10.46 us after
en. The reference stops 40 cycles after ready, vctrl falls, and lock falls
1.06 periods after the last reference edge.

### Pump mismatch

![Pump mismatch against control voltage](mismatch.png)

cal bench on the extracted cp_core and comparator with the trim held at 0.85 V, CI run of commit
6e6722b. The line is seed 1 and the band spans the 8 seeds. Before the trim, at code 16, the seeds
reach 2.57 % of Icp (ss_cold). After it the mismatch stays within 0.368 % over the range. Over all
three trim voltages the worst after the trim is 0.481 % (ff_hot, vcal 1.1 V, seed 1), so the 1 %
stretch row is met in every run. Each reading ends 5 ns before the next vctrl ramp and starts
150 ns after its step (the note on the mismatch readings).

### VCO tuning

![VCO tuning curves](vco_tuning.png)

vco bench, the drawn VCO's extraction, loaded by the divider and clk_out, CI run of commit
6e6722b. V96 lies between 0.780 and 0.938 V at the three corners, and between 0.723 and 0.938 V
with the supply at either end. Kvco at V96 is 196 to 222 MHz/V.

### Loop gain

![Open-loop gain of the sampled loop](loop_gain.png)

Loop model, with Icp, the advance gains, Kvco and the filter measured by the model bench at each
corner (cp_core and the VCO extracted, the filter as its schematic), CI run of commit 6e6722b. The
loop crosses over at 1.06 to 1.28 MHz with the advance gains (0.93 to 1.15 MHz with the DC Icp),
about a tenth of the reference, with a phase margin of 54.8 to 56.1 degrees. The
filter's pole lies 16 times above its zero, so the continuous loop's margin would peak at 61.9
degrees. Sampling by the pump costs the rest.

### Control ripple

![Control ripple at the harmonics of 12 MHz](ripple.png)

Model against transistor runs of pfd, the extracted cp_core and loop_filter, with the trim tied
at code 0, at code 31 and at the searched code, CI run of commit 6e6722b. The filter is preset
to V96, and ref and div come from sources at each code's own balancing phase offset, which two
short runs find from the net charge and the measured advance gain (the note on the ripple run's
accuracy). The model agrees with the transistors within 0.27 dB at code 0 and within 0.16 dB on
the phasor difference of the two end codes. At the searched code it agrees within 0.19 dB at
ss_cold and ff_hot, where the model predicts 4.46 and 0.70 uV of ripple at 12 MHz. At tt the
searched code leaves only 0.19 uV, the model gives 0.034 uV, and the spur agreement (14.99 dB)
and the residual correction (1.19 dB) miss their project rows. The spur is -88.1 dBc or lower.

### Phase noise

![Estimated phase noise](phase_noise.png)

An estimate from .noise of the extracted VCO, shaped by the loop model, CI run of commit 6e6722b. ngspice has no
periodic noise analysis, so this is not a transient noise result. The ring's part comes from the
impulse sensitivity function, which charge impulses over the cycle in a transient of the VCO give,
and from each ring device's noise at 64 points of the cycle. The control part comes from the
noise of both bias nodes of the VCO and their cross-spectrum, each weighted by its own frequency
sensitivity. The pump's, the filter's and the reference's noise are not included. The period
jitter estimated the same way is 11.4 to 12.7 ps rms, highest at tt. At tt the whole
estimate lies 2.7 % under a seeded transient-noise run of the extracted VCO alone, within one
standard error (white noise only, open loop, the note on the jitter check).

### Layout

Each drawn block is one Magic script from the kit's device generators, with its own wires. DRC
(KLayout and Magic), LVS and the capacitance extraction pass for each in its own configuration.

| Block | Size (um) | Area (um²) | Matching |
|---|---|---|---|
| cp_core | | 42,029 | common-centroid array of 1 um fingers for the up source, PMOS reference and DAC, mirror-symmetric NMOS mirrors, dummies and guard rings |
| vco | 41.6 × 61.0 | 2,536 | ring folded (stages 1 2 3 over 5 4), a dummy buffer input on r1 to r4, header and footer rows with dummies, resistors with dummy segments |
| comparator | 16.9 × 51.0 | 861 | input pair as a common-centroid quad with dummies, everything mirror-symmetric about one axis, equal inp and inn wires |

![cp_core layout](cp_core_layout.png)

![VCO layout](vco_layout.png)

![comparator layout](comparator_layout.png)

## Open items

- At tt the model misses two project rows at the searched code: the spur agreement is 14.99 dB
  (limit 3) and the residual correction 1.19 dB (limit 0.3). Three attempts are recorded in the
  design failures. Every row of the specification is met.
- The model bench takes 413 to 480 CPU-s a corner against its 400 s share of the CI budget. The
  whole sign-off is within budget (101 CPU-minutes of sitclk benches against 210 in the CI run of
  commit d787f4c).
- The jitter and phase noise are estimates from .noise of the extracted VCO. The pump's, the
  filter's and the reference's noise are not included.
- The loop's offset is +7.5, -3.9 and +7.6 ps at tt, ss_cold and ff_hot, and +17.5 ± 5.7 ps on the
  ss, -40 C die at 1.98 V, where the offset's standard error is over the project's 5 ps (the note
  on the crossed corners). Each comes from a 150 ps step ceiling and is not the converged offset
  (Performance).
- The trim is not refreshed as temperature and supply move (Start-up sequence).
- At ff_hot the transistors' ripple at code 0 lies above the model's at 24 to 60 MHz (2.38 against
  0.94 uV at 60 MHz). No row judges the harmonics above 12 MHz.
- The comparator's kickback grew with its doubled input pair, to 17.2 fC at ss_cold on the
  extraction. No row judges it, and the calibration runs show no effect of it.
- The PFD, divider and filter are schematics with estimated wire loads.
