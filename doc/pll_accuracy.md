# pll bench accuracy

The pll bench runs the whole loop in transistors for 20 us, with cal_ctrl co-simulated through
d_cosim. Because the deck holds XSPICE devices, ngspice runs the whole transient at trtol = 1
whatever the deck asks, so the bench's cost and its timing error are set by reltol and the step
ceiling. CI runs the bench at reltol 2e-3 with a 150 ps ceiling (deck parameters reltol_set and
step_ceiling). We check these options against a tight run at tt, reltol 1e-4 with a 100 ps
ceiling, with

```
make -j2 pll-accuracy
```

which runs both into `build/pll-accuracy/` and fails unless CI's options hold these tolerances:

- spo_ps within 5 ps of the tight run
- lock_us within 0.2 us of the tight run
- phase_step_rms_ps at most 43 ps

Every figure in this note is a schematic figure from `signoff sim signoff/sitclk.toml pll` at the
corner and options named, from runs made before cp_core was drawn. Sign-off now simulates the
extracted core at the same options, and its pll figures are in the README. CPU times are "Total analysis time" from each run's log, taken on a
shared 8-core machine.

## Timeline

The run keeps the product's timing, and each corner's run ends with its own ready.

| Event | Reference cycles | Time |
|---|---|---|
| en rises | | 0.1 us |
| lock flag, search starts (hold asserted) | 32 quiet cycles, at most 128 | 5.9 to 7.9 us after en in the runs so far |
| hold released | 30 | |
| ready asserted (SETTLE) | 12 | |
| idd_ma window | 20 | from 2 to 22 cycles after ready |
| reference stopped | 40 after ready | |
| end of run | 4 after the reference stops | |

spo_ps and its spread are taken over the 40 reference cycles from ready to the last reference
edge. The idd_ma window starts and ends on falling reference edges after ready. A rerun of the
CI run's tt deck with the window moved 5 ns earlier and later read 0.203509 and 0.203503 mA
against 0.203500 mA. The bench stops the reference with a timer that starts at ready, 20 ns into a low half
period, and ends the run with ngspice's `stop when` on the same timer.

SETTLE came down from 36 to 12 cycles. The earlier tight run at tt showed the phase within 2 ps of
its final mean 0.7 us after hold is released, and the tight run at ss_cold below shows the
frequency error after ready within the row. The tail came down from 32 to 24 cycles and went back
up to 40, because at ss_cold a 24-cycle tail left the offset's standard error at 5.67 ps, over the
5 ps that the project row spo_stderr holds.

## Tight runs with the lock flag

`make tight-loop` runs the pll bench at reltol 1e-4 with a 100 ps ceiling on the ss, -40 C die at
1.62 V (the ss_cold corner) and at 1.98 V. Both runs below were made with a 24-cycle tail, on the
final extracted cp_core and the VCO with its power-down devices, and took 2917 and 3379 CPU-s for
13.8 us.

| Run | Lock (us) | Flag after the 0.05 % point (us) | Ready after en (us) | Error, release to ready (%) | Error after ready (%) | Offset (ps) | Phase step (ps) | Trim |
|---|---|---|---|---|---|---|---|---|
| ss_cold, 1.62 V, tight | 6.92 | 0.96 | 11.38 | 0.074 | 0.0024 | -7.1 ± 3.8 | 1.8 | 19 |
| ss_cold, 1.62 V, CI's options | 6.92 | 0.96 | 11.38 | 0.066 | 0.0088 | -4.9 ± 5.7 | 21.8 | 19 |
| ss, -40 C, 1.98 V, tight | 6.75 | 1.04 | 11.30 | 0.084 | 0.0024 | +13.3 ± 3.6 | 1.6 | 18 |
| ss, -40 C, 1.98 V, CI's options | 6.75 | 1.04 | 11.30 | 0.072 | 0.0069 | +16.4 ± 3.0 | 22.4 | 18 |

After the search the loop re-settles through the filter's zero, and the frequency error from
release to ready still reaches 0.07 to 0.08 %. From ready on it stays at 0.0024 %, a twentieth of
the 0.05 % row, so 12 cycles of SETTLE are enough. The phase settles more slowly. Read in groups
of four cycles after ready, the tight run at 1.62 V moves from -10.1 to -1.0 ps and the one at
1.98 V from +2.4 to +19.9 ps, so the offset over the tail carries part of that settling, and its
standard error (3.6 and 3.8 ps with a phase step under 2 ps) is mostly that trend. The loose and
tight runs agree within 2.2 and 3.1 ps on the offset and within 0.01 us on lock, ready and the
flag.

## Ring start

A ring's operating point is its metastable point, so its start depends on round-off. The pll bench
pins one stage low with `.ic v(xdut.xvco.r1)=0`. In the vco bench the ring's supply is now on from
the start and `.ic v(xvco.r1)=0` pins the same stage. The vco bench's figures did not move
(`signoff sim signoff/sitclk.toml vco --corner CORNER`):

| Corner | V96 (V) | Kvco (MHz/V) | Top frequency (MHz) | Divides at top frequency |
|---|---|---|---|---|
| tt | 0.825 | 209 | 288 | yes |
| ss_cold | 0.966 | 202 | 197 | yes |
| ff_hot | 0.780 | 191 | 344 | yes |

## Spread figures

Nothing in the bench is noisy, so in a converged run the phase error after ready is the same in
every reference cycle. At loose options the integrator's timing error makes it wander, and
`pll_post.py` prints that wander beside the figures it disturbs.

| Figure | Meaning |
|---|---|
| spo_spread_ps | rms of the per-cycle phase error (div edge minus nearest ref edge) about its mean, after ready |
| spo_stderr_ps | standard error of spo_ps |
| phase_step_rms_ps | rms change of the phase error from one reference cycle to the next |
| spo_cycles | reference cycles in the mean |
| freq_spread_pct | rms of the 8-cycle frequency error about its mean, after ready |
| freq_stderr_pct | standard error of that mean |

The loop makes neighbouring cycles alike, so each standard error counts n(1 - r)/(1 + r)
independent samples, where r is the lag-1 correlation (taken as zero when negative). The
frequency windows overlap, so only every eighth one is used for freq_stderr_pct.

## Options

We ranked options on a locked proxy at tt: the bench's own netlist with the filter preset to V96
(0.825 V), rstn released at 2 ns and 3.5 us of run. The phase step is taken over the last 12
reference cycles and the last divider edge is compared with the tight proxy's. The same work took
409 and 609 CPU-s in two runs on the shared machine, so solver iterations are the cost measure.
The proxy decks were edited copies of the deck that signoff wrote for the tight run, run with
ngspice directly, and are not kept in the repository.

| reltol | Ceiling (ps) | Other | Iterations (k) | Rejected steps | Phase step rms (ps) | Last div edge against tight (ps) |
|---|---|---|---|---|---|---|
| 1e-4 | 100 | | 518 | 38551 | 3.4 | 0 |
| 1e-3 | 500 | | 278 | 19102 | 30.6 | +32.5 |
| 1e-3 | 500 | xtrtol=2 | 217 | 12561 | 124.8 | +213.0 |
| 1e-3 | 500 | chgtol=3e-14 | 202 | 10397 | 103.1 | +28.4 |
| 1e-3 | 500 | chgtol=1e-13 | 172 | 6076 | 172.7 | -26.5 |
| 2e-3 | 500 | | 214 | 12590 | 90.4 | -88.6 |
| 1e-3 | 500 | abstol=1e-10 | 277 | 19041 | 25.4 | -10.6 |
| 1e-3 | 500 | vntol=1e-5 | 273 | 19020 | 35.9 | -37.8 |
| 1e-3 | 500 | itl4=30 | 278 | 19102 | 30.6 | +32.5 |
| 1e-3 | 500 | bypass=0 | 277 | 19135 | 29.5 | +46.3 |
| 1e-3 | 150 | | 263 | 14119 | 12.0 | -14.8 |
| 1e-3 | 100 | | 284 | 13622 | 6.8 | +0.5 |
| 1e-3 | 50 | | 347 | 12446 | 7.0 | -7.2 |
| 2e-3 | 150 | | 209 | 9299 | 8.1 | +7.1 |
| 1e-3 | 150 | xtrtol=2 | 212 | 9284 | 9.0 | +1.6 |
| 2e-3 | 100 | | 233 | 9171 | 7.5 | -2.8 |
| 5e-3 | 150 | | 148 | 4227 | 46.6 | -0.7 |
| 5e-3 | 100 | | 177 | 4040 | 48.1 | -15.4 |

What we found:

- The step ceiling sets the timing error. Most of the run lies between the clock's edges, where
  the step runs at the ceiling and the ring's phase error builds up. The steps at the edges
  themselves are short (about 20 ps) and take 40 % of the points at reltol 2e-3. A 150 ps ceiling
  cuts the phase step from 31 to 12 ps and the rejected steps by a quarter, so it costs no more
  than 500 ps.
- Every option that loosens the truncation test on its own (xtrtol, chgtol, reltol) raises the
  phase step steeply. With the ceiling at 150 ps, reltol 2e-3 still gives 8 ps for three quarters
  of the iterations, but 5e-3 gives 47 ps.
- ngspice 45 reads xtrtol as an integer: xtrtol=1.5 runs at trtol 1 (the log says "Override trtol
  to 1"), so 2 is the only value between 1 and 2. With the 150 ps ceiling, xtrtol=2 at reltol
  1e-3 does the same work as reltol 2e-3, because both double the truncation tolerance. We use
  reltol, which the tight run varies too.
- abstol, vntol, itl4 and bypass move the iteration count by under 2 %. Raising itl4 to 30
  changed nothing, so no step is cut for want of Newton convergence. Bypass and KLU stay on for
  the time an iteration takes (Design failures, Whole loop).
- The deck saves only the 11 vectors that its measures and `pll_post.py` read.

Over the whole run, reltol 3e-3 with the 150 ps ceiling gave a phase step of 19 ps at tt but
71 ps at ss_cold, so CI stays at 2e-3.

| Run (whole 20 us) | Corner | lock_us | spo_ps | phase_step_rms_ps | CPU (s) |
|---|---|---|---|---|---|
| reltol 3e-3, 150 ps | tt | 5.587 | 12.93 | 19.0 | 1863 |
| reltol 3e-3, 150 ps | ss_cold | 6.920 | 21.16 | 70.9 | 1832 |

## CI against the tight run at tt

The two runs were made with the commands below. The first gives the deck's defaults. A later
`make pll-accuracy-ci` gave the same figures to the last digit in 1815 CPU-s, on a machine with
fewer other jobs.

- CI: `signoff sim signoff/sitclk.toml pll --corner tt --at reltol_set=2e-3 --at step_ceiling=150p`
- tight: `signoff sim signoff/sitclk.toml pll --corner tt --at reltol_set=1e-4 --at step_ceiling=100p`

| Figure | CI | Tight | CI - tight |
|---|---|---|---|
| lock_us | 5.670 | 5.670 | 0 |
| freq_error_pct | 0.0054 | 0.00067 | +0.0048 |
| freq_spread_pct | 0.0019 | 0.00033 | |
| freq_stderr_pct | 0.00049 | 0.00014 | |
| spo_ps (div lags) | 10.10 | 11.76 | -1.66 |
| spo_spread_ps | 9.68 | 1.28 | |
| spo_stderr_ps | 1.66 | 0.49 | |
| phase_step_rms_ps | 12.6 | 0.93 | |
| trim | 17 | 17 | 0 |
| idd_ma | 0.1869 | 0.1866 | +0.0003 |
| CPU (s) | 2118 | 5505 | |

CI's options meet all three tolerances at tt. The tight run's phase steps by under 1 ps from
cycle to cycle, which confirms that the wander at looser options is the integrator's. Its
frequency error after ready is 0.0007 %, so nearly all of CI's freq_error_pct is the same
integrator error.

## Tight run at ss_cold, before the lock flag

The extracted core at ss_cold, run with
`signoff sim signoff/sitclk.toml pll --corner ss_cold --at reltol_set=1e-4 --at step_ceiling=100p`,
against the same corner in the CI run of commit e89d55c, compared by `scripts/pll_accuracy.py`:

| Figure | CI | Tight | CI - tight |
|---|---|---|---|
| lock_us | 6.837 | 6.920 | -0.083 |
| freq_error_pct | 0.0103 | 0.00032 | +0.0100 |
| spo_ps (div early) | 34.92 | 39.11 | -4.19 |
| spo_spread_ps | 22.56 | 0.69 | |
| spo_stderr_ps | 3.87 | 0.13 | |
| phase_step_rms_ps | 29.7 | 0.85 | |
| trim | 19 | 19 | 0 |
| idd_ma | 0.1791 | 0.1791 | 0 |
| CPU (s) | 2002 | 6146 | |

CI's options hold the three tolerances at ss_cold as well, but the offset is 4.2 ps closer to
the limit than CI reads, at 39.1 ps against 50. The tight run's phase steps by 0.85 ps from
cycle to cycle, so the 30 ps at CI's options is again the integrator's. There is still no tight
run at ff_hot.

## Corners

CI's options at the three corners, each run once with
`signoff sim signoff/sitclk.toml pll --corner CORNER --at reltol_set=2e-3 --at step_ceiling=150p`:

| Corner | lock_us | freq_error_pct | spo_ps (signed) | spo_stderr_ps | phase_step_rms_ps | idd_ma | trim | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 5.670 | 0.0054 | +10.10 | 1.66 | 12.6 | 0.1869 | 17 | 2118 |
| ss_cold | 7.004 | 0.0076 | +29.40 | 2.36 | 19.3 | 0.1765 | 18 | 1982 |
| ff_hot | 4.587 | 0.0049 | -20.02 | 1.30 | 11.7 | 0.2206 | 16 | 2154 |

The phase step stays under 43 ps at every corner. The 5 ps and 0.2 us tolerances are proven at tt
on the schematic and at ss_cold on the extracted core (above), not at ff_hot. The two whole runs at ss_cold (reltol
3e-3 and 2e-3) differ by 8.2 ps in spo_ps and 0.08 us in lock_us.

The bench costs 33 to 36 CPU-minutes a corner at these options, so it is still over its budget of
20 minutes. The first cut took 40 to 46 minutes. The machine was shared with other jobs during
these runs, and identical proxy work varied by a third, so a quiet machine may read lower. A
shorter SETTLE (see Timeline) would save about 8 % more. Nothing else that we measured cuts the
work without raising the phase step above 43 ps at some corner.

## Cost of the drawn VCO and comparator

Each drawn block adds its extracted capacitors to the whole loop. We ran the pll deck that
signoff wrote at tt for commit a26ff07 (cp_core extracted, the VCO and the comparator as
schematics with their wire loads), cut to 4 us, four times side by side with ngspice directly:
as written, with the comparator's merged extraction of commit 6e6722b in place of its
schematic, with the VCO's, and with both. Each extraction therefore also carries its block's
changes of this step (the VCO's dummy loads and two-finger ring devices, the comparator's larger
input pair). The
decks are edited copies in the build folder and are not kept in the repository. The CPU time
depends on what else shares the machine, so the solver's iterations are the measure.

| Netlist | Transient iterations | Time points | CPU (s), machine shared |
|---|---|---|---|
| cp_core extracted, the rest schematics | 201,189 | 48,172 | 351 |
| and the comparator extracted | 201,256 | 48,170 | 356 |
| and the VCO extracted (comparator schematic) | 204,092 | 47,421 | 353 |
| cp_core, VCO and comparator extracted | 204,023 | 47,393 | 367 |

The VCO's extraction adds 1.4 % of iterations and the comparator's none. In an earlier set of
the same runs on a quieter machine the CPU time went from 334 s to 353 s with the VCO and 349 s
with both (+4 to +6 %), and the comparator alone from 338 s to 345 s in a pair run together.
Each extracted capacitor also adds to every iteration's work, so we count on about 5 % more CPU
for the pll bench.
