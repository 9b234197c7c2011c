# sitclk datasheet

sitclk multiplies a 12 MHz crystal reference by 8 to give a 96 MHz clock. The loop is a
charge-pump PLL with a tri-state phase detector, a 50 uA current-steering charge pump, a
second-order filter, a five-stage current-starved ring VCO and a ripple divide-by-8. After lock the
pump trims its own up/down balance with a 5-bit DAC, which keeps the control ripple and the static
phase offset low over the control range.

Every figure below comes from ngspice, run by `signoff run` in CI at the corners named. The pump
core (cp_core) is drawn and its extraction is simulated, and every other block is its schematic.
Figures that the loop model will give (spur, phase margin, jitter) are not available yet and are
listed under Open items.

## Operation

While rstn is low, the phase detector, the divider and cal_ctrl are held in reset and both filter
capacitors are discharged. After rstn rises the loop locks from vctrl = 0. cal_ctrl counts 128
reference cycles and then runs the trim search with the filter held. The search takes 30 cycles, the
loop then settles for 36 cycles, and ready rises 16.2 us after reset. rail is asserted with ready
when the search ended at code 0 or 31, which means that the pump's imbalance lies outside the DAC's
range.

| Phase | Reference cycles | Outputs |
|---|---|---|
| lock wait | 128 | hold = 0, trim = 16 |
| one trim bit | 6 | 1 cycle pre, 4 cycles cal and half, 1 cycle cmp_clk |
| search | 30 | hold = 1 |
| settle | 36 | hold = 0 |
| done | | ready = 1, rail |

cal_ctrl changes its outputs on the falling reference edge, half a cycle away from the phase
detector's pulses. cmp_clk rises half a cycle after cal falls.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| ibias | input | 10 uA into the pin from the supply, sitting at one Vgs |
| ref | input | 12 MHz reference, CMOS levels |
| rstn | input | active-low reset |
| clk_out | output | 96 MHz, hd buf_4 drive |
| ready | output | calibration finished |
| rail | output | trim ended at an end code |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| reference | | 12 | | MHz |
| bias current | | 10 | | uA |

## Performance

Figures from the CI run of commit b1c5ba8 (pll bench: the whole loop in transistors with cal_ctrl
co-simulated, 20 us from rstn at 0.1 us, cp_core extracted).

| Parameter | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|
| lock time from a discharged filter, within 0.05 % over 8 reference cycles | 5.59 | 6.84 | 4.50 | at most 10 | us |
| frequency error after ready, worst 8-cycle window | 0.0056 | 0.0103 | 0.0062 | at most 0.05 | % |
| static phase offset after ready (positive: div after ref) | +15.9 | -34.9 | -18.6 | at most 50 (absolute) | ps |
| standard error of that offset, over 45 cycles | 1.6 | 3.9 | 1.6 | | ps |
| trim code after the search (16 at reset) | 17 | 19 | 16 | | |
| control voltage at lock | 0.826 | 0.967 | 0.781 | 0.6 to 1.1 | V |
| supply current, bias excluded | 0.190 | | | at most 0.9 at tt | mA |

The frequency error and most of the offset's spread are the simulator's timing error, not jitter.
A run at reltol 1e-4 and a 100 ps step ceiling at tt (on the schematic) gives a frequency error of
0.0007 % and a cycle-to-cycle phase step of 0.93 ps.

Pump mismatch after calibration, over control 0.6 to 1.1 V with the trim held at vcal 0.6, 0.85 or
1.1 V, is at most 1.71 % over the three corners and 8 mismatch seeds (cal bench on the extracted
core, 72 runs, limit 2 %). 25 of the 72 runs are over the 1 % stretch row. Before calibration, at
mid-scale, it reaches 3.32 %. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R
and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

## Blocks

Figures at the three corners from the CI run of commit b1c5ba8. The cp figures come from `signoff run
signoff/cp_core.toml` in the same run, and the offset from the cmp_offset bench.

| Block | Contents | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vco | lvt V-to-I with res_high_po degeneration, supply-tracking bleed, five starved stages | V96 (V) | 0.825 | 0.966 | 0.780 |
| | | Kvco (MHz/V) | 209 | 202 | 191 |
| | | top frequency, vctrl = vdd (MHz) | 288 | 197 | 344 |
| | | ring at vctrl = 0, 2 us after a 1 us supply ramp (MHz) | 42.7 | 29.4 | 47.7 |
| divider | three dfrbp_1 toggle stages | divides by 8 at the top frequency | yes | yes | yes |
| pfd | two dfrtp_1, RC reset delay into an lvt threshold inverter | reset pulse (ns) | 0.87 | 1.19 | 0.66 |
| cp_core (extracted) | cascoded 46 uA up source with 5-bit DAC, 50 uA down source, three steering legs each | Iup / Idn at 0.85 V, code 16 (uA) | 50.0 / 50.2 | 49.9 / 50.5 | 50.0 / 49.8 |
| | | net switching charge, 1 ns pulses at 0.85 V (fC) | -1.75 | -0.16 | -0.77 |
| | | worst Icp error 2 us after a 1 us supply ramp (%) | 0.50 | 1.10 | 0.41 |
| replica buffer (extracted) | five-transistor OTA, 20 uA tail, 2 pF on dum | phase margin as a follower (deg) | 87.5 | 88.6 | 86.6 |
| comparator | StrongARM, lvt 12/1 input pair, kickback cancellation, NOR SR latch | worst offset over 8 seeds, 0.6 to 1.1 V common mode (mV) | 6.74 | 6.74 | 5.74 |
| loop_filter | 5.3 kOhm res_high_po, 120 pF and 8 pF cap_mim_m3_1 | zero, pole (plan) | 250 kHz, 4 MHz | | |

The core is drawn in Magic from the kit's device generators (see the note cp_core layout) and
covers 39,896 um2.

![cp_core layout](cp_core_layout.png)

## Lock transient

![Lock and calibration at tt](lock_tt.png)

The plot is drawn by `doc/plot_lock.py` from the raw file of the pll bench at tt in the CI run of
this commit (cp_core extracted). The control voltage rises from zero, the loop settles near 0.83 V
within about 5.6 us, and the search between 10.7 and 13.2 us leaves the frequency inside the
0.05 % band.

## Open items

- The loop model, and with it the spur, phase margin, jitter and ripple agreement rows.
- The calibration logic's own bench and its stock flow.
- The whole-loop bench takes about 55 CPU-minutes a corner on the extracted core, over its budget
  of 20.
- The net switching charge is 1.75 fC at tt, over the 1 fC of the plan.
