# cp_core layout

The charge-pump core is drawn by `layout/cp_core.tcl`, a Magic script that places the PDK's own
device generators and draws every wire and via itself. `make layout` runs it in batch and writes
`build/mag/cp_core.mag` with its device cells beside it, and `build/gds/cp_core.gds`.
`make layout-png` redraws the picture below from that GDS. The size table at the top of the script
must follow `ip/cp_core.sp`, because LVS compares the total width of every device.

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
nets (au, dnb) do not go out to the right-hand columns: each gets a short metal3 column at the middle
of its own contacts, at least 1.6 um from the next. Every femtofarad there slows the drivers' weak
turning-off edges, which set how long a source takes to move from one leg to the next.

## Matching

- The PMOS array holds 255 fingers of 1 um by 2 um (xmpr 40, xmup 184, DAC bits 16, 8, 4, 2 and 1)
  in 9 rows of 29. The places are filled in point-symmetric pairs, nearest the centre first, each pair
  going to the device with the largest share still to place. xmbit0 takes the centre, and the six
  spare places are the corners. A full ring of dummy fingers with gate, source and drain on vdd
  surrounds the array.
- The NMOS array holds the down source and every mirror fed from ibias at unit density: 19 fingers
  of 8 um by 2 um in one row, mirror-symmetric about xmcpsink, with a dummy at each end. The
  schematic's 16 um fingers are drawn as two 8 um fingers, so that every device but xmcpsink has an
  even count. xmhalf (0.5 um by 5 um) is no unit of the array and sits in row 1.
- The replica buffer's input pair and its loads are each an ABBA quad of single fingers.
- Each source's three legs are drawn in the same order (dum, out, cap) on their cascode's drain
  track, the up legs in row 6 and the down legs in row 4. nup and ndn never leave their row.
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
dummies. Magic's netlist has 448 MOSFETs, 88 of them shorted dummies, and the merged one has the
schematic's 90. Every extracted capacitor is kept. The merged netlist is named as cp_core's
`extracted` netlist in both configurations, so signoff compares it with the schematic and with
Magic's capacitance before any bench simulates it. A cal run took 103 s of CPU on Magic's netlist
and 41 s on the merged one. Each merged device takes one mismatch draw for its whole area, as
the schematic's devices do.

## Sign-off

In the CI run of commit b1c5ba8 `signoff run signoff/cp_core.toml` ends SIGNOFF PASS. The extraction
is capacitance only.

| Check | Result |
|---|---|
| DRC | no violation in the KLayout deck or in Magic's full rules |
| LVS | the merged netlist matches the schematic (90 MOSFETs, 3 MIM capacitors, 18 ports) |
| Extraction | 3913 fF of wiring capacitance, area 39,896 um2 |
| Planted fault `dac_lsb_wrong_net` | caught by LVS |

| Row, extracted layout | Limit (uA) | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| icp_up: up current at vctrl 0.85 V, code 16 | 47.5 to 52.5 | 49.98 | 49.87 | 50.04 |
| icp_dn: down current at vctrl 0.85 V, code 16 | 47.5 to 52.5 | 50.19 | 50.45 | 49.75 |

The extracted netlist replaces the wire loads that the schematic used to carry. Extracted with
the first floorplan's final drivers (0.42 um turning-off devices), the nets carried:

| Net | Former wire load (fF) | Extracted (fF) |
|---|---|---|
| vctrl | 15 | 36 |
| dum | 25 | 163 |
| vcap | 15 | 93 |
| nup | 8 | 19 |
| ndn | 8 | 13 |
| nus | 20 | 322 |
| vbp | 30 | 401 |
| ibias | 40 | 63 |

The nus, vbp and dum figures are dominated by the array's tracks and the capacitors' metal4 plate
leads. nds, the down cascode's source, carries 53 fF, and each leg gate 12 to 14 fF. The vcap
wiring adds 9 % to Ccal, so the calibration step is about 9 % smaller than planned.

## In the loop

The extracted core stands in for the schematic in every bench of `signoff/sitclk.toml`. Its first
extraction left 6.8 fC (tt) to 7.9 fC (ss_cold) of net switching charge each cycle, because the
drivers' weak turning-off devices had been sized without the 12 to 14 fF of leg-gate wiring. The
drivers were resized for the extracted core (Design failures, Charge pump core), and the CI run
of this commit gives:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| net switching charge, 1 ns pulses at 0.85 V (fC, cp bench) | -1.75 | -0.16 | -0.77 |
| DAC LSB (uA, cp bench) | 0.248 | 0.238 | 0.254 |
| static phase offset, whole loop (ps, pll bench) | +15.9 | -34.9 | -18.6 |
| worst mismatch after the trim over 24 runs (%, cal bench) | 1.71 | 1.53 | 1.71 |
| worst precharge residue over 24 runs (mV, cal bench) | 0.09 | 0.63 | 0.08 |

## Open points

- The net switching charge at tt (1.75 fC) is over the 1 fC of the plan, though the static phase
  offset meets its row at every corner.
- The whole loop takes about 55 CPU-minutes a corner on the extracted core (Design failures,
  Whole loop).
