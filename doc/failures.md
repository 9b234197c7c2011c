# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are schematic
figures from `signoff sim` at the corner named.

## Charge pump core

- **Pump current 10 % low.** A plain ibias diode ran at a drain-source voltage of 0.64 V while the
  sinks sat at 0.03 to 0.12 V, so Icp was 45 uA. The diode is now taken at its cascode's drain, and
  the cascode-bias diodes are sized so that the mirrors sit near 0.2 V.
- **Trim LSB twice its target.** DAC bits drawn as single fingers of 1 to 16 um gave an LSB of
  0.58 uA and a range of -7.3 to +10.2 % through the narrow-width effect. The reference, the main
  up source and every bit now use 1 um fingers, and the LSB is 0.248 uA at tt.
- **DC sweeps slow.** Every DC point of the core fails plain Newton and falls back to gmin stepping
  (0.17 s a point), because the PMOS reference loop takes its diode at the cascode drain. The cp
  bench sweeps in 50 mV steps. Transient runs are not affected.
- **Up leg opened late.** 6 um PMOS legs with weak pull-ups of L = 0.3 um left the up leg on
  after its edge and injected +2.7 fC at ff_hot. The legs are 3 um now and the weak devices are
  minimum length.
- **Switching charge above target (open).** The net charge into vctrl with up and dn pulsing 1 ns
  together is -1.9 fC at ss_cold, about -1.3 fC of it switching, against about 1 fC planned. The
  spread over corners comes from the lvt PMOS legs' timing against the NMOS legs. Widening the
  PMOS legs to 4 um did not help.

## Calibration bench

- **Mismatch read 6 to 9 % before and after the trim.** The first cal bench read each source alone
  into vctrl for 100 ns. The idle leg of the other source then drove dum to a rail (the replica
  buffer can return only its 20 uA tail), which disturbed the shared bias and coupled into vctrl,
  so the readings moved by several microamperes. The bench now reads Iup - Idn with both sources
  pumping together, where dum stays at rest, and reads each source alone only for 20 ns at vcal
  to scale the result. The same core then reads 1.1 % before and 0.64 % after the trim at tt.

## Phase detector

- **Reset pulse spread 2.5 times.** The first cut's reset was 0.94 to 2.32 ns over the corners,
  because the trip point of an inv_1 after the RC delay drops at ss_cold. An lvt threshold inverter
  sized for a mid-supply trip, a nand2_2 driver and a smaller RC give 0.66 to 1.19 ns.
- **Bench measures failed.** `{vdd}` is not expanded inside `.control`, so every threshold was
  wrong. The bench takes the level from `v(vdd)`.

## Comparator

- **Hysteresis and a wrong first decision.** A NAND SR latch hung directly on the StrongARM nodes
  loads them according to its state. Isolating inverters and a NOR SR latch removed it.
- **Kickback of 37 to 61 mV on Ccal** at 1.15 V common mode. Each input now also drives an lvt MOS
  capacitor whose channel is tied to clk and empties as the input device's channel forms. The
  kickback is 2.7 to 4.5 mV (open: about 1 mV was planned).
- **Offset sigma 4.9 mV.** The first sizes (pair 8/1, latch 1/0.15) left too little margin against
  the 10 mV (3 sigma) budget. The pair is 12/1 and the latch 2/0.6 now, for about 2.9 mV sigma in
  32 seeded runs at tt.

## VCO and divider

- **Ring too fast.** The first ring ran 277 MHz at 0.85 V because its inverters were too small.
  They are 8/4 um now and set the stage capacitance.
- **No headroom at ss_cold.** A standard-threshold PMOS diode left the V-to-I drain near 0.45 V at
  ss_cold, 1.62 V, and the frequency went flat above 1.0 V. The diode, the headers and the bias
  mirror are lvt now.
- **V96 spread too wide.** A supply-tracking bleed of about 70 % of the lock current spread V96
  from 0.53 to 1.0 V over the corners, because Vsg/R varies 0.65 to 1.4 times. The bleed resistor
  was doubled and the degeneration halved, for 0.73 to 0.97 V over the corners at both supply ends.
- **VCO bench too slow.** A staircase at a 10 ps step limit took over 11 CPU-minutes. A coarse
  staircase finds the bracket and a short fine pass runs on two points either side of V96.

## Whole loop

- **pll bench over its CPU budget.** The first pll run at tt did not finish in 40 minutes: with a
  50 ps step ceiling the whole loop took 262 s of CPU for each microsecond (3.4 ms an iteration,
  most of it device evaluation of about 400 transistors). Device bypass, KLU and a 500 ps ceiling
  between the ring's edges brought the 20 us run to 2363 s at tt (39 minutes). ngspice holds
  trtol at 1 in a deck with XSPICE devices, and every option that loosens the truncation test on
  its own (xtrtol 2, chgtol, reltol 5e-3) lets the divider's phase wander by 47 to 173 ps rms from
  one reference cycle to the next. A 150 ps ceiling in place of 500 ps cuts that wander and a
  quarter of the rejected steps, which pays for reltol 2e-3. The run now takes 2118 s at tt and
  1982 s at ss_cold, still over the 20 minute budget. It is kept, because the run length is set
  by the product's lock wait and the whole loop must be transistors.
- **Start of the ring set by round-off.** The ring's operating point is its metastable point, and
  changing only the linear solver moved a divider edge by 12 ns after 3 us. The pll and vco
  benches now pin one stage low by `.ic` at the start.
- **cal bench over its CPU budget.** A cal run took 99 s at ss_cold with a 200 ps ceiling. Bypass,
  KLU and a 1 ns ceiling give 26 s, with mismatch figures within 0.15 % of the slower run.
- **lock_us read 13.9 us at ss_cold.** The first lock measure asked every 8-cycle window up to the
  end of the run to stay within 0.05 %, so it counted the re-settling after the search releases
  hold (0.067 % for about 0.7 us at ss_cold, after the trim moved from 16 to 18). The search opens
  the loop on purpose and the specification's lock is the lock from a discharged filter, so
  lock_us is now judged up to the search's start (6.9 us at ss_cold). The error between release
  and ready is printed on its own as settling_error_pct, and the error after ready stays a row.
- **Precharge residue in mismatch samples (open).** The nominal runs leave at most 6.8 mV between
  vcap and dum after a precharge cycle at ss_cold, but three of the 24 seeded runs there leave more
  than the 8 mV project row, at worst 10.7 mV (vcal 0.85 V, seed 2). The row now runs the seeds
  too, and stands in the pending list. This is the first attempt at the row.
