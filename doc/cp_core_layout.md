# cp_core layout

The charge-pump core is drawn by `layout/cp_core.tcl`, a Magic script that places the PDK's own
device generators and draws every wire and via itself. `make layout` runs it in batch and writes
`build/mag/cp_core/cp_core.mag` with its device cells beside it, and `build/gds/cp_core.gds`.
`make layout-png` redraws the picture below from that GDS. The script reads every device's model,
width, length and finger count from `ip/cp_core.sp`, so sizes are kept in one place. It holds only
how each device is wired and placed, and LVS checks that wiring against the schematic.

![cp_core layout](cp_core_layout.png)

## Floorplan

The devices sit in rows, NMOS at the bottom and PMOS at the top, with the metal3 columns and the
capacitors on the right. Every row is aligned to the right, so the short rows keep their tracks short.

| Row, bottom up | Contains |
|---|---|
| 1 | bias cascodes and the vcn diode, half-LSB unit, replica buffer input pair, precharge NMOS |
| 2 | mode decode, NMOS half |
| 3 | NMOS mirror array in a p+ guard ring |
| 4 | leg drivers (NMOS half), down cascode, down legs |
| 5 | leg drivers (PMOS half) |
| 6 | PMOS bias, DAC switches, replica buffer loads, precharge PMOS, up cascode, up legs |
| 7 | mode decode, PMOS half |
| 8 | PMOS mirror array in an n+ guard ring |

Gate contacts face down, so a row's gate tracks run below it and its source and drain tracks
above it. Metal1 runs vertically from every contact to its own metal2 track. A net that leaves its
row, and every port, gets a metal3 column on the right. The ports are labelled on their columns in
the schematic's order. Every row has a tap strip along its bottom edge and, outside the arrays, a
body tie every 10 um, which keeps every diffusion within the 15 um latch-up distance. One n-well
covers all PMOS rows.

The legs and their drivers sit together in rows 4 to 6. The six leg gates and the drivers' inner
nets (up_pumping_n, dn_n, dn_early_n, dn_late) do not go out to the right-hand columns: each gets a
short metal3 column at the middle of its own contacts, at least 1.6 um from the next. Every
femtofarad there delays a leg's edge, and the legs' timing sets the net switching charge.

## Matching

- The PMOS array holds 255 fingers of 1 um by 2 um (xmpr 40, xmup 184, DAC bits 16, 8, 4, 2 and 1)
  in 9 rows of 29. The places are filled in point-symmetric pairs, nearest the centre first, each pair
  going to the device with the largest share still to place. xmbit0 takes the centre, and the six
  spare places are the corners. A full ring of dummy fingers with gate, source and drain on vdd
  surrounds the array.
- The NMOS array holds the down source and every mirror fed from ibias at unit density: 19 fingers
  of 8 um by 2 um in one row, mirror-symmetric about xmcpsink, with a dummy at each end. The
  schematic gives the same finger counts (xmdn 10, xmbtail 4, xmref and xmprsink 2, xmcpsink 1),
  so every device but xmcpsink has an even count. xmhalf (0.5 um by 5 um) is no unit of the array
  and sits in row 1.
- The replica buffer's input pair and its loads are each an ABBA quad of single fingers.
- Each source's three legs are drawn in the same order (dum, out, cap) on their cascode's drain
  track, the up legs in row 6 and the down legs in row 4. up_legs and down_legs never leave their
  row.
- Ccal sits between the two halves of the dum capacitor, in a stack of three 22.36 um MIM squares
  whose plates leave on metal4. The vcap and dum columns each lie between quiet columns (vdd, vss,
  vcn) and away from vctrl, and a free place parts the columns of the six leg gates.

The array maps, top row first (U xmup, R xmpr, digits the DAC bits, D xmdn, T xmbtail, F xmref,
P xmprsink, C xmcpsink, dots dummies):

```
...............................     .DDTDDPFTDCDTFPDDTDD.
..UUURRU3UUUUUUURURRUUUUUUUU...
.RUUUUUURRU4UUUURURUUUUUU4U4UU.
.URU42UUUUUURUUR4UURU4URUUURUU.
.URU4UU3UUUUUU241URUUUUUUU3UUU.
.UUUUUURUUUU3UR0RU3UUUURUUUUUU.
.UUU3UUUUUUURU142UUUUUU3UU4URU.
.UURUUURU4URUU4RUURUUUUUU24URU.
.UU4U4UUUUUURURUUUU4URRUUUUUUR.
...UUUUUUUURRURUUUUUUU3URRUUU..
...............................
```

## Simulated netlist

`make extract` runs `signoff extract` on the layout and then `scripts/merge_fingers.py`, which
merges the parallel fingers of each device into one device of nf fingers and drops the shorted
dummies. Magic's netlist has 456 MOSFETs, 88 of them shorted dummies, and the merged one has the
schematic's 98. Every extracted capacitor is kept. The merged netlist is named as cp_core's
`extracted` netlist in both configurations, so signoff compares it with the schematic and with
Magic's capacitance before any bench simulates it. With the first drivers a cal run took 103 s of
CPU on Magic's netlist and 41 s on the merged one. Each merged device takes one mismatch draw for its whole area, as
the schematic's devices do.

## Sign-off

`signoff run signoff/cp_core.toml` on this layout ends SIGNOFF PASS. The extraction is
capacitance only.

| Check | Result |
|---|---|
| DRC | no violation in the KLayout deck or in Magic's full rules |
| LVS | the merged netlist matches the schematic (98 MOSFETs, 3 MIM capacitors, 18 ports) |
| Extraction | 4127 fF of wiring capacitance in 1092 capacitors, area 42,029 um2 |
| Planted fault `dac_lsb_wrong_net` | caught by LVS |

| Row, extracted layout | Limit (uA) | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| icp_up: up current at vctrl 0.85 V, code 16 | 47.5 to 52.5 | 49.98 | 49.87 | 50.04 |
| icp_dn: down current at vctrl 0.85 V, code 16 | 47.5 to 52.5 | 50.19 | 50.45 | 49.75 |

The extracted netlist replaces the wire loads that the schematic used to carry. The main nets
carry:

| Net | Former wire load (fF) | Extracted (fF) |
|---|---|---|
| vctrl | 15 | 38 |
| dum | 25 | 165 |
| vcap | 15 | 95 |
| up_legs | 8 | 19 |
| down_legs | 8 | 14 |
| up_mirror | 20 | 322 |
| vbp | 30 | 403 |
| ibias | 40 | 63 |

The up_mirror, vbp and dum figures are dominated by the array's tracks and the capacitors' metal4
plate connections. down_mirror, the down cascode's source, carries 54 fF, and the out and dum legs' gates
18 to 19 fF each. The vcap wiring adds 9 % to Ccal, so the calibration step is about 9 % smaller
than planned.

## Leg drivers

Each source steers between its out leg (vctrl), its dum leg and its cap leg. The first drivers
turned every leg on with a strong edge and off with a weak one, so that the next leg conducted
before the last one opened. The weak edges' delay followed the supply, so the net charge of a
pfd-driven pulse pair at V96 on that extracted core moved from +2.0 fC at 1.62 V to -2.4 fC at
1.98 V on the ss, -40 C die, against a budget of ±1.5 fC (design review RV2).

Every edge of the out and dum legs' gates is now strong, and interlocks set the order of the legs:

- on both sources the out leg turns off only once the dum leg conducts, and the dum leg only once
  the out leg conducts, so a source always has a path and never collapses;
- up turns its out leg on after one stage and its dum leg back on after two. dn needs one stage
  more for its out leg (dn_n), so an inverter pair (dn_early_n, dn_late) holds its dum leg back to
  three stages. Both out legs then lengthen their PFD pulse by one stage;
- the stages whose delay still moves with the supply are sized strong (the up source's NAND
  up_pumping_n, the dum leg's pull-up, dn_n and the inverter pair), and xmhdo1 and xmhdo2, which set
  the down out leg's turn-on, centre the charge.

The cap legs and the mode decode keep their sizes, so the calibration sequence is unchanged. Over a
pulse pair at ss, -40 C, 1.62 V, up_legs now moves by at most 0.07 V and down_legs by at most
0.22 V, against 0.14 and 0.35 V with the weak edges.

## In the loop

The `charge` bench measures the net switching charge as the model bench's pair run does: pfd
driving cp_core with ref and div coincident, vctrl held at the V96 that `vco_run` gives, the trim at
the code of the DC search, and i(vctrl) integrated from 2 ns before the edge to 30 ns after. The
project row switching_charge holds its magnitude under 1.5 fC at both supply ends on every process
corner. The figures below are from `signoff sim signoff/sitclk.toml charge --corner CORNER` on this
core, and the schematic column is the same bench with `--schematic`.

| Corner | Supply (V) | V96 (V) | Trim | Schematic (fC) | Extracted (fC) | CPU, extracted (s) |
|---|---|---|---|---|---|---|
| tt | 1.62 | 0.824 | 17 | +2.20 | +1.03 | 55 |
| tt | 1.98 | 0.839 | 17 | +2.13 | -0.70 | 52 |
| ss_cold | 1.62 | 0.967 | 18 | +1.14 | +1.10 | 58 |
| ss_cold | 1.98 | 0.921 | 18 | +2.30 | -0.36 | 60 |
| ff_hot | 1.62 | 0.730 | 16 | +2.09 | +0.79 | 53 |
| ff_hot | 1.98 | 0.780 | 16 | +1.87 | -0.44 | 52 |

The row is met on the extraction at every point, with 0.40 fC to spare at worst. The schematic has
no wire loads, reads up to 2.8 fC higher and misses the row at five points. The row is judged on the
extraction only. The bench takes 52 to 60 s of CPU a run, about 35 s of it in `vco_run`, so it sits
at its 60 s budget rather than well under it.

Moving the window's start by 1 ns either way or its end 5 to 15 ns earlier moves each figure by
at most 0.015 fC, and the pulse pair's current has settled 2.3 ns after the edge.

The same extraction at ss_cold gives, over 8 seeds at vcal 0.6, 0.85 and 1.1 V in the `cal` bench,
a mismatch after calibration of 0.04 to 0.44 % and a precharge residue of 0.08 to 1.04 mV. The
`buffer` bench gives 88.5 degrees of margin and `startup_cp` an Icp error of 1.08 % there.

## Open points

- The drivers load up with 20 um of gate and dn with 14 um, against about 8 and 7 um before, and
  the PFD's reset pulse in the charge bench is 0.61 to 1.09 ns over the six points.
- The whole loop took 41 and 47 CPU-minutes at the two supply crossings on this core (Crossed
  corners, Whole loop at the crossed supply corners), and its offsets there no longer follow the
  first release's fit against the net switching charge.
