# Ripple run accuracy

The model bench (`benches/loop_model.py`) compares the loop model's control ripple with ripple
runs on transistors. Each run is one deck that holds pfd, the extracted cp_core and loop_filter
once for each trim code it judges: code 0, code 31 and the code that the DC trim search gives.
Each copy gets ref and div from 12 MHz sources with 150 ps edges through 200 Ohm and an hd buffer,
div delayed by that code's phase offset. The filter is preset to V96 with `.ic`.

In lock the net charge of a cycle is zero, and the ripple must be read there. The run cannot find
that point by itself, because the sources hold the offset, so the bench finds it in three runs.

| Run | Offsets | Length | reltol | Read |
|---|---|---|---|---|
| `ripple_drift` | the model's balancing offset of each code | 0.35 us | 3e-6 | net charge |
| `ripple_balance` | run 1's offset less its charge over the advance gain | 0.35 us | 3e-6 | net charge |
| `ripple` | the zero of the line through runs 1 and 2 | 0.6 us | 1e-6 | ripple and net charge |

- The net charge a cycle is the rise of C1 v(nz) + C2 v(vctrl) from one ref edge to the next,
  sampled 1 ns before each edge and averaged over every cycle after the first. C1 and C2 are the
  filter as built, fitted to its own ac impedance.
- The advance gain is the pair run's, at the searched code: ref early by 100 ps for offsets where
  ref is ahead, div early for the others. The bench fails if an early ref does not add charge or
  an early div does not take it away. The trim DAC sits in the up source, so at codes 0 and 31
  the up gain is moved by the change of DC mismatch and the down gain is kept.
- The line through runs 1 and 2 replaces the advance gain when their offsets lie more than 0.05 ps
  apart and its slope is within a factor of two of the advance gain.
- The ripple is the 12 MHz phasor of vctrl over the cycles after the third (four cycles in the
  0.6 us run), after a quadratic through samples one period apart takes out the drift. Phases
  are taken from each copy's own ref edge.
- What charge is left in run 3 has its own ripple, 2 fref q Z(j w), which is taken out with the
  filter's impedance as built. The bench prints how far that moves each code's ripple, as a
  magnitude in dB, and the project row `ripple_residual` holds the worst of the three codes
  under 0.3 dB.

The later edge of every copy (the one that starts the PFD's reset) is placed at 10 ns and every
falling edge of ref and div at 51.65 ns, so the copies switch together. On the same three-code deck
at ff_hot this cut the analysis time from 230 s to 188 s, and the ripple moved by at most 0.05 dB.

## Why the charge is read from both plates

The first edges of a run put about 1.25 fC more into the filter than a locked cycle. The charge on
both capacitors takes it within that cycle, but vctrl alone shows it for four more cycles while
C2 shares it with C1 through R.

An earlier form of the bench read the charge from vctrl's drift over cycles 3 to 6. At ss_cold it
balanced code 31 at -79.41 ps, where it read +0.015 fC a cycle and a residual correction of
0.40 dB, over the row's 0.3 dB. We then ran code 31 alone at that offset for 1 us, from the same
deck with a reset pulse added on the PFD's flip-flops (which moved no reading), and sampled both
plates:

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| C1 v(nz) + C2 v(vctrl) (fC) | 1.249 | 0.046 | 0.045 | 0.045 | 0.046 | 0.045 | 0.045 |
| (C1 + C2) times the step of vctrl (fC) | 4.951 | -2.769 | -0.473 | -0.051 | 0.032 | 0.040 | 0.043 |

The filter held 0.045 fC a cycle where vctrl's drift had shown 0.015 fC. From both plates the
charge is steady from cycle 1 on, with a standard error of 0.0001 to 0.0007 fC over the cycles of
one run, so the two balancing runs need only four cycles.

## Tolerances and run length

The balancing runs only place run 3. We ran one three-code deck of the earlier bench at ff_hot
(0.6 us, charge from vctrl's drift over cycles 3 to 6) at reltol 1e-6, 3e-6 and 1e-5. Against
1e-6 the charges moved by at most 0.0007 fC at 3e-6 and by 0.005 fC at 1e-5. In the corner runs
below, run 3 landed within 0.0034 fC of zero, which left its residual correction at 0.12 dB or
less.

The make target below repeats the bench at ss_cold with all three runs 1.5 us long, and reads each
run again over the windows that the shorter runs use:

```
make -o extract -o layout ripple-windows RIPPLE_CORNER=ss_cold
```

Every figure held. The net charge read over cycles 1 to 3 (0.35 us) is within 0.0004 fC of the
one read over cycles 1 to 16, and the ripple read over cycles 3 to 6 (0.6 us) within 0.007 dB of
the one over cycles 3 to 16. The run took 1202 s of ngspice analysis time, against 420 s for the
bench as CI runs it.

| Run | Code | Charge, 0.35 us (fC) | Charge, 1.5 us (fC) | Ripple, 0.6 us (uV) | Ripple, 1.5 us (uV) |
|---|---|---|---|---|---|
| `ripple_drift` | 0 | -1.0185 | -1.0188 | | |
| `ripple_drift` | 31 | -1.2768 | -1.2767 | | |
| `ripple_drift` | 18 (searched) | -1.2277 | -1.2276 | | |
| `ripple_balance` | 0 | -0.0933 | -0.0934 | | |
| `ripple_balance` | 31 | +0.0185 | +0.0181 | | |
| `ripple_balance` | 18 (searched) | +0.0695 | +0.0692 | | |
| `ripple` | 0 | -0.0019 | -0.0022 | 10.687 | 10.685 |
| `ripple` | 31 | +0.0039 | +0.0038 | 2.851 | 2.853 |
| `ripple` | 18 (searched) | -0.0016 | -0.0018 | 2.842 | 2.840 |

The standard error of each charge is 0.0001 to 0.0007 fC. The same run's bench figures
(`ripple_error_db` 0.14 dB, `ripple_difference_error_db` 0.29 dB, `spur_error_db` 0.15 dB,
`residual_correction_db` 0.035 dB) agree with the short bench's within 0.02 dB.

## Halved tolerances

We run the whole model bench at tt twice, once as CI runs it and once with the final run at
reltol 5e-7 and a 0.5 ns step ceiling, and compare the corrected ripple at 12 MHz at the three
codes:

```
make -j2 -o extract -o layout ripple-accuracy
```

The target fails if any code moves by 0.5 dB or more. `-o extract -o layout` keeps the
extraction that was already built. Plain `make -j2 ripple-accuracy` rebuilds it first.

The balancing runs keep their own tolerance in both, so the final runs sit at the same offsets
(within 0.02 ps). The worst code moved by 0.049 dB:

| Code | reltol 1e-6, 1 ns (uV) | reltol 5e-7, 0.5 ns (uV) | Difference (dB) |
|---|---|---|---|
| 0 | 4.326 | 4.331 | 0.010 |
| 31 | 5.119 | 5.112 | 0.013 |
| 17 (searched) | 0.910 | 0.905 | 0.049 |

The residual charge moved by 0.0005 to 0.0011 fC between the two (code 0 -0.0033 to -0.0028 fC,
code 31 -0.0008 to -0.0014 fC, code 17 -0.0013 to -0.0024 fC). At the searched code, whose ripple
is under 1 uV, that moved the residual correction from 0.12 to 0.24 dB, while the corrected
ripple moved by 0.049 dB. `ripple_error_db` was 0.29 and 0.30 dB, `ripple_difference_error_db`
0.045 and 0.046 dB, and `spur_error_db` 0.36 and 0.41 dB.

Both runs are in `build/ripple-accuracy/normal` and `build/ripple-accuracy/halved`, cp_core
extracted and pfd and loop_filter as schematics. The bench took 516 CPU-s (480 s of ngspice
analysis, 213 s of it the final ripple run) as CI runs it, and 592 CPU-s halved, with the two
side by side on a shared 8-core machine.

## Balanced runs and model at the three corners

From `signoff sim signoff/sitclk.toml model --corner CORNER` on the working tree, with cp_core
extracted and pfd and loop_filter as schematics. The offset is div's delay after ref; the charge
is the net charge a cycle of each run.

| Corner | Code | Run | Offset (ps) | Charge (fC) | Raw ripple (uV) | Correction (dB) |
|---|---|---|---|---|---|---|
| tt | 0 | 1 | 95.54 | -0.6175 | 23.581 | 14.705 |
| tt | 0 | 2 | 108.05 | +0.0035 | 4.422 | 0.005 |
| tt | 0 | 3 | 107.98 | -0.0033 | 4.331 | 0.010 |
| tt | 31 | 1 | -71.54 | -0.8612 | 32.839 | 16.322 |
| tt | 31 | 2 | -55.98 | +0.0285 | 5.038 | 0.056 |
| tt | 31 | 3 | -56.47 | -0.0008 | 5.121 | 0.003 |
| tt | 17 (searched) | 1 | -0.78 | -0.7499 | 28.217 | 32.126 |
| tt | 17 (searched) | 2 | 13.19 | +0.0458 | 1.650 | 5.981 |
| tt | 17 (searched) | 3 | 12.38 | -0.0013 | 0.923 | 0.123 |
| ss_cold | 0 | 1 | 96.19 | -1.0185 | 36.097 | 10.569 |
| ss_cold | 0 | 2 | 115.76 | -0.0937 | 11.260 | 0.358 |
| ss_cold | 0 | 3 | 117.74 | -0.0024 | 10.688 | 0.000 |
| ss_cold | 31 | 1 | -103.73 | -1.2768 | 43.660 | 23.695 |
| ss_cold | 31 | 2 | -79.78 | +0.0202 | 2.722 | 0.021 |
| ss_cold | 31 | 3 | -80.16 | +0.0010 | 2.861 | 0.011 |
| ss_cold | 18 (searched) | 1 | -20.86 | -1.2277 | 41.867 | 22.740 |
| ss_cold | 18 (searched) | 2 | 2.04 | +0.0698 | 3.679 | 1.854 |
| ss_cold | 18 (searched) | 3 | 0.81 | -0.0021 | 2.845 | 0.014 |
| ff_hot | 0 | 1 | 90.72 | -0.2182 | 8.983 | 12.629 |
| ff_hot | 0 | 2 | 95.27 | +0.0045 | 2.132 | 0.100 |
| ff_hot | 0 | 3 | 95.18 | -0.0020 | 2.062 | 0.026 |
| ff_hot | 31 | 1 | -57.16 | -0.3631 | 15.343 | 11.252 |
| ff_hot | 31 | 2 | -50.76 | +0.0069 | 4.226 | 0.028 |
| ff_hot | 31 | 3 | -50.88 | +0.0010 | 4.255 | 0.002 |
| ff_hot | 16 (searched) | 1 | 8.39 | -0.2586 | 10.516 | 18.751 |
| ff_hot | 16 (searched) | 2 | 13.37 | +0.0128 | 1.379 | 1.073 |
| ff_hot | 16 (searched) | 3 | 13.13 | -0.0009 | 1.260 | 0.024 |

Run 3 landed within 0.0034 fC of zero, and the worst residual correction is 0.12 dB, at the
searched code at tt, where the ripple is smallest. Runs 1 and 2 are printed as they were read,
over cycles 1 to 3 and with the start of the run in them, so their raw ripple is not a figure of
the locked loop.

The model's balancing offset misses the transistors' own by 4 to 24 ps (0.22 to 1.28 fC a cycle
in run 1). The switching charge that the pair run measures at V96 is not what the pump leaves in
periodic operation, so the offset is found from the ripple runs themselves and the model's is
only the start.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ripple at 12 MHz, code 0, model (uV) | 4.184 | 10.854 | 2.024 |
| ripple at 12 MHz, code 0, transistors (uV) | 4.326 | 10.688 | 2.068 |
| ripple at 12 MHz, code 31, model (uV) | 5.303 | 3.190 | 4.297 |
| ripple at 12 MHz, code 31, transistors (uV) | 5.119 | 2.864 | 4.254 |
| ripple at 12 MHz, searched code, model (uV) | 0.948 | 2.888 | 1.313 |
| ripple at 12 MHz, searched code, transistors (uV) | 0.910 | 2.841 | 1.264 |
| phasor difference, code 0 minus 31, model (uV) | 9.486 | 14.005 | 6.266 |
| phasor difference, code 0 minus 31, transistors (uV) | 9.437 | 13.541 | 6.313 |
| ripple_error_db (code 0) | 0.29 | 0.13 | 0.19 |
| ripple_difference_error_db | 0.04 | 0.29 | 0.06 |
| spur_dbc, model | -101.7 | -92.3 | -99.6 |
| spur_tran_dbc, transistors | -102.0 | -92.4 | -100.0 |
| spur_error_db | 0.36 | 0.14 | 0.33 |
| residual_correction_db (worst code) | 0.123 | 0.014 | 0.026 |
| searched code | 17 | 18 | 16 |
| advance gain up (uA) | 53.59 | 56.44 | 51.95 |
| advance gain down (uA) | 55.33 | 53.33 | 56.70 |
| Kvco (MHz/V) | 208.7 | 201.8 | 190.4 |
| V96 (V) | 0.825 | 0.967 | 0.780 |
| qswitch_fc (pair run, searched code) | 0.009 | 1.236 | -0.467 |
| vco_run_s | 19 | 20 | 24 |
| pump_dc_run_s | 5 | 5 | 8 |
| pair_run_s | 39 | 39 | 37 |
| ripple_drift_run_s | 86 | 81 | 70 |
| ripple_balance_run_s | 79 | 87 | 79 |
| ripple_run_s | 195 | 189 | 183 |
| ngspice_s | 423 | 420 | 401 |
| cpu_s | 451 | 447 | 433 |

The model agrees with the transistors within 0.29 dB at code 0 and on the phasor difference,
within 0.36 dB at the searched code and within 0.94 dB at code 31 (ss_cold). Times are ngspice
analysis seconds of each deck and the bench's whole CPU time, on a shared 8-core machine running
other work.
