# comparator layout

The comparator is drawn by `layout/comparator.tcl`, a Magic script that places the PDK's own
device generators and standard cells and draws every wire and via itself. `make
layout-comparator` runs it in batch and writes `build/mag/comparator/comparator.mag` with its device
cells beside it, and `build/gds/comparator.gds`. The script reads each device's model, width and
length from `ip/comparator.sp` and holds only how the devices are split, wired and placed, so LVS
checks that wiring against the schematic.

![comparator layout](comparator_layout.png)

## Floorplan

The StrongARM is mirror-symmetric about one vertical axis. Every device left of the axis has its
partner at the mirrored place on the right (xin_p and xin_n, xlatch_np and xlatch_nn, and so on),
and every net its mirror net (inp and inn, drain_p and drain_n, latch_p and latch_n). The rows,
bottom up:

| Row | Contains |
|---|---|
| 1 | xcancel_p and xcancel_n at the ends (one 6 um by 3.4 um finger each), xtail in two mirrored halves on the axis |
| 2 | lower half of the input quad: dummy, xin_n, xin_p, dummy |
| 3 | upper half of the input quad: dummy, xin_p, xin_n, dummy |
| 4 | NMOS latch pair |
| 5 | xpre_dp, xpre_lp, xlatch_pp, then their partners mirrored |
| 6 | SR latch of sky130_fd_sc_hd cells |

Rows 1 to 4 sit in one p+ guard ring and row 5 in an n+ guard ring inside its own n-well. Gate
contacts face down, so a row's gate tracks (metal2) run below it and its source and drain tracks
above it, and metal1 runs vertically from every contact to its own track. Nets that join rows
use metal3 columns placed in mirrored pairs: latch at ±0.72 um, drain at ±1.52 um, input at
±2.32 um and clk at ±3.12 um, with tail on the axis. vss and vdd leave each row on their own
tracks to the two sides of the guard rings.

The SR latch is one row of the kit's cells, placed from the kit's own views: a tap cell, xhold_b
(nor2_1), xsense_p (inv_1, flipped), a tap cell on the axis, xsense_n (inv_1), xhold (nor2_1,
flipped), xdrive (buf_1) and a tap cell. The two inverters are mirrored about the axis, so latch_p
and latch_n see the same load, and the latch columns come up directly under their inputs. set and
reset run on metal1, hold_b on metal2 and hold on metal2 and metal3. The cells' ground rail joins
the p+ ring by a metal1 strap on the left, and their power rail the n+ ring on the right.

| Port | Layer | Place |
|---|---|---|
| vdd | metal1 | right-hand strap |
| vss | metal1 | left-hand strap |
| clk | metal3 | bottom edge, left clk column |
| inp, inn | metal3 | bottom edge, input columns |
| out | metal1 | xdrive's output |

The block is 16.88 um by 51.04 um (861.47 um2).

## Matching

- Each input device (w = 24 um, l = 1 um) is split into two halves of two 6 um fingers. The halves
  form a common-centroid quad, xin_p over xin_n on the left and xin_n over xin_p on the right, so
  both devices have their centroid on the axis. Each quad row has a dummy finger at both ends,
  with gate, source and drain on vss. The script takes the dummy's size from xin_p's finger.
- The latch pairs, the precharge devices, the tail halves and the kickback devices are each a
  mirrored pair about the axis.
- The diagonals of the quad must cross. In row 2, inp takes the track nearer the devices and inn
  the farther one, and in row 3 the order is reversed. The two mirrored columns share one extent,
  so inp and inn are drawn with the same length on every layer and the same number of vias. The
  drain and latch nets swap their levels between rows in the same way.

The extraction shows the balance of the mirrored nets (fF, every extracted capacitor to the net):

| Net pair | p side | n side |
|---|---|---|
| inp, inn | 12.83 | 12.96 |
| drain_p, drain_n | 10.50 | 10.38 |
| latch_p, latch_n | 8.26 | 8.28 |

The largest asymmetry is in the coupling of each drain to the other input (0.161 fF from drain_n to
inp, 0.095 fF from drain_p to inn), where the quad's diagonals cross. Each input also couples
4.0 fF to clk, most of it along its kickback device, which the fit of that device takes in.

## Simulated netlist

`make extract-comparator` runs `signoff extract` on the layout and then
`scripts/merge_fingers.py`, which merges parallel fingers and drops the shorted dummies. Magic's
netlist has 44 MOSFETs (4 of them dummies), and the merged one the schematic's 29, counting the
transistors of the five standard cells. Every extracted capacitor is kept (88 capacitors,
94.3 fF). The input devices come out as w = 24 um, nf = 4, and the latch devices as w = 2 um,
nf = 2. Magic puts the whole diffusion area of a net onto one of its devices, so the two kickback
devices carry different ad and as. Both of their diffusions are on clk, so this moves only the
clk load.

## Sign-off

`signoff run -j 3 signoff/comparator.toml` takes 119 s of CPU (42 s on 3 cores).

| Check | Result |
|---|---|
| DRC | no violation in the KLayout deck or in Magic's full rules |
| LVS | the merged netlist matches the schematic (13 MOSFETs and 5 hd cells, 6 ports) |
| Extraction | 94.3 fF of wiring capacitance in 88 capacitors, area 861.47 um2 |
| offset, 16 seeds at tt | 4.26 mV at sample 1 against 8 mV |

The row runs at tt only, because 16 seeded runs cost about 95 CPU-s a corner. The sitclk row
cmp_offset covers the three corners.

## Benches on the extraction

The figures below come from `signoff sim` with a development copy of `signoff/sitclk.toml` that
names this layout and its merged netlist for the comparator. The schematic column is the same
bench run with `signoff/sitclk.toml`, whose comparator is the schematic without wire loads.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| comparator.decide_ns (limit 20) | tt | 2.92 | 3.87 |
| | ss_cold | 6.81 | 9.71 |
| | ff_hot | 1.91 | 2.48 |
| comparator.correct | every corner | 1 | 1 |
| comparator.kickback_mv | tt | 5.83 | 7.15 |
| | ss_cold | 10.59 | 17.22 |
| | ff_hot | 11.96 | 10.72 |
| cmp_offset.offset_mv, worst of 16 seeds (limit 8) | tt | not run | 4.26 |
| | ss_cold | not run | 5.26 |
| | ff_hot | not run | 4.26 |

The wiring on latch_p and latch_n (8.3 fF each, 2.1 fF of it between the two) slows the
regeneration, so the decision takes about 1.4 times as long as on the schematic. It stays within
20 ns at ss_cold with 10 ns to spare. In the waveform of the CI run of 2ff4e46 at ss_cold the
six decisions cross mid-supply 2.9 to 9.7 ns after their clock edges. The read 40 ns after the
edge gives the same level when moved 5 ns either way, and so does the held read 1 ns before the
next edge when moved 5 ns earlier. The last held read falls at 525.4 ns, inside the 530 ns run.

The `cal` bench on the extraction, seeds 1 and 2, with vcal 0.6 and 1.1 V:

| Corner | Trim codes | mismatch_pct (limit 2) | precharge_error_mv (limit 8 at ss_cold) |
|---|---|---|---|
| tt | 19, 17, 19, 17 | 0.06 to 0.14 | 0.04 to 0.16 |
| ss_cold | 21, 19, 21, 19 | 0.12 to 0.16 | 0.10 to 0.30 |

A cal run costs 22 to 24 s of CPU.

## Offset

The offset is set by the input pair. A 10 mV shift of one input device's gate moves the offset by
9 to 10 mV, one of an NMOS latch device by 0 to 3 mV (rising with the common mode), and one of any
other device by at most 1 mV. A 4 times larger NMOS latch left the spread unchanged, so the input
pair was doubled to w = 24 um. The kit's threshold mismatch falls as the square root of the gate
area, from 2.2 mV to 1.6 mV for the pair.

| Netlist | Input pair | Seeds | sigma at 0.6 V | sigma at 0.85 V | sigma at 1.1 V | Worst |
|---|---|---|---|---|---|---|
| schematic | w = 12 um | 48 at tt | 2.78 | 2.74 | 3.08 | 7.26 |
| extraction | w = 12 um | 48 at tt | 2.20 | 2.51 | 3.63 | 10.74 |
| schematic | w = 24 um | 48 at tt | 1.88 | 1.94 | 2.12 | 5.26 |
| extraction | w = 24 um | 48 at tt | 1.61 | 1.66 | 2.22 | 5.74 |
| extraction | w = 24 um | 16 at ss_cold | 1.68 | 1.88 | 2.80 | 5.26 |
| extraction | w = 24 um | 16 at ff_hot | 1.71 | 1.83 | 2.38 | 4.26 |

The schematic row for w = 24 um was run with kickback devices of 7 um by 3.2 um. Those devices
carry no signal current, so their size does not bear on the offset. With the larger pair 8 mV is
3.6 sigma at 1.1 V and tt, against 2.2 to 2.6 sigma before. Note that 16 seeds give sigma to about
20 %, so the ss_cold figure at 1.1 V is not a sign of a corner trend.

## Kickback

Without the cancellation devices the w = 24 um pair draws 114 fC from each input at 1.15 V common
mode and tt. Each cancellation device gives back the charge of its own channel, which grows with
its area and with the common mode, and its overlap, which grows with its width and the clk swing.
Both were swept on the schematic (widths 4 to 12 um, 0.8 to 1.1 of the input channel area) and
then the length was swept on the extraction:

| Cancellation device | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 6 um by 3.2 um | extraction | 13.1 | 18.7 | 8.4 |
| 6 um by 3.4 um | extraction | 7.2 | 17.1 | 10.8 |
| 6 um by 3.6 um | extraction | 9.2 | 16.3 | 14.2 |
| 6 um by 3.4 um | schematic | 5.8 | 10.6 | 12.1 |

Figures are the worst |charge| in fC over the six decisions of the `comparator` bench. The worst
decisions that set the spread are at 1.15 V. There ss_cold draws positive charge and ff_hot negative, and the
slower decision at ss_cold lets more of the input devices' charge in before the output moves. A
longer device moves the ff_hot figure by about 17 fC per um but the ss_cold one by only 4 fC per
um, so no size brings both corners down together. For every width in the schematic sweep the best
worst-corner figure was about 12 fC, against 2.8, 2.8 and 4.6 fC for the old pair. We chose
6 um by 3.4 um (0.85 of the input channel area), which is lowest at tt and keeps ss_cold and ff_hot
balanced on the extraction. The extraction draws more charge at ss_cold than the schematic
because its decision is slower (9.7 ns against 6.8 ns).

The larger kickback does not show in the calibration. The `cal` runs above end within 0.2 % of
mismatch and 0.3 mV of precharge error at tt and ss_cold.
