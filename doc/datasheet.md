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

The pump core (cp_core, with its DAC and replica buffer) is drawn in Magic and its extraction is
simulated in every bench. The other blocks are simulated as schematics. Unless a row says
otherwise, every figure below comes from the CI run of commit b1c5ba8.

## Block diagram

```
 ref ─► buf ─┬──────────► PFD ── up,dn ──► CP CORE ──── vctrl ────┬──► VCO ── clk ──┬─► buf ─► clk_out
             │             ▲                  │ vcap, dum         │                 │
             │             │ div              ▼                   └─► LOOP FILTER   │
             │             │        StrongARM comparator                            │
             │             │                  │ cmp                                 │
             │             └─── ÷8 ◄──────────┼─────────────────────────────────────┘
             │                                │
             └──► cal_ctrl ◄──────────────────┘
                  │
                  └──► trim[4:0] hold pre cal half to CP CORE, cmp_clk to the comparator, ready rail
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| ibias | input | 10 uA sourced into the pin from the supply, the only bias (the pin sits at one Vgs) |
| ref | input | 12 MHz reference, CMOS levels |
| rstn | input | active-low reset |
| clk_out | output | 96 MHz, sky130_fd_sc_hd__buf_4 drive |
| ready | output | calibration finished |
| rail | output | the trim search ended at code 0 or 31 |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| reference | | 12 | | MHz |
| bias current | | 10 | | uA |

The benches run at three corners, and the mismatch rows also with 8 fixed mismatch seeds.

| Corner | Process | Supply (V) | Temperature (C) | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot | ff | 1.98 | 85 | low |

## Performance

The table holds every row of the specification as `signoff run` judged it in CI. The source
column says what was simulated. "Loop" is the whole loop in transistors with cal_ctrl
co-simulated, cp_core extracted and the other blocks as schematics. The model, logic and flow rows
wait for benches that are not built yet.

| Parameter | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| lock from a discharged filter to 96 MHz ±0.05 %, over 8 reference cycles, typical | ≤ 10 | 5.59 | us | tt | loop | met |
| the same, every corner | ≤ 10 | 6.84 | us | ss_cold | loop | met |
| output frequency error after calibration, over 8 reference cycles | ≤ 0.05 | 0.0103 | % | ss_cold | loop | met |
| static phase offset after calibration, magnitude | ≤ 50 | 34.9 | ps | ss_cold | loop | met |
| supply current, locked, bias excluded | ≤ 0.9 | 0.190 | mA | tt | loop | met |
| control voltage for 96 MHz (V96) | 0.6 to 1.1 | 0.966 | V | ss_cold | schematic | met |
| replica buffer phase margin as a follower, with its load | ≥ 60 | 86.6 | deg | ff_hot | extracted cp_core | met |
| pump mismatch after calibration, control 0.6 to 1.1 V, trim held at 0.6, 0.85 or 1.1 V | ≤ 2 | 1.71 | % | tt, vcal 0.6 V, seed 7 | extracted cp_core | met |
| pump mismatch before calibration, trim at code 16 | reported | 3.32 | % | ff_hot, vcal 0.6 V, seed 7 | extracted cp_core | reported |
| pump mismatch after calibration (stretch) | ≤ 1 | 1.71 | % | tt, vcal 0.6 V, seed 7 | extracted cp_core | missed in 25 of 72 runs |
| reference spur at 12 MHz offset | ≤ -50 | | dBc | | model, extracted cp_core | not yet measured |
| reference spur (stretch) | ≤ -60 | | dBc | | model, extracted cp_core | not yet measured |
| phase margin of the sampled loop | ≥ 50 | | deg | | model | not yet measured |
| period jitter, rms, an estimate from .noise | ≤ 20 | | ps | | model | not yet measured |
| control ripple at 12 MHz, model against transistors, trim at code 0 | ≤ 3 | | dB | | model and extracted cp_core | not yet measured |
| failed checks of the cal_ctrl bench and reset test | 0 | | | | logic | not yet measured |
| violations after the stock OpenROAD flow | 0 | | | | flow | not yet measured |
| worst slack, slow Liberty corner, 5 % derate | ≥ 0 | | ns | | flow | not yet measured |
| worst slack, fast Liberty corner, 5 % derate | ≥ 0 | | ns | | flow | not yet measured |
| cp_core area | reported | 39,896 | um² | | extracted layout | reported |

The pump mismatch is the worst |Iup - Idn| over six control voltages, in percent of the mean pump
current, taken over 3 corners, 3 trim voltages and 8 seeds (72 runs). The frequency error and
most of the offset's spread come from the simulator's timing error, not from jitter (see the note
on the pll bench's accuracy).

### Further figures

The project's own rows and the block figures behind the loop, from the same run. The pump
currents come from the run of the drawn core's own configuration.

| Parameter | Limit | Worst | Unit | Corner | Source |
|---|---|---|---|---|---|
| up and down pump current at 0.85 V, code 16 | 47.5 to 52.5 | 49.75 to 50.45 | uA | every corner | extracted cp_core |
| pump current error 2 us after a 1 us supply ramp | ≤ 10 | 1.10 | % | ss_cold | extracted cp_core |
| vcap - dum after each precharge, 8 seeds | ≤ 8 | 0.63 | mV | ss_cold, vcal 0.85 V | extracted cp_core |
| comparator offset at 0.6, 0.85 and 1.1 V common mode, 8 seeds | ≤ 8 | 6.74 | mV | tt, ss_cold | schematic |
| V96 at vdd 1.62 and 1.98 V | 0.6 to 1.1 | 0.730 | V | ff_hot, 1.62 V | schematic |
| Kvco at V96 | | 191 to 209 | MHz/V | every corner | schematic |
| ring frequency at control 0 V after a 1 us supply ramp | ≥ 10 | 29.4 | MHz | ss_cold | schematic |
| divider divides by 8 at the VCO's top frequency | yes | yes | | every corner | schematic |
| PFD reset pulse | 0.5 to 1.5 | 0.656 | ns | ff_hot | schematic |

## Start-up sequence

While rstn is low, the phase detector, the divider and cal_ctrl are held in reset and both filter
capacitors are discharged, so every start is a lock from vctrl = 0. cal_ctrl runs on the
reference clock and changes its outputs on the falling edge, half a cycle away from the phase
detector's pulses.

| Phase | Reference cycles | Outputs |
|---|---|---|
| lock wait | 128 | hold = 0, trim = 16 |
| trim search, 5 bits of 6 cycles each | 30 | hold = 1, and for each bit 1 cycle of pre, 4 cycles of cal and half, then cmp_clk half a cycle after cal falls |
| settle | 36 | hold = 0 |
| done | | ready = 1, rail = 1 if the code is 0 or 31 |

ready rises 194 reference cycles after rstn (16.1 us in the pll bench). The search rounds to the
nearest code because half an LSB of down current is added during the window. One LSB is 0.5 % of
Icp, and codes 0 to 31 span -8 % to +7.5 %. A raised rail means that the pump's imbalance lies
outside the DAC's range.

## Plots

The plots are drawn by `make plots RUN=<run folder>` (default `build/signoff/sitclk`) with the
scripts `doc/plot_*.py`. Each script prints the run files it read.

### Lock transient

![Lock and trim search at tt](lock_tt.png)

pll bench at tt, extracted cp_core, CI run of commit b1c5ba8. rstn rises at 0.1 us and the
control voltage rises from zero. The loop is within 0.05 % of 96 MHz 5.59 us later. The trim
search (shaded, 10.7 to 13.2 us) leaves the frequency inside the band, and ready rises at 16.2 us.

### Pump mismatch

![Pump mismatch against control voltage](mismatch.png)

cal bench on the extracted cp_core with the trim held at 0.85 V, CI run of commit b1c5ba8. The
line is seed 1 and the band spans the 8 seeds. After the trim the mismatch stays within 1.03 %
over the range, and it is largest at 1.1 V. The run of b1c5ba8 printed only the points after the
trim. The bench now prints the points before it too, and the plot draws both from the next run.

### VCO tuning

![VCO tuning curves](vco_tuning.png)

vco bench, schematic, loaded by the divider and clk_out, CI run of commit b1c5ba8. V96 lies
between 0.780 and 0.966 V at the three corners, and between 0.730 and 0.966 V with the supply at
either end.

### Loop gain, control ripple and phase noise

These come from the model bench's outputs (`loop_gain.csv`, `ripple.csv` and `phase_noise.csv`
for each corner) and are drawn by `doc/plot_loop_gain.py`, `doc/plot_ripple.py` and
`doc/plot_phase_noise.py`. The ripple plot sets the model beside the transistor run of pfd,
extracted cp_core and loop_filter at trim codes 0 and 31. The phase noise is an estimate from
.noise, not a transient noise run. They are not yet drawn, because the run of b1c5ba8 predates
the model bench.

### Layout

![cp_core layout](cp_core_layout.png)

cp_core as drawn in Magic from the kit's device generators, 39,896 um² (see the note on the
cp_core layout).

## Open items

- The loop model, and with it the spur, phase margin, jitter and ripple agreement rows and their
  plots.
- The calibration logic's own bench and its stock flow.
- The whole-loop bench takes about 55 CPU-minutes a corner on the extracted core, over its budget
  of 20.
- The net switching charge of the pump is 1.75 fC at tt (cp bench, extracted), over the 1 fC that
  the plan allows for the static phase offset. The offset row is still met.
