# Loop offset

The loop locks where the pump's net charge over one reference cycle is zero. The static phase
offset that the pll bench reports (div edge minus ref edge, both read at half supply on ref_i and
div at the PFD's inputs) is the phase at which the advance pulse cancels the rest of that charge:
the drivers' switching charge, the up/down mismatch over the reset pulse and any skew between up
and dn. On the core of the CI run of commit 066167a the pll bench read +15.8 to +17.1 ps at the
three corners, and a tight run on the ss, -40 C die at 1.98 V read +30.79 ± 0.19 ps (the note on
the crossed corners). The charge bench's pulse pair put the balance within a few ps of zero at
tt. We looked for what the pair leaves out.

## Runs

Each run is a short deck of the PFD, cp_core and whatever the step adds, made by `signoff sim` of
a scratch configuration with the sign-off's cells, so cp_core is its merged extraction and the
PFD, VCO (for V96) and loop filter are schematics. The trim is the DC search's code, as in the
charge bench. Each step changes one thing:

| Step | Deck | Read |
|---|---|---|
| first pair | the charge bench's earlier form: one coincident edge pair from the operating point, vctrl held at V96 | net charge, turned into a balancing offset with the advance gains that the model bench's pair run measures at the same corner |
| locked pair | the same deck with five edge pairs, one a reference period | net charge of each pair, turned into an offset in the same way |
| filter | vctrl on loop_filter instead of the held source: the model bench's ripple run at offset 0, its offset step from the measured advance gain, a second ripple run there and the secant of the two | balancing offset, reltol 3e-6 |
| input paths | as filter, with ref_i from an and2_2 (en high) and 15 fF, and div from a buf_2 behind an x1 stage and 10 fF, as in sitclk | balancing offset between ref_i and div at half supply |
| loop trim | as input paths, at the code that cal_ctrl's search ends on in the whole loop, where it differs from the DC search's | balancing offset |

A ripple run costs 14 to 25 CPU-s, and a whole condition 2.5 to 4.3 CPU-minutes.

## Core of commit 066167a

Balancing offsets in ps, positive where div lags ref:

| Condition | First pair | Locked pair | Filter | Input paths | Loop trim | pll bench |
|---|---|---|---|---|---|---|
| tt, 1.8 V | -0.3 | +13.8 | +13.0 | +20.3 | 17, same | +17.1 ± 1.9 |
| ss_cold, 1.62 V | -20.4 | +1.2 | +1.3 | +20.5 | 19: +15.0 | +16.4 ± 3.4 |
| ff_hot, 1.98 V | +9.1 | +14.8 | +14.0 | +17.6 | 16, same | +15.8 ± 1.6 |
| ss, -40 C, 1.98 V | +7.3 | +24.2 | +23.2 | +31.1 | 18, same | +30.79 ± 0.19 (tight), +33.4 ± 10.3 |

The last step lands within 1.7 standard errors of the pll bench at every corner, and within 0.4 ps
of the tight run on the ss, -40 C die at 1.98 V, so the short decks hold what sets the offset.
It has four parts:

- **The first pair is not a locked cycle.** With vctrl held, the first pair gave +0.02, +1.09,
  -0.47 and -0.41 fC at the four conditions, and every later pair -0.74, -0.07, -0.77 and
  -1.36 fC, the same to 0.001 fC from the second pair on. That is 5.7 to 21.6 ps of offset.
- **The input paths add +3.6 to +19.3 ps**, most on the slow die at 1.62 V (next section).
- **The filter moves the balance by less than 1 ps** against the held source.
- **One code of trim moves it by -5.5 ps** at ss_cold, where the whole loop's search ends on 19
  and the DC search on 18.

The skew between up and dn (11.8 to 18.2 ps with up late on this core) is inside every column,
because every deck has the PFD driving the core.

## Floating nodes in the drivers

A probe of the locked-pair deck at tt compared every node of the drivers just before the first
and the second pair. Only the inner nodes of series stacks whose two devices are both off between
pulses differ:

| Node | Before the first pair (V) | Before every later pair (V) |
|---|---|---|
| gate_up_dum_pullup (between xmgdup1 and xmgdup3) | 1.648 | 0.844 |
| gate_down_out_pullup (between xmhdo1 and xmhdo2) | 0.352 | 0.499 |
| gate_down_dum_pulldown, gate_down_dum_interlock | 0.065 | 0.003 |

At the operating point these nodes sit where leakage puts them, and after a pulse they keep what
the pulse left. With all four preset by `.ic` to their locked values, the first pair gives
-0.731 fC against -0.736 fC for the later pairs. Presetting gate_up_dum_pullup alone gives
-0.559 fC. The charge bench therefore reads the second of two pairs now.

The model bench's pair run still starts from the operating point, so the loop model's switching
charge and the offset it places the first ripple run at carry the same error. This is why its
ripple runs have to move 4 to 24 ps from the model's offset to balance.

## Input paths

In sitclk, ref_i comes from the and2_2 that gates ref with en and carries 15 fF of wire, and div
comes from the divider's buf_2 with 10 fF. A slower clock edge delays a flip-flop more past its
half-supply point, so the up flip-flop fires later than the crossing the pll bench reads. Two
more runs on the ss_cold, 1.62 V condition (core with the balanced skew, below) split the step:

| ref_i | div | Balancing offset (ps) |
|---|---|---|
| the filter step's buf_2, no wire | the same | -14.1 |
| and2_2, 15 fF | the same and2_2 path | -14.0 |
| and2_2, 10 fF | buf_2, 10 fF | -12.8 |
| and2_2, 15 fF | buf_2, 10 fF | +5.2 |

Identical paths reproduce the filter step, and the gate type moves the balance by 1.2 ps. The
5 fF of extra wire on ref_i moves it by 18 ps. Equal loads on ref_i and div in sitclk would take
this part out.

## Core with the balanced skew

The inverter that makes dn_n is 6 um PMOS and 5 um NMOS (4 and 4 before), so dn carries the same
load as up (the note on design failures, Phase detector). The charge bench gives -0.48 to +0.45 ps of skew
and -0.93 to +0.82 fC on the second pair at both supply ends on every process corner. The same
steps on this core:

| Condition | First pair | Locked pair | Filter | Input paths | Loop trim |
|---|---|---|---|---|---|
| tt, 1.8 V | -8.1 | +4.0 | +3.7 | +11.1 | 17, same |
| ss_cold, 1.62 V | -36.0 | -15.1 | -14.1 | +5.2 | 19: -0.6 |
| ff_hot, 1.98 V | +1.1 | +6.2 | +6.0 | +9.6 | 16, same |
| ss, -40 C, 1.98 V | -3.9 | +12.5 | +12.0 | +19.9 | 18, same |

When these steps were run the whole loop had not been run on this core, so the last step of each
row was a prediction of its offset: -0.6 to +19.9 ps, against +15.0 to +31.1 ps for the same steps
on the earlier core. The trim codes are those of the earlier core's whole-loop runs.

The whole loop was then run on this core with the lock flag, the pll bench's 40-cycle tail at the
three corners (CI run of commit 7d18b85) and a 24-cycle tail on the ss, -40 C die at 1.98 V
(`make -j2 tight-loop` and the bench's options):

| Condition | Predicted (ps) | Whole loop (ps) | Trim |
|---|---|---|---|
| tt, 1.8 V | +11.1 | +8.9 ± 1.6 | 17 |
| ss_cold, 1.62 V | -0.6 | -2.9 ± 3.6 | 19 |
| ff_hot, 1.98 V | +9.6 | +6.7 ± 2.4 | 16 |
| ss, -40 C, 1.98 V | +19.9 | +13.3 ± 3.6 (tight), +16.4 ± 3.0 | 18 |

Every whole-loop figure lies 2.3 to 6.6 ps below its prediction. In these runs the phase is still
settling through the filter's zero after ready, so the mean over the tail carries part of that
settling (the note on the pll bench's accuracy). The three corners are now within 10 ps of zero,
and the slow die at 1.98 V is not. The input paths remain the largest part we have not taken out.
On this core they add +3.6 to +19.3 ps (the table above), most at ss_cold, so equal loads on ref_i
and div would leave ss_cold near -22 ps while centring tt and ff_hot. We have left them as they
are.

Widening the down out leg's pull-ups (xmhdo1, xmhdo2) from 6 to 9 um had centred the first
pair's charge (-0.87 to +0.88 fC), but the same steps then gave +15.5 ps for the locked pair and
+22.2 ps for the input paths at tt, and +22.6 ps at ss_cold (+17.2 ps at the loop's trim). That
change was dropped.
