# Ripple run accuracy

The model bench (`benches/loop_model.py`) compares the loop model's control ripple with a ripple
run on transistors. The run holds pfd, the extracted cp_core and loop_filter twice in one deck,
with the trim tied at code 0 in one copy and at code 31 in the other. Each copy gets ref and div
from 12 MHz sources with 150 ps edges through 200 Ohm and an hd buffer, div delayed by the
model's balancing phase offset for that code. The filter is preset to V96 with `.ic`, and the run
lasts 1.5 us at reltol 1e-6 with a 1 ns step ceiling.

The 12 MHz phasor of vctrl is taken over the last six reference cycles. We remove the drift
first, with a quadratic through samples one period apart. Because the sources sit at the model's
offset and not at the loop's own, a small net charge is left in each cycle. It is read from the
drift's slope and the filter's capacitance, and its own ripple is taken out with the filter's
impedance as built, because in lock that charge is zero. The bench prints the run's ripple before
this step too (`tran_raw_code0_uv`, `tran_raw_code31_uv`) and the charge itself
(`residual_code0_fc`, `residual_code31_fc`).

## Halved tolerances

We run the whole model bench at tt twice, once as CI runs it and once with reltol 5e-7 and a
0.5 ns step ceiling, and compare the ripple at 12 MHz at both end codes:

```
make -j2 -o extract -o layout ripple-accuracy
```

The target fails if either code moves by 0.5 dB or more. `-o extract -o layout` keeps the
extraction that was already built. Plain `make -j2 ripple-accuracy` rebuilds it first.

| Trim code | reltol 1e-6, 1 ns (uV) | reltol 5e-7, 0.5 ns (uV) | Difference (dB) |
|---|---|---|---|
| 0 | 5.132 | 5.135 | 0.004 |
| 31 | 2.553 | 2.555 | 0.006 |

Before the residual charge is taken out the ripple moves by 0.02 dB at code 0 (7.444 to
7.460 uV) and by 0.11 dB at code 31 (4.184 to 4.129 uV). The residual charge is -0.145 and
-0.084 fC a cycle in both runs.

Every figure here comes from `make -j2 -o extract -o layout ripple-accuracy` on the working tree
(runs in `build/ripple-accuracy/normal` and `build/ripple-accuracy/halved`), with cp_core
extracted and pfd and loop_filter as schematics. The ripple run took 165 s of ngspice analysis
time at reltol 1e-6 and 226 s halved, and the whole bench 222 s and 282 s, on a shared 8-core
machine. One more run of the bench at tt, timed as a whole, took 312 CPU-s, of which 282 s were
ngspice analysis (220 s of it the ripple run), so a corner costs about 4 to 5 CPU-minutes.

## Model against transistors at tt

From the same run at reltol 1e-6:

| Figure | Model | Transistors |
|---|---|---|
| ripple at 12 MHz, code 0 (uV) | 5.003 | 5.132 |
| ripple at 12 MHz, code 31 (uV) | 2.581 | 2.553 |
| phasor difference, code 0 minus code 31 (uV) | 7.583 | 7.681 |

The model is within 0.22 dB of the transistors at code 0 and within 0.11 dB on the difference.
