# VCO layout

The VCO is drawn by `layout/vco.tcl`, a Magic script that places the PDK's own device
generators and draws every wire and via itself. `make layout-vco` runs it in batch and writes
`build/mag/vco/vco.mag` with its device cells beside it, and `build/gds/vco.gds`. The script
reads every device's model, width, length and finger count, and both resistors' width and
length, from `ip/vco.sp`, and holds only how each device is wired and placed. LVS checks that
wiring against the schematic. The block is 41.6 um by 61.0 um (2,536 um2), with the two
poly resistors on the right.

![VCO layout](vco_layout.png)

## Floorplan

| Row, bottom up | Contains |
|---|---|
| 1 | buffer PMOS xpb2, xpb3 |
| 2 | buffer NMOS xnb2, xnb3, the V-to-I's xmi, xmen_deg, xmen_bleed |
| 3 | footers xnf1 xnf5 xnf2, diode xmnd, xnf4 xnf3, a dummy at each end, then xmoff_nb |
| 4 | lower ring PMOS: xmoff_r5, xpb1, xpi5, xpd4, xpi4, xpd3 |
| 5 | ring NMOS, shared by both halves of the ring, and the loads' NMOS |
| 6 | upper ring PMOS: xpi1, xpd1, xpi2, xpd2, xpi3 |
| 7 | headers xph1 xph5 xph2, diode xmpd, xph4 xph3, xmpn, a dummy at each end, then xmoff_ni |

Rows 1 to 3 and 7 are built as in cp_core: a tap strip, the gate tracks, the devices, then the
source and drain tracks, metal1 vertical and metal2 horizontal, with a metal3 column on the
right for every net that leaves its channel. The headers are ordered as their stages stand
below them, so each p net runs a short way along the header channel. p1 to p3 drop to the
upper PMOS on metal3, p4 and p5 cross the ring to the lower PMOS on metal4, and s1 to s5 leave
the NMOS row on metal4 for the footers' channel. The power-down devices sit beside what they
switch: xmoff_ni at the header row's end, xmoff_nb at the footer row's end, xmoff_r5 under
stage 1's gate contact, and xmen_deg and xmen_bleed next to xmi.

xrdeg is one 16.6 um segment of res_high_po_0p69 and xrbleed three 46.67 um segments of
res_high_po_0p35 in series, each between two dummy segments of the same generator call and
inside its guard ring. The dummies are tied to the ring, and the ring to vss. Left floating,
the dummies made the simulator's matrix singular and a vco run 4.5 times slower.

Every diffusion is within 8 um of a tap: the rows' tap strips, ntap columns in both ring
PMOS rows, one ptap in the NMOS row for each pair of loads, and the resistors' guard rings.

## Ring

Stages 1, 2 and 3 run left to right above the NMOS row and stages 5 and 4 right to left below
it, half a pitch (2.75 um) over, so the NMOS row holds all five inverters' NMOS with the upper
stages at its top edge and the lower ones at its bottom edge. Each stage is a PMOS and an NMOS
of two fingers on one drain. Its input is one poly contact on the NMOS finger bar, with a
poly line up the input-side finger to the PMOS bar, and its output is a metal1 column from
drain to drain 0.25 um to the other side. Each ring node is then a minimum-width metal2 track
in its channel from that column to the next stage's contact, with its load on the way.

The two ends of the fold are drawn differently. r3 turns down on metal3 through the NMOS row
at stage 3's drain, and stage 3's load sits below with the lower stages' loads. Stage 1 has
its NMOS bar and gate contact below the NMOS row instead, on r5's track, and its input finger
continues up through the channel to the PMOS bar. r5 is then a straight metal2 track like r4,
with no turn.

The extraction showed that most of a ring node's capacitance sits in and next to the devices,
so the ring devices are drawn for it:

- The generator puts a gate pad on each finger of a two-finger device at minimum length, and
  the unused pad loaded the ring node. Each ring device is two single-finger cells abutted on
  their drain strip, without pads, joined by a poly bar of our own.
- Full-length strips put about 1.2 fF of drain-to-source coupling on each node. Contacts now
  cover the middle fifth of each finger, and metal1 only the wired end: the drain's at the
  channel and the sources' at the far side.
- The dummy loads take their gate by a poly line across the channel and one contact, as the
  stages do.
- xmoff_r5's drain lies directly under stage 1's gate contact, so its metal1 runs straight up
  into that contact and adds no track or via to r5.

## Matching

- The five headers, xmpd and xmpn are one row of 4 um by 0.5 um lvt fingers with a dummy at
  each end, xmpd in the middle.
- The five footers and xmnd are one row of 2 um by 0.5 um fingers with a dummy at each end,
  xmnd in the middle.
- r1 to r4 each drive a copy of the buffer's first stage, so the five nodes carry the same gate
  load. All five loads are placed the same way beside their stage.
- Both resistors have a dummy segment on each side.

## Ring-node capacitance

`benches/vco_layout.py` sums every extracted capacitor on each ring node of the merged
netlist. The project rows hold each node to 3 fF and the five to 10 % of their mean.

| Node | Extracted (fF) |
|---|---|
| r1 | 2.69 |
| r2 | 2.76 |
| r3 | 2.93 |
| r4 | 2.90 |
| r5 | 2.81 |
| (max - min) / mean | 8.5 % |

Both rows are met. About 1.5 fF of every node is coupling inside and next to the devices:
gate to drain of the stage that drives it and of the stage it drives (0.24 to 0.28 fF each),
drain to source (0.24 fF PMOS, 0.19 fF NMOS) and the load's gate to drain (0.18 to 0.27 fF). The
rest is wire to vdd and vss, 1.2 fF on a straight node. r3 is the largest because of its
metal3 turn through the NMOS row, which adds about 0.15 fF to vss and 0.15 fF to s3.

r5 was 3.33 fF with its turn on metal3 up the left of stage 1 and xmoff_r5 placed apart.
Extractions with parts of the layout left out showed where that went:

| Change, from the layout with r5 at 3.33 fF | r5 (fF) |
|---|---|
| xmoff_r5 left out | 3.07 |
| o1's metal3 column left out | 3.31 |
| both left out | 3.06 |
| stage 1's contact below the NMOS row, r5 without a turn | 2.90 |
| and xmoff_r5's drain under that contact | 2.81 |

The buffer's output route costs r5 only 0.015 fF, so the buffer is left where it is. Moving
r3's turn onto stage 3's drain strip raised r3 to 2.95 fF, and moving stage 3's source stack
further from the turn gained 0.014 fF but broke the metal3 spacing, so r3 keeps its turn.

The stage delays show the balance that matters. At tt and V96 (0.805 V) on the extraction,
the five stages take 2.029 to 2.100 ns for a rising and a falling edge together, within 3.4 %.

## Simulated netlist

`make extract-vco` runs `signoff extract` on the layout and then `scripts/merge_fingers.py`.
Magic's netlist has 57 MOSFETs, 4 of them the rows' shorted dummies, and 8 resistor segments;
the merged one has the schematic's 43 MOSFETs, the resistor segments and 235 capacitors,
200.8 fF in all. The merged netlist is vco's `extracted` netlist in `signoff/vco.toml`.

## Sign-off

`signoff run signoff/vco.toml` takes 81 s of CPU and ends SIGNOFF PASS. The extraction is
capacitance only.

| Check | Result |
|---|---|
| DRC | no violation in the KLayout deck or in Magic's full rules |
| LVS | the layout matches the schematic uniquely, 5 ports |
| Extraction | 200.8 fF of wiring capacitance, area 2,536.5 um2 |
| v96 at tt, 0.65 to 1.05 V | 0.805 V |
| ring_wire, at most 3 fF | 2.93 fF (r3) |
| ring_balance, at most 10 % | 8.5 % |

## In the loop

The figures below are from `signoff sim` of the vco, startup_vco and powerdown benches with
the extracted VCO, and with the schematic of `ip/vco.sp`, which has no wire loads and carries
the dummy loads. The last column is the schematic as it was before (2 fF on each ring node,
5 fF on clk, no dummy loads, single-finger ring devices). The vco bench's extracted columns
are from the present layout. The extracted startup_vco and powerdown figures are from the CI
run of commit 6e6722b, on the present layout, and the other columns from runs made while drawing.

| Corner | Supply (V) | V96 (V) extracted | schematic | before | Kvco (MHz/V) extracted | schematic | before | fmax (MHz) extracted |
|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 0.805 | 0.773 | 0.827 | 218 | 225 | 209 | 301 |
| tt | 1.62 | 0.804 | 0.771 | 0.827 | 222 | 231 | 213 | 257 |
| tt | 1.98 | 0.822 | 0.788 | 0.841 | 208 | 214 | 200 | 336 |
| ss_cold | 1.62 | 0.938 | 0.901 | 0.968 | 212 | 228 | 202 | 207 |
| ss_cold | 1.98 | 0.894 | 0.862 | 0.922 | 218 | 228 | 207 | 306 |
| ff_hot | 1.98 | 0.780 | 0.736 | 0.783 | 196 | 198 | 191 | 351 |
| ff_hot | 1.62 | 0.723 | 0.689 | 0.733 | 220 | 224 | 214 | 291 |

The divider divides at fmax at every point. V96 stays in 0.65 to 1.05 V with 112 mV to spare
at ss_cold, against 82 mV before: the shared drains take more junction off each ring node than
the extraction adds. Kvco stays in 150 to 250 MHz/V everywhere, so nothing was resized.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup_vco ring at control 0 V (MHz), extracted | 43.9 | 31.0 | 46.6 |
| same, schematic / before | 47.8 / 42.4 | 34.0 / 29.1 | 51.9 / 47.4 |
| powerdown idd_off (uA), extracted | 0.015 | 0.007 | 1.85 |
| same, schematic / before | 0.015 / 0.013 | 0.007 / 0.001 | 1.85 / 1.70 |

The dummy loads cost supply current, because each is a small inverter driven by slow ring
edges. At V96 the VCO draws 81 uA at tt and 129 uA at ff_hot on the extraction, against 74 and
103 uA before.
