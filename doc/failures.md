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

- **Switching charge seven times larger once extracted.** The first extraction of the drawn core
  left -6.8 fC (tt) to -7.9 fC (ss_cold) of net charge into vctrl each cycle with up and dn
  pulsing together, against 0.24 and 1.23 fC on the schematic, which would have set a phase
  offset near 150 ps. The leg gates carry 12 to 14 fF of extracted wiring, and the up legs turned
  on 170 ps after the down legs at tt because the dum leg's weak 0.42 um turning-off PMOS had to
  pull that wiring up. Making every weak device stronger made it worse (-12.4 fC at tt), since
  the out legs then also turned off sooner. Speeding only the up source's turn-on (the dum leg's
  turning-off PMOS 1 um, its NAND 1.68 um, the out leg's turning-on NMOS 4 um) and the down
  source's turn-off (the out leg's turning-off NMOS 1 um) gives -0.79, +1.32 and -0.12 fC at
  tt, ss_cold and ff_hot on the extracted core (`signoff run signoff/cp_core.toml`, cp bench).
- **Phase offset of 63 ps at ss_cold.** With those drivers a whole-loop run at ss_cold still gave
  -63 ps, because the cp bench reads the charge at 0.85 V while the loop locks at 0.97 V there,
  where the up legs turn off later (+2.5 fC at 0.97 V). The out leg's turning-off PMOS is 0.48 um
  now, which moves ss_cold most. The CI run of commit b1c5ba8 gives 15.9, 34.9 and 18.6 ps at tt,
  ss_cold and ff_hot, with -1.75, -0.16 and -0.77 fC in the cp bench at 0.85 V.
- **Extracted core four times slower to simulate.** Magic's extraction keeps each of the 255
  PMOS and 19 NMOS array fingers, and the 88 shorted dummies, as devices of their own (448 in
  all), and a cal run took 103 s of CPU against 41 s for the same netlist with each device's
  parallel fingers merged. `scripts/merge_fingers.py` merges them after `signoff extract`, and
  the merged netlist is what every bench simulates (the `extracted` key). It keeps every
  extracted capacitor, and signoff checks it against the schematic like the layout. Each merged
  device takes one mismatch draw for its whole area, as the schematic's devices do.

- **Switching charge followed the supply.** The drivers turned each leg on with a strong edge
  and off with a weak one, and the weak edge's delay followed vdd. On the ss, -40 C die the net
  charge of a pfd-driven pair at V96 went from +2.0 fC at 1.62 V to -2.4 fC at 1.98 V on the
  extraction, which put the offset at that crossing near the 50 ps row. Every out and dum gate
  edge is strong now, and interlocks set the order: on each source the out leg turns off only
  once the dum leg conducts, and the other way round, so a source never collapses. The dn path
  reaches its out leg through one more stage than up, so an inverter pair (dn_early_n,
  dn_late) holds the down dum leg back two stages. The extraction then gives -0.70 to +1.10 fC
  over the three process corners at 1.62 and 1.98 V (`charge` bench, project row
  switching_charge).
- **Starved turning-off edges, tried and dropped.** Driving the off-edges from a bias current
  made their delay grow with supply, because the down gate falls from vdd (-4.7 fC offset and
  -1.5 to -2.4 fC from 1.62 to 1.98 V on the extraction), and charge sharing at the starving
  device added an up-edge jump that grew with vdd.
- **First interlocked cut.** Up's pulse came out two stages longer than dn's, which the dn_late
  pair mends. That pair was first 1 um and routed to the far columns (59 fF), so the down dum leg
  came back late, both down legs were off at once, down_legs fell to 0.16 V and the down pulse
  carried 20 fC instead of 50 fC. It is stronger now and wired on short local columns.
- **Charge bench's tail read the ringing.** Integrating the last 5 ns of the window with `meas
  integ` read up to 0.1 fC from the current's point-to-point ringing at the 2 ns step. The bench
  compares the whole window with one ending 5 ns earlier in Python instead.

## Calibration bench

- **Mismatch read 6 to 9 % before and after the trim.** The first cal bench read each source alone
  into vctrl for 100 ns. The idle leg of the other source then drove dum to a rail (the replica
  buffer can return only its 20 uA tail), which disturbed the shared bias and coupled into vctrl,
  so the readings moved by several microamperes. The bench now reads Iup - Idn with both sources
  pumping together, where dum stays at rest, and reads each source alone only for 20 ns at vcal
  to scale the result. The same core then reads 1.1 % before and 0.64 % after the trim at tt.

- **Mismatch windows ran into the vctrl ramps.** Each 40 ns reading ended at the midpoint of the
  next 2 ns ramp of vctrl, so it carried part of the instrument's charging current, about
  -0.12 uA in the first five steps and +(1.1 V - vcal)·C/80 ns in the last, 1.2 % of Icp at vcal
  0.6 V (design review RV1). The readings now end 5 ns before each ramp. Moved 5 ns earlier, they
  then still changed by up to 30 nA, because each 0.1 V step disturbs the mirror gates through
  the sources' gate-drain capacitance and vbp recovers through its diode with a time constant
  of about 40 ns. Every step is held 200 ns now (300 ns for the first) and read from 150 ns,
  which costs 0.6 us of each run, and the same reading moved 5 ns earlier changes by 2 to 7 nA.
- **Readings of one code differed by 32 nA between vcal 0.6 and 1.1 V.** With the windows settled,
  one seed at tt still read 64 and 96 nA at 0.8 V for the same code 17. Device bypass leaves
  each reading 10 to 30 nA of numerical error, because the bypassed devices' currents are
  extrapolated within the voltage tolerance. With bypass off the two runs agree within 0.2 nA
  (`make cal-windows`). CI keeps bypass, which costs 0.06 % of Icp against the 2 % row and saves
  about a third of each run.

## Phase detector

- **Reset pulse spread 2.5 times.** The first cut's reset was 0.94 to 2.32 ns over the corners,
  because the trip point of an inv_1 after the RC delay drops at ss_cold. An lvt threshold inverter
  sized for a mid-supply trip, a nand2_2 driver and a smaller RC give 0.66 to 1.19 ns.
- **Bench measures failed.** `{vdd}` is not expanded inside `.control`, so every threshold was
  wrong. The bench takes the level from `v(vdd)`.
- **Lock detector's delay not measured at ss_cold.** The pfd bench first drove the lock
  detector with the same 5 ns pulses as the reset checks. At ss_cold the delay's RC node reached
  0.38 V before div fell again, so div_late never rose. The detector's pulses are 20 ns wide now,
  as a reference half period (41 ns) always is. The first RC (47 kOhm, 80 fF) also gave 4.6 ns at
  tt, and 31 kOhm gives 3.10, 4.20 and 2.40 ns at tt, ss_cold and ff_hot. The three slip readings at
  25, 220 and 270 ns read the same with each time moved 5 ns either way (ss_cold and ff_hot).
- **up rose 11 to 18 ps after dn.** With ref and div coincident, up crossed half supply 10.9 to
  18.2 ps after dn at every corner and supply end (charge bench, extracted core), because both
  leave the PFD through a buf_2 and cp_core's drivers put 20 um of gate on up and 14 um on dn. The
  skew acts as a phase offset at the pump's input. The inverter that makes dn_n is 6 um PMOS and
  5 um NMOS now (4 and 4 before), which loads dn like up. Balanced this way, the bench's pair gave
  up to +1.94 fC at 1.62 V (its deck with the widths edited in the extraction). That pair was the
  first after the operating point, though, where the floating inner nodes of the drivers' series
  stacks sit at leakage levels, and it carried 0.3 to 1.2 fC more than every later pair (the note
  on the loop offset). Widening the down out leg's pull-ups (xmhdo1, xmhdo2) to 9 um centred that
  pair but raised the loop's offset predicted by short decks to +22 ps at tt, so they stay 6 um.
  The bench reads the second of two pairs now. On the re-extracted core it gives -0.48 to
  +0.45 ps of skew and -0.93 to +0.82 fC of net charge at both supply ends on every process corner
  (project rows pfd_skew and switching_charge).

## Comparator

- **Offset bench wrong at ss_cold.** The first cmp_offset bench ramped the input in 1 mV steps at a
  1 ns step ceiling and read a systematic offset of -14 mV at ss_cold with nominal devices. Every
  fourth decision near the trip point came out wrong, because ngspice's default trtol of 7 let the
  step grow across the clock edge. With trtol=1 the nominal offset is within the bench's 1 mV
  resolution at every corner, and two seeded runs at ss_cold agree with a run at reltol 1e-4 and a
  20 ps ceiling. A run at a 100 ps ceiling with the default trtol still differed by up to 3 mV at
  1.1 V common mode, so the ceiling alone is not enough.

- **Hysteresis and a wrong first decision.** A NAND SR latch hung directly on the StrongARM nodes
  loads them according to its state. Isolating inverters and a NOR SR latch removed it.
- **Kickback of 37 to 61 mV on Ccal** at 1.15 V common mode. Each input now also drives an lvt MOS
  capacitor whose channel is tied to clk and empties as the input device's channel forms. The
  kickback is 2.7 to 4.5 mV (open: about 1 mV was planned).
- **Offset sigma 4.9 mV.** The first sizes (pair 8/1, latch 1/0.15) left too little margin against
  the 10 mV (3 sigma) budget. The pair is 12/1 and the latch 2/0.6 now, for about 2.9 mV sigma in
  32 seeded runs at tt.
- **Offset over 8 mV on the drawn comparator.** The first extraction of `layout/comparator.tcl`
  gave 8.26 mV at tt (seed 12) and 9.26 mV at ss_cold (two of 16 seeds over) against 6.74 mV on
  the schematic (`cmp_offset`, 16 seeds). The spread was the same on both netlists (sigma 2.2 to
  3.6 mV at tt over 48 seeds), so 8 mV sat only 2.2 to 2.6 sigma out at 1.1 V common mode and
  which seed came out worst moved with the extraction's device order. A 10 mV shift of one input
  device's threshold moved the offset 9 to 10 mV, one of the NMOS latch's 0 to 3 mV, and a latch
  four times larger changed nothing. The input pair is 24/1 um now, for sigma 1.6 to 2.2 mV at
  tt over 48 seeds on the extraction and a worst of 5.26 mV over 16 seeds at any corner.
- **Kickback grew with the pair.** With the pair doubled, the cancellation devices no longer
  balance the corners: the extracted comparator draws 7.2, 17.2 and 10.7 fC at tt, ss_cold and
  ff_hot at 1.15 V common mode (`comparator` bench, 1 pF source), against 5.8, 10.6 and 12.0 fC
  for the same sizes on the schematic and 2.8 to 4.6 fC for the 12/1 pair. A longer cancellation
  device moves ff_hot by about 17 fC per um and ss_cold by only 4, because the slow decision at
  ss_cold lets more of the input devices' charge in before the output moves. They are 6/3.4 um
  (0.85 of the channel area), the least worst corner on the extraction. The kickback has no row.
  In the cal bench on the extraction (tt and ss_cold, seeds 1 and 2, vcal 0.6 and 1.1 V) the
  mismatch after calibration stays at 0.06 to 0.16 % and the precharge error at 0.04 to 0.30 mV.
- **Last decision read fell off the run.** The comparator bench ended at 525 ns, and its last read
  of the held output sits near 524.4 ns and later at ss_cold, so a slower comparator read nothing
  there. The run ends at 530 ns.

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
- **Power-down switch starved the NMOS bias.** A first power-down put an NMOS switch in series
  between xmpn and nb. With en high it starved the footers' mirror, so fmax at tt fell to 177 MHz
  and the ring started at only 22 MHz at ss_cold. nb is now clamped to vss by an NMOS whose gate is
  the bleed's switched end (nbleed), which sits within 10 mV of vss while en is high and follows ni
  to vdd while en is low, so nothing is in series with the mirror (vco and startup_vco benches,
  schematic).
- **Ring drew current with en low.** With only the two series switches and ni pulled to vdd, nb
  floated at about 0.43 V at ff_hot, the footers mirrored xmpn's leakage and the ring drew about
  0.33 uA, and r5 settled at 0.33 to 0.61 V with the output buffer conducting. The nb clamp above
  and a PMOS that parks r5 at vdd stop both (powerdown bench, 1.72 uA at ff_hot for the whole IP).
- **Ring nodes of 5.3 to 5.9 fF in the first drawn VCO.** Most of it was drain-to-source
  coupling along full-length contact strips (about 1.2 fF a node) and the unused gate pads that
  the kit's generator draws on every finger of a two-finger device at minimum length. Contacts
  now cover the middle fifth of each ring finger, with metal1 only at the wired end, and each
  ring device is two pad-less single-finger cells on one drain, joined by a poly bar of its own.
- **Source strips cut off in LVS.** Tcl's expr turned a contact coverage of "+43" into 43, which
  centred the metal1, and metal1 that missed the contact left source strips unconnected. The
  signs are built as strings, and the via coverage is kept above half of what the diffusion
  coverage leaves.
- **Floating dummy resistor segments.** The resistors' dummy segments were left unconnected,
  which made ngspice's matrix singular and a vco run 4.5 times slower (92 s of analysis). Both
  ends of every dummy segment are tied to the guard ring and the ring to vss.
- **r5 over 3 fF and the ring nodes 19 % apart.** With stages 1 2 3 above the NMOS row and 5 4
  below it, the extraction gave r1 to r5 2.77, 2.76, 2.93, 2.90 and 3.33 fF against at most 3 fF
  a node and 10 % between them (`ring` bench of `signoff/vco.toml`). About fifteen placement
  variants moved no node by more than 0.03 fF. Extractions with parts left out showed where r5's
  excess sat: xmoff_r5 cost it 0.26 fF, o1's column 0.015 fF, and the rest was its turn up to
  stage 1's gate contact. Stage 1's NMOS gate contact now sits below the NMOS row on r5's own
  metal2 track, so r5 runs straight like r4, and xmoff_r5's drain lies under that contact. The
  nodes are 2.69 to 2.93 fF, 8.5 % apart, and the five stage delays at tt agree within 3.4 %.
- **CI failed on the ring bench's CPU time.** The first CI run with the drawn blocks printed
  every verdict and then exited 1, because `scripts/cpu_time.py` fails on a command bench whose
  log holds no CPU figure, and the VCO's ring-capacitance bench printed none. It prints `cpu_s`
  now, as every command bench does.

## Start-up

- **Start-up bench stopped at 0.54 us.** With an ideal 10 uA source into ibias, the pin rose far
  above the low supply while the cascode bias was still off, and the transient stopped with
  "timestep too small" at a body diode of the ibias diode. The bench's bias source now runs out
  of compliance 100 mV below its supply, as the mirror that feeds the pin would.
- **One start-up bench cost 134 s.** The pump core and the ring in one deck took 134 s at tt,
  against 8 s and 16 s apart, because the ring's edges set the step for every device. They are two
  benches now.

## Loop model

- **Model ripple 3.5 to 6.6 dB off the transistors.** The first model placed the pump's switching
  charge from one pulse-pair run at mid-code and let the earlier source's pulse carry Icp from
  the PFD's output edge. Its balancing phase offset was then off by about 0.5 fC a cycle, and the
  ripple at the end codes missed the ripple run by 3.5 to 6.6 dB. The model bench now measures
  the switching charge at the calibrated code and at codes 0 and 31, and two more pair runs with
  ref and then div early by 100 ps give each advance pulse's charge per ps and its position. The
  model then agrees within 0.5 dB at every corner.
- **Ripple run not at the loop's own offset.** The ripple run places div at the model's offset,
  so each cycle leaves 0.08 to 0.42 fC of net charge, whose own ripple (about 38 uV per fC at
  12 MHz) is as large as the doublet's. Read raw, the transistor ripple missed the model by up to
  8.2 dB (ss_cold, code 31). The bench now reads that charge from vctrl's drift and takes its
  ripple out with the filter's impedance as built, because in lock it is zero, and prints the raw
  ripple and the charge beside the result (the note on the ripple run's accuracy).
- **That correction was as large as the answer.** At ss_cold, code 31 the correction took the
  ripple from 15.98 to 6.38 uV (design review RV4). Each code is now run at its own balancing
  offset: a short run at the model's offset reads the net charge, the measured advance gain turns it
  into an offset step, a second short run refines it, and the ripple is read at the null of the
  two. The correction that remains is 0.003 to 0.12 dB in the runs made while designing.
- **End-code advance gains split the mismatch change across both sources.** The DAC sits in the up
  source alone, so only the up advance gain moves with the code. Splitting the change missed the
  first step by up to 7 %.
- **Net charge read from vctrl's drift was biased by a start packet.** With the redrawn drivers
  the first edges put about 1.25 fC more into the filter, which vctrl alone shows for four more
  cycles. At ss_cold, code 31 it read 0.015 fC where the filter held 0.045 fC, and the residual
  correction read 0.40 dB. The charge is read from C1·v(nz) + C2·v(vctrl) now.
- **Balanced runs over their CPU budget.** The first balanced form took 578 to 919 CPU-s a
  corner. Short balancing runs at reltol 3e-6 (0.35 us) and a 0.6 us reading run, with the later
  edge of every copy aligned, give 433 to 451 CPU-s.

- **Jitter from one bias node and a trip-point stage.** The first estimate referred only the
  PMOS bias node ni to the control input, while the footers' node nb carries about 210 against
  42 nV/√Hz referred to vctrl at 1 MHz (design review RV3), and it integrated a trip-point
  .noise of one stage, most of which a switching stage does not collect. The estimate now
  weights ni, nb and their cross-spectrum by each node's own frequency sensitivity, and takes
  the ring's part from the impulse sensitivity function (the note on the jitter check).
- **Bias sensitivities off by a few percent.** The bias nodes settle over several ns after a
  current step, and a least-squares fit of the frequency mixed that settling with the step. The
  sensitivity is now the mean frequency over whole periods against the node's mean voltage over
  the same span.
- **ISF read-out windows picked up the next impulse.** Windows placed on the reference copy's
  edges read a shifted copy's edge after the next impulse had started (19.6 ps spread at
  ss_cold). They are placed on each copy's own edges, for a 0.2 to 0.6 ps spread. An impulse
  at mid-swing could also make a node cross the level three times, so crossings of opposite
  sense closer than an eighth of a period are dropped.
- **Flicker near the harmonics left out.** Flicker first entered only through the ISF's mean,
  but the footer's flicker at 100 MHz is still 30 % of its white level. It now also enters
  through the ISF's Fourier coefficients, which raises the ring's part by 5 to 7 %.
- **Transient-noise check stalled or kept one seed.** The seeded sources in the V-to-I stepped
  the gate current of its input device, and vctrl came straight from an ideal source, so the run
  stopped with "timestep too small". The control input is held at V96 through 10 MOhm on the
  real loop filter. The header that signoff writes already sets the seed, and ngspice keeps the
  first seed it reads, so the check writes its own header without that line.
- **Model's offsets 4 to 24 ps from the balancing ones.** The pair run read the first pulse pair
  after the operating point, where the floating nodes inside the drivers' series stacks sit at
  leakage levels (the note on the loop offset). It reads the second pair now, a reference period
  later. At tt the model's offset at codes 0, 31 and the searched code then lies within 1.4, 0.2
  and 0.2 ps of the one that balances the ripple run (`signoff sim ... model --corner tt`). The
  pair run takes 100 to 113 s against 52 s.
- **Model short at the searched code at tt (open).** With up and dn balanced, the 12 MHz ripple
  at the searched code fell from 0.95 to 0.24 uV at tt. The model gives 0.146 uV there, so the
  spur agreement is 4.30 dB (limit 3) and the residual correction 0.34 dB (limit 0.3), while
  both end codes agree within 0.06 dB and ss_cold and ff_hot agree within 0.19 dB. The model
  takes the trimmed mismatch from the DC sweep at V96, and 0.1 uV of ripple is about 80 nA of
  mismatch, 0.16 % of Icp. We tried three things at tt (model bench, extracted core):

  | Attempt | Transistors (uV) | Spur agreement (dB) | Residual correction (dB) |
  |---|---|---|---|
  | before, pair run on the first pair (model 0.174 uV) | 0.249 | 3.11 | 0.32 |
  | pair run on the second pair (model 0.146 uV from here on) | 0.240 | 4.30 | 0.34 |
  | ripple runs at halved reltol and step | 0.239 | 4.27 | 1.03 |
  | ripple runs of 1.5 us | 0.240 | 4.31 | 1.66 |

  The transistors' figure holds within 0.001 uV over tolerance and run length, so the miss is
  the model's and not the run's. The residual charge at that code is 0.3 aC against a standard
  error of 0.3 aC, and its correction is large only beside so small a ripple. Both rows stand
  in `signoff/pending`.
- **Noise runs lost the ring on the extracted VCO.** The jitter estimate found stage 1's devices
  by their schematic names, and Magic's extraction numbers its devices (X1, X2 and so on) and
  lists some PMOS drains as sources, so the model bench stopped with "vco lacks ring stage
  devices". Each stage is now found from its ring node: the input pair has a ring node on its
  gate and the stage's output on its channel, and the header and footer share the pair's other
  channel node. The kit's fixed-width resistors of the extraction also put their noise one
  instance level down (xn0_x54.x0.rbody), and the bias-device deck of the jitter check probed en
  inside the VCO, where it is a port. Both are read correctly now, and the tests hold a numbered,
  drain-swapped netlist and a wrapped resistor.
- **The searched code at tt moved further from the model.** With the VCO drawn, V96 at tt fell
  from 0.827 to 0.805 V. The model's ripple at code 17 there fell from 0.146 to 0.034 uV and the
  transistors' from 0.240 to 0.190 uV, so the spur agreement at that code went from 4.30 to
  14.99 dB and the residual correction from 0.34 to 1.19 dB. Both rows stay open with the three
  attempts above. No further attempt was made in this step.

## Whole loop

- **pll bench over its CPU budget.** The first pll run at tt did not finish in 40 minutes: with a
  50 ps step ceiling the whole loop took 262 s of CPU for each microsecond (3.4 ms an iteration,
  most of it device evaluation of about 400 transistors). Device bypass, KLU and a 500 ps ceiling
  between the ring's edges brought the 20 us run to 2363 s at tt (39 minutes). ngspice holds
  trtol at 1 in a deck with XSPICE devices, and every option that loosens the truncation test on
  its own (xtrtol 2, chgtol, reltol 5e-3) lets the divider's phase wander by 47 to 173 ps rms from
  one reference cycle to the next. A 150 ps ceiling in place of 500 ps cuts that wander and a
  quarter of the rejected steps, which pays for reltol 2e-3. The run now takes 2118 s at tt and
  1982 s at ss_cold on the schematic, still over the 20 minute budget. It is kept, because the
  run length is set by the product's lock wait and the whole loop must be transistors.
- **pll bench slower on the extracted core (open).** With cp_core's merged extraction (1035
  capacitors) the same options took 3265 to 3434 s a corner in the CI run of commit b1c5ba8, and the
  whole sign-off took 258 CPU-minutes of benches and 59 minutes on 8 cores, against 20 minutes a
  corner, 100 CPU-minutes and 30 minutes. We then ran the first 2 us of that run's tt deck by
  itself with ngspice, two decks at a time. The extracted core took 237 s and 266 s in two
  identical runs (78,851 iterations each), the schematic core 222 s (79,466 iterations), and the
  extracted core with its 438 coupling capacitors under 0.1 fF removed 233 s. Those capacitors are
  not worth removing. The extraction costs about 6 % of the run. CI's pll runs in that run took about 40 %
  longer than these, because three more pll runs shared the machine for its first 35 minutes.
  The CI run of commit e89d55c, with nothing else on the machine, took 2002 to 2124 s a corner
  for pll and 2272 s for the 72 cal runs. With the model bench (338 to 360 s a corner), the flow
  and the faults' reruns added, the sign-off took 200 CPU-minutes and 48 minutes on 8 cores. The
  pll run at its product length needs about 35 CPU-minutes a corner, so three corners alone
  exceed CI's 100 CPU-minutes, and the slowest one sets a wall time above 30 minutes. The budget
  is missed and stands in `signoff/pending`. The times also move from run to run: the CI run of
  commit f67b35b, with the same benches and figures and one more pll run on the machine, took
  2936 to 3103 s a corner for pll, 3585 s for cal, 252 CPU-minutes of benches and 63 minutes of
  sign-off. A shorter SETTLE (about 8 %) is not tried yet.
- **Sign-off over the previous release's CPU time (open).** The CI run of commit 066167a took
  3014 to 3096 s a corner for pll (a 19 us run now, 32 reference cycles after ready), 3576 s for
  the 72 cal runs, 607 to 630 s a corner for the model bench, 279 CPU-minutes of benches and 56
  minutes of sign-off, against 200 CPU-minutes and 48 minutes before. The cal runs are 0.6 us
  longer for the settled mismatch windows, the comparator's offset row runs 16 seeds, the model
  bench holds three balanced ripple runs and the ISF runs, and the charge, margin and drift
  benches are new (about 13 CPU-minutes together). The pll and cal times match the slower of the
  two earlier CI runs (2936 to 3103 s and 3585 s for commit f67b35b), so much of the change is the
  machine's load from run to run, which we have not separated from the redrawn drivers' cost. The
  lock flag, which lets the trim search start at lock, is the planned way to shorten the pll run.
- **Sign-off back under its budget, model bench over its share (open).** Three changes shortened
  the pll run: the lock flag starts the search 1.0 to 1.3 us after the 0.05 % point instead of at
  10.73 us, SETTLE is 12 cycles instead of 36, and the run ends 44 cycles after its own ready
  instead of at a fixed 19 us. A 24-cycle tail was tried first and left the offset's standard error
  at 5.67 ps at ss_cold, so the tail is 40 cycles. In the CI run of commit 7d18b85 the pll run
  simulated 13.25 to 15.17 us in 1269 to 1516 CPU-s a corner, and the benches took 156
  CPU-minutes against 210. The model bench took 716 to 743 s a corner against its 400 s share,
  because its pair run reads a second pair now (126 to 135 s) and its ripple runs take 525 to
  545 s. The same cal deck took 18 s a run in that CI run and 50 s in the previous release's, so
  part of the drop is the machine.
- **Trim at code 0 while the loop acquired.** The first whole-loop run with en read trim 0 from
  en rising to the search, where cal_ctrl's reset gives 16. With ref gated by en, no clock edge
  reaches cal_ctrl while en is low, and Verilator, whose signals start at 0 and not at X, never saw
  a falling edge on rstn, so the asynchronous reset never ran in the co-simulation. The Icarus
  reset test did not show it, because Icarus takes X to 0 as an edge. The co-simulation libraries
  are now built with `--x-initial-edge`, and the outputs hold 16 from time zero (a 10 ns deck of
  the wrapper alone with every input low).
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
- **Precharge residue in mismatch samples.** The nominal runs left at most 6.8 mV between vcap and
  dum after a precharge cycle at ss_cold, but three of the 24 seeded runs there left more than the
  8 mV project row, at worst 10.7 mV (vcal 0.85 V, sample 2). A run of that sample that probed
  vcap, dum, the buffer's output current and the gate's current showed that the replica buffer was
  not the limit: its output current stayed between 11 and 21 uA, under its 20 uA tail except for a
  few ns. The lvt transmission gate (1 um NMOS, 2 um PMOS) was, at about 25 kOhm with 0.77 V of
  gate drive on each half at 0.85 V. With Ccal it made a 28 ns time constant, so the 83 ns precharge
  cycle left 5 % of a 200 to 600 mV step. The gate is 4 um and 8 um now. The same sample leaves
  0.63 mV, and all 24 seeded runs at ss_cold leave 0.09 to 0.64 mV (`signoff sim ... cal --corner
  ss_cold --samples 8`, schematic). Widths of 2 and 4 um left 2.5 mV in the same sample.
