# Crossed corners

The locked corners pair the slow process with the low supply (ss_cold) and the fast process with
the high supply (ff_hot). The specification allows any supply from 1.62 to 1.98 V at any
temperature from -40 to 85 C, and the kit's res_high_po and cap_mim_m3_1 spread independently of
the transistors. We therefore run every block bench once at four crossed corners:

- ss_cold_high: ss, 1.98 V, -40 C, res and cap high
- ff_hot_low: ff, 1.62 V, 85 C, res and cap low
- ss_cold_rc_low: ss, 1.62 V, -40 C, res and cap low
- ff_hot_rc_high: ff, 1.98 V, 85 C, res and cap high

The configuration `corners/crossed.toml` holds these four corners, the block benches and rows
with the specification's limits and those of the project's own rows. It is kept out of
`signoff/` and includes no locked limits, because included files add up and the locked corners
would come along. CI does not run it. `make crossed` does.

The devices are nominal. The seeded mismatch runs of the calibration and comparator offset rows
stay at the three locked corners. The whole loop (pll) takes about 35 CPU-minutes a corner, so it
runs only at the two crossed supply corners (last section). The loop model is not run at the
crossed corners, so the loop's phase margin, spur and jitter there are not known.

## Run

The table's figures are from one run, `make crossed` (`signoff run corners/crossed.toml -j 2
--out build/crossed/run`), of commit 6e6722b. cp_core, the VCO and the comparator are their
merged extractions, as in sign-off (the configuration names each as its block's `extracted`
netlist), and the PFD, divider and filter are schematics. signoff's table calls every row "on the
schematic" because the configuration mixes extracted and schematic blocks. The run ended SIGNOFF
PASS. An earlier run, of commit 341d3f0 with every block but cp_core as a schematic, also met
every row.

## Results

Where a bench runs at three calibration voltages, the worst of the three is given with its vcal.

| Block | Figure | Limit | ss_cold_high | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high | Status |
|---|---|---|---|---|---|---|---|
| vco | V96 (V) | 0.6 to 1.1 | 0.894 | 0.723 | 0.871 | 0.877 | met |
| vco | divides by 8 at fmax | 1 | 1 | 1 | 1 | 1 | met |
| vco | Kvco at V96 (MHz/V) | reported | 218 | 220 | 238 | 180 | |
| vco | fmax, vctrl = vdd (MHz) | reported | 306 | 291 | 237 | 300 | |
| cp | up current at 0.85 V (uA) | 45 to 55 | 50.00 | 49.96 | 49.87 | 50.04 | met |
| cp | down current at 0.85 V (uA) | 45 to 55 | 50.47 | 49.79 | 50.45 | 49.75 | met |
| buffer | phase margin (deg) | at least 60 | 88.1 | 86.8 | 87.6 | 87.6 | met |
| pfd | reset pulse (ns) | 0.5 to 1.5 | 0.985 | 0.702 | 0.849 | 0.944 | met |
| comparator | every ±2 mV decision right | 1 | yes | yes | yes | yes | met |
| comparator | decision time (ns) | at most 20 | 8.52 | 2.78 | 9.71 | 2.48 | met |
| comparator | kickback at 1.15 V common mode (fC) | reported | 8.0 | 10.5 | 17.2 | 10.7 | |
| cmp_offset | offset, nominal (mV) | at most 8 | 0.26 | 0.26 | 0.26 | 0.26 | met |
| cal | mismatch after calibration (%) | at most 2 | 0.090 at 1.1 V | 0.144 at 1.1 V | 0.302 at 1.1 V | 0.205 at 0.85 V | met |
| cal | mismatch before calibration (%) | reported | 0.98 at 1.1 V | 0.15 at 1.1 V | 1.25 at 0.85 V | 0.18 at 0.6 V | |
| cal | final trim code | reported | 18 | 16 | 19 | 16 | |
| cal | precharge residue (mV) | at most 8 | 0.116 at 1.1 V | 0.161 at 1.1 V | 0.369 at 0.85 V | 0.268 at 1.1 V | met |
| startup_cp | Icp error after a supply ramp (%) | at most 10 | 1.11 | 0.62 | 1.06 | 0.36 | met |
| startup_vco | ring at vctrl = 0 after a supply ramp (MHz) | at least 10 | 39.1 | 48.5 | 39.2 | 36.0 | met |
| filter | R (kOhm), C2 (pF) | within 20 % of 5.3, 8 | 5.82, 9.04 | 4.71, 7.19 | 4.37, 7.20 | 6.27, 9.03 | met |

## Notes

- Every row is met at every crossed corner, and no block was changed for them.
- The supply crossings of the VCO repeat what the project row on V96 at both supply ends already
  holds on the locked corners. ff_hot_low gives 0.723 V against 0.726 V for ff_hot at 1.62 V
  in the run of the drawn VCO's own benches.
- The passives crossings move the VCO most. Low resistors at ss raise Kvco to 238 MHz/V and lower
  fmax to 237 MHz, while high resistors at ff lower Kvco to 180 MHz/V. Both stay inside the
  architecture's budget of 150 to 250 MHz/V.
- The mismatch after calibration is 0.30 % at worst, against 1.56 % in the run of commit 341d3f0,
  whose core had the first leg drivers and whose comparator was a schematic with half the
  present input pair. We have not taken that difference apart.
- The comparator's kickback is largest at ss_cold_rc_low (17.2 fC), as at ss_cold, because the
  slow decision lets more of the input devices' charge through (Design failures, Comparator).
- The comparator offset bench resolves 1 mV. The nominal offset is inside one step at every
  corner, and all four print the same value.
- The cal bench lists precharge_error_mv in `as_printed`. Its values sit far below the 8 mV
  limit, and without that key signoff takes them for a figure that lost its unit prefix and leaves
  the row unmeasured.

## Whole loop at the crossed supply corners

The locked corners pair the slow cold die with the low supply and the fast hot die with the high
one. The leg drivers' delay moves with the supply, so we also run the whole loop on the slow cold
die at 1.98 V and on the fast hot die at 1.62 V. `make -j2 crossed-loop` runs the pll bench at
both, side by side, each with the corner's res and cap:

- `signoff sim signoff/sitclk.toml pll --corner ss_cold --at vdd=1.98 --out build/crossed-loop/ss_cold_1v98`
- `signoff sim signoff/sitclk.toml pll --corner ff_hot --at vdd=1.62 --out build/crossed-loop/ff_hot_1v62`

`--at vdd=` sets the deck's `vdd` parameter, which feeds the supply, the bias and load supplies,
the reference and reset sources and cal_ctrl's bridges (each run's `run.sp` reads `.param
vdd=1.98` or `.param vdd=1.62`), and the bench's post-processing reads the same supply. After the
runs the target prints each run's supply and figures. cp_core is its merged extraction with the
interlocked leg drivers (cp_core layout note, Leg drivers), and the VCO, comparator, PFD, divider
and loop filter are schematics. The runs use the pll bench's own options (reltol 2e-3, 150 ps
step ceiling) and stop 32 reference cycles after ready.

| Run | Lock (us) | Static phase offset (ps) | Frequency error after ready (%) | Trim | CPU (s) |
|---|---|---|---|---|---|
| ss_cold die, 1.98 V | 6.67 | +33.4 ± 10.3 | 0.0186 ± 0.0019 | 18 | 2823 |
| ff_hot die, 1.62 V | 3.84 | +6.0 ± 2.5 | 0.0057 ± 0.0006 | 16 | 2471 |

The offset and the frequency error are given with their standard errors over the 33 reference
cycles after ready. Every figure is inside its row (lock 10 us, offset 50 ps, frequency error
0.05 %). The supply current after ready is 0.201 and 0.192 mA.

- The pulse pair's net charge on the same core is -0.36 fC on the ss_cold die at 1.98 V and
  +0.79 fC on the ff_hot die at 1.62 V (charge bench). Through the whole-loop fit of the first
  release (spo ≈ 2 ps − 17 ps/fC × charge) they predict about +8 and −11 ps.
- The ss_cold run at 1.98 V reads 25 ps more than that prediction, 2.5 standard errors. Its phase
  moves 35 ps rms from one cycle to the next (10.7 ps on the ff_hot die), so 33 cycles do not pin
  its mean better than that. No tight run of this corner has been made.
- The ff_hot run at 1.62 V reads 17 ps more than its prediction. Both crossings sit on the positive
  side, so the fit from the first release's drivers may not carry over to the new ones. We have
  not refitted it.

## Crossed supply after the lock flag and the balanced skew

The pll bench was run again on the ss, -40 C die at 1.98 V with the lock flag, the power-down
devices and the re-extracted core whose dn input is loaded like up (the note on the loop offset),
once at the bench's options and once tight (reltol 1e-4, 100 ps ceiling, `make tight-loop`).
Both runs had a 24-cycle tail after ready. The ff, 85 C die at 1.62 V was not run again.

| Run | Lock (us) | Ready after en (us) | Static phase offset (ps) | Frequency error after ready (%) | Trim | CPU (s) |
|---|---|---|---|---|---|---|
| bench's options | 6.75 | 11.30 | +16.4 ± 3.0 | 0.0069 | 18 | 1330 |
| tight | 6.75 | 11.30 | +13.3 ± 3.6 | 0.0024 | 18 | 3379 |

The tight run before these changes read +30.79 ± 0.19 ps here, so the offset at this crossing
has halved. The short decks of the note on the loop offset predicted +19.9 ps for the new core.
The phase is still settling after ready in both runs (+2.4 ps in the first four cycles, +19.9 ps
in the last four of the tight run), so the offset's standard error is mostly that trend.


## Crossed supply with the drawn VCO and comparator

`make -j2 crossed-loop` was run again on commit 6e6722b, where the VCO and the comparator are
their merged extractions as well as cp_core, at the pll bench's options with the 40-cycle tail
after ready. Each run's `run.sp` reads `.param vdd=1.98` or `.param vdd=1.62`.

| Run | Lock (us) | Ready after en (us) | Static phase offset (ps) | Phase step rms (ps) | Frequency error after ready (%) | Trim | CPU (s) |
|---|---|---|---|---|---|---|---|
| ss_cold die, 1.98 V | 6.67 | 11.21 | +17.5 ± 5.7 | 25.6 | 0.0082 ± 0.0050 | 18 | 1727 |
| ff_hot die, 1.62 V | 4.09 | 9.30 | -7.6 ± 2.0 | 12.3 | 0.0049 ± 0.0024 | 16 | 1240 |

Every row of the specification is met at both crossings. The project row spo_stderr (at most
5 ps) is missed on the ss_cold die at 1.98 V, where the offset's standard error over the 40
cycles is 5.7 ps. Its phase moves 25.6 ps rms from one cycle to the next, against 17.4 ps at
ss_cold, 1.62 V in the CI run of the same commit, so the tail's mean is less well pinned there. The offset
itself lies within one and a half standard errors of the tight run above (+13.3 ± 3.6 ps). The
make target stops with an error because signoff sim reports that missed row. The row is judged
in CI at the three locked corners only, and no change was made for this crossing.
