# sitclk datasheet

sitclk multiplies a 12 MHz crystal reference by 8 to give a 96 MHz clock. The loop is a
charge-pump PLL with a tri-state phase detector, a 50 uA current-steering charge pump, a
second-order filter, a five-stage current-starved ring VCO and a ripple divide-by-8. After lock the
pump trims its own up/down balance with a 5-bit DAC, which keeps the control ripple and the static
phase offset low over the control range.

Every figure below comes from the schematic netlists, run in ngspice by `signoff run` in CI at the
corners named. No block is drawn yet, so nothing here is extracted. Figures that the loop model
will give (spur, phase margin, jitter) are not available yet and are listed under Open items.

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

Schematic figures from the CI run of this commit (pll bench, whole loop in transistors with
cal_ctrl co-simulated, 20 us from rstn at 0.1 us).

| Parameter | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|
| lock time from a discharged filter, within 0.05 % over 8 reference cycles | 5.34 | 6.92 | 4.67 | at most 10 | us |
| frequency error after ready, worst 8-cycle window | 0.018 | 0.027 | 0.008 | at most 0.05 | % |
| static phase offset after ready (div after ref) | +10.2 | +23.0 | -15.2 | at most 50 (absolute) | ps |
| trim code after the search (16 at reset) | 17 | 18 | 16 | | |
| control voltage at lock | 0.827 | 0.966 | 0.783 | 0.6 to 1.1 | V |
| supply current, bias excluded | 0.187 | | | at most 0.9 at tt | mA |

Pump mismatch after calibration, over control 0.6 to 1.1 V with the trim held at vcal 0.6, 0.85 or
1.1 V, is at most 1.37 % over the three corners and 8 mismatch seeds (cal bench, 72 runs, limit 2 %,
stretch 1 %). Before calibration, at mid-scale, it reaches 5.71 %.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff,
1.98 V, 85 C, low R and C).

## Blocks

Schematic figures from block benches. Figures at the three corners are from the CI run of this
commit; the pump and comparator figures come from their own benches (`cp`, `comparator`), which
no row uses, run with `signoff sim` while designing.

| Block | Contents | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vco | lvt V-to-I with res_high_po degeneration, supply-tracking bleed, five starved stages | V96 (V) | 0.825 | 0.966 | 0.780 |
| | | Kvco (MHz/V) | 209 | 202 | 191 |
| | | top frequency, vctrl = vdd (MHz) | 288 | 197 | 344 |
| divider | three dfrbp_1 toggle stages | divides by 8 at the top frequency | yes | yes | yes |
| pfd | two dfrtp_1, RC reset delay into an lvt threshold inverter | reset pulse (ns) | 0.87 | 1.19 | 0.66 |
| cp_core | cascoded 46 uA up source with 5-bit DAC, 50 uA down source, three steering legs each | Iup / Idn at 0.85 V, code 16 (uA) | 50.0 / 50.2 | 49.9 / 50.5 | 50.0 / 49.8 |
| | | DAC LSB (uA) | 0.248 | 0.237 | 0.254 |
| | | net switching charge, 1 ns pulses (fC) | -0.71 | -1.90 | +0.80 |
| replica buffer | five-transistor OTA, 20 uA tail, 2 pF on dum | phase margin as a follower (deg) | 89.2 | 90.0 | 88.6 |
| comparator | StrongARM, lvt 12/1 input pair, kickback cancellation, NOR SR latch | decision time, 2 mV (ns) | 3.3 | 9.0 | 2.0 |
| | | kickback on 1 pF (mV) | 2.7 | 2.8 | 4.5 |
| loop_filter | 5.3 kOhm res_high_po, 120 pF and 8 pF cap_mim_m3_1 | zero, pole (plan) | 250 kHz, 4 MHz | | |

## Lock transient

![Lock and calibration at tt](lock_tt.png)

The plot is drawn by `doc/plot_lock.py` from the raw file of the pll bench at tt. The control
voltage rises from zero, the loop settles near 0.83 V within about 5.5 us, and the search between
10.7 and 13.2 us leaves the frequency inside the 0.05 % band.

## Open items

- The loop model, and with it the spur, phase margin, jitter and ripple agreement rows.
- The layout of cp_core and its extraction. Until then the mismatch rows are held on the
  schematic.
- The calibration logic's own bench and its stock flow.
