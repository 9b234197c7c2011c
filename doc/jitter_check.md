# Jitter estimate against a transient-noise run

The period jitter of the locked output is an estimate from .noise, because the devices of
ngspice are silent in a transient. The model makes it at every corner in two parts, both
frequency noise that the loop's error transfer shapes before the rms period jitter is
integrated.

- The ring's part uses the impulse sensitivity function of A. Hajimiri and T. H. Lee, "A General
  Theory of Phase Noise in Electrical Oscillators" (IEEE Journal of Solid-State Circuits, 1998).
  Copies of the VCO run side by side at V96. Three of them take 0.5 fC impulses into r1, p1 or
  s1, the nodes that the channels of stage 1 join, at 32 points of the cycle, and the settled
  shift of their edges against a copy without impulses gives Γ/q_max at each point. A fourth
  takes 1 fC into r1 and checks that the answer is linear in the charge.
- Each of the four MOSFETs of stage 1 has its short-circuit drain noise from .noise with its
  terminals held at 64 operating points of the cycle. The white part adds phase variance
  through the ISF of the nodes its channel joins. Flicker enters through the mean of the ISF
  close to the carrier and through its Fourier coefficients near the harmonics of 96 MHz.
- The control part takes the noise of both bias nodes (ni and nb) and their cross-spectrum from
  .noise of the bias network, and weights each node by its own frequency sensitivity. We
  measure that sensitivity on the same copies by stepping a current into each node in turn.

## How the check is run

`make jitter-check` runs the VCO alone at tt (schematic) with seeded noise sources. Each
deck holds four copies of the VCO, each with the same clk load as the ISF copies and the
control input held at V96 on the loop filter.

| Copy | Noise sources |
|---|---|
| quiet | none |
| ring | every MOSFET of the five stages |
| bias | every device of the bias network: xmi, xrdeg, xmpd, xrbleed, xmpn and xmnd, and in the run on the drawn VCO also the power-down switches and clamps and the resistors' series segments, taken by the same rule |
| all | both sets |

Every source is ngspice's `trrandom` with a Gaussian value held for 50 ps, so its one-sided
density is 2σ²·50 ps and stays flat within 1 % up to 1 GHz. The deck sets `.options seed=N`.
A ring device's source sits across its channel, and its amplitude follows a table against
one terminal voltage (v_GS where that moves over the cycle, else v_DS). The table is built
from the device's white noise at the 64 operating points. A bias device's source is
stationary, at its white short-circuit noise at the operating point.

The estimate that the transient is held to is the same code, fed with exactly these sources:
white noise only, the tables' levels at each point of the cycle, and no loop.

We read 200 periods of clk for each copy and seed (seeds 11, 12 and 13), at vdd/2 on the
rising edges. The quiet copy's period spread (1.06 ps at most) is the simulator's own timing
error and is taken out in quadrature. Each seed's figure then carries a standard error of
5 %, and the pool of three seeds 2.9 %.

## Results

The check was last run on the drawn VCO (its merged extraction), commit 6e6722b, in 1582 CPU-s.
The ring's devices are found there by their nets, since the extraction numbers them.

| Noise in | Estimate (ps) | Transient, seeds 11 / 12 / 13 (ps) | Transient pooled (ps) | Standard error (ps) | Estimate against transient |
|---|---|---|---|---|---|
| ring | 6.77 | 6.65 / 7.81 / 7.62 | 7.38 | 0.21 | −8.3 % |
| bias network | 7.65 | 7.49 / 7.80 / 7.79 | 7.69 | 0.22 | −0.5 % |
| both | 10.22 | 10.37 / 11.08 / 10.02 | 10.50 | 0.30 | −2.7 % |

The quiet copy's period spread is 0.28 ps. The whole estimate lies within one standard error of
the transient. The ring's part reads 8.3 % low, 2.9 standard errors, where the schematic read
6.1 % low, and its spread over the seeds (1.16 ps) is again wider than the standard error
implies. The ISF copies at half the step limit and a tenth of the relative tolerance moved the
ring's part by 0.23 %, Γ_rms by 0.34 % and the sensitivities of ni and nb by 0.13 and 0.22 %.

The earlier run, of the schematic VCO before its power-down devices, took 1674 CPU-s (about
510 s for each seeded deck, 59 s for the tighter ISF run).

| Noise in | Estimate (ps) | Transient, seeds 11 / 12 / 13 (ps) | Transient pooled (ps) | Standard error (ps) | Estimate against transient |
|---|---|---|---|---|---|
| ring | 6.68 | 7.73 / 7.00 / 6.57 | 7.12 | 0.20 | −6.1 % |
| bias network | 7.39 | 7.67 / 7.42 / 7.55 | 7.55 | 0.22 | −2.1 % |
| both | 9.96 | 10.18 / 10.05 / 9.61 | 9.95 | 0.29 | +0.1 % |

The whole estimate agrees with the transient. The ring's part reads 6 % low, about two
standard errors, and its spread over the seeds (1.15 ps) is wider than that standard error
implies. Stage 1 stands for all five stages in the estimate, while the transient also has
the buffer's load on r5. Some one-off decks at seed 11, outside the make target, split the
ring's part further. A stationary source on r1, p1 or s1 alone gave 9.71, 7.29 and 7.21 ps
over 100 periods against the ISF's 10.05, 6.88 and 7.59 ps, each within its standard error
(7 %). The footer of stage 1 alone, its header alone, stage 1 and all five stages at three
times their noise gave 7.94, 3.83, 8.91 and 19.6 ps against 7.61, 3.67, 8.97 and 20.0 ps.

The ISF copies were run again at half the step limit (25 ps) and a tenth of the relative
tolerance (1e-4). The ring's part moved by +1.2 %, Γ_rms by +1.0 %, and the sensitivities of
ni and nb by less than 0.15 %.

## What the check covers

The check covers the ISF from impulses, its weighting of each device's white noise as it
changes over the cycle, the sum over five stages, the correlated noise of ni and nb through
their own sensitivities, and every factor from one-sided densities to rms period jitter.

It does not cover the following.

- Flicker noise is left out of every source. In the estimate it enters the ring's part close
  to the carrier and near the harmonics of 96 MHz, and it dominates the bias nodes' noise
  below about 10 MHz (at 1 MHz the density on nb is ten times its white floor).
- The loop is open, since the VCO runs alone. The estimate's error transfer is not checked.
- The tables shape each ring device's noise by one terminal voltage. With the noise that .noise
  gives at each point of the cycle the estimate's ring part is 6.48 ps, against 6.68 ps with
  the tables.
- The noise of the pump, filter, reference, divider and output buffer is in neither side.
- Only tt was run. In the run on the drawn VCO, stage 1 still stands for all five stages, whose
  extracted loads differ by up to 8.5 %.
