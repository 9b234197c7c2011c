# sitclk

sitclk is a 96 MHz clock generator IP for a microcontroller, on SKY130 1.8 V devices. It is an
integer-N charge-pump PLL (N = 8) with a five-stage current-starved ring VCO, locked to a 12 MHz
crystal reference. Its charge pump trims its own up/down balance at start-up: after lock the loop
filter is held, both pump sources steer into a small capacitor for a fixed window, a StrongARM
comparator judges the sign of the result, and a successive-approximation search in `cal_ctrl`
sets a 5-bit trim DAC on the up source.

```
 ref ─► buf ─┬──────────► PFD ── up,dn ──► CP CORE ── vctrl ──┬──► VCO ── clk ──┬─► buf ─► clk_out
             │             ▲               three legs a source │                 │
             │             │ div           5 b trim DAC on up  │                 │
             │             └──── ÷8 (hd cells) ◄───────────────│─────────────────┘
             │                              │ vcap, dum    LOOP FILTER (rst discharges)
             │                              ▼
             │                     StrongARM comparator
             │                              │
             └──► cal_ctrl (SystemVerilog, d_cosim) ──► trim[4:0] hold pre cal half cmp_clk ready rail
```

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 10 uA sourced into the pin from the supply; the only bias |
| ref | input | 12 MHz reference |
| rstn | input | active-low reset; holds the PFD, divider and cal_ctrl and discharges the filter |
| clk_out | output | 96 MHz |
| ready | output | calibration done |
| rail | output | the trim ended at code 0 or 31 |

## Results

Figures from the CI run of this commit (`.ci/run`, which runs `signoff run signoff/sitclk.toml`).
Every figure is from the schematic netlists in ngspice: no block is drawn yet, so none is
extracted, and the loop model does not exist yet. The run ends SIGNOFF OPEN: everything that
fails is listed in `signoff/pending`.

| Row | Limit | Worst | Where | Range over runs | Status |
|---|---|---|---|---|---|
| lock_typical: lock from a discharged filter, tt | at most 10 us | 5.34 us | tt | | met, schematic |
| lock_us: lock from a discharged filter | at most 10 us | 6.92 us | ss_cold | 4.67 to 6.92 | met, schematic |
| freq_error_pct: output error over 8 reference cycles after ready | at most 0.05 % | 0.027 % | ss_cold | 0.0084 to 0.027 | met, schematic |
| spo_ps: static phase offset after ready | at most 50 ps | 23.0 ps | ss_cold | 10.2 to 23.0 | met, schematic |
| idd_ma: supply current, bias excluded | at most 0.9 mA | 0.187 mA | tt | | met, schematic |
| vco_v96: control voltage for 96 MHz | 0.6 to 1.1 V | 0.966 V | ss_cold | 0.780 to 0.966 | met, schematic |
| buffer_pm: replica buffer phase margin | at least 60 deg | 88.6 deg | ff_hot | 88.6 to 90.0 | met, schematic |
| mismatch_pct: after calibration, 0.6 to 1.1 V, 8 seeds, vcal 0.6/0.85/1.1 V | at most 2 % | 1.37 % | ss_cold, vcal 0.85, seed 7 | 0.33 to 1.37 | met, schematic (the row asks for the extracted core) |
| mismatch_before_pct: the same, trim at mid-scale | reported | 5.71 % | | 0.29 to 5.71 | schematic |
| mismatch_stretch | at most 1 % (stretch) | 1.37 % | ss_cold, vcal 0.85, seed 7 | 10 of 72 runs over | missed, stretch |
| spur_dbc, spur_stretch, pm_deg, jitter_ps, ripple_agreement | see the specification | | | | not measured: no model yet (pending) |
| logic_failures, flow_violations, flow_slack_slow, flow_slack_fast | see the specification | | | | not measured: no logic bench or flow yet (pending) |
| core_area | reported | | | | not measured: no layout yet |
| precharge_ss_cold (project): vcap - dum after precharge, 8 seeds | at most 8 mV | 10.7 mV | ss_cold, vcal 0.85, seed 2 | 0.51 to 10.7, 3 of 24 over | missed, schematic (pending) |
| vco_divides_at_fmax (project) | 1 | 1 | every corner | | met, schematic |
| vco_v96_supply (project): V96 at 1.62 and 1.98 V on every corner | 0.6 to 1.1 V | 0.730 V | ff_hot, 1.62 V | 0.730 to 0.966 | met, schematic |
| pfd_reset (project): reset pulse width | 0.5 to 1.5 ns | 0.656 ns | ff_hot | 0.656 to 1.19 | met, schematic |

The pll bench at each corner, from the same run:

| Corner | Lock (us) | Trim, start to end | vctrl at lock (V) | Offset (ps) | Error after ready (%) | Worst error between release and ready (%) |
|---|---|---|---|---|---|---|
| tt | 5.34 | 16 to 17 | 0.827 | +10.2 | 0.018 | 0.012 |
| ss_cold | 6.92 | 16 to 18 | 0.966 | +23.0 | 0.027 | 0.067 |
| ff_hot | 4.67 | 16 to 16 | 0.783 | -15.2 | 0.008 | 0.010 |

The planted fault (`tests/faults/pfd_short_reset.patch`) was caught by the run: the shortened
reset pulse misses the pfd_reset row at ff_hot. CPU time, which varies a little from run to run:
pll about 45 minutes at its longest corner (budget 15 minutes, over), cal 72 runs of at most about
30 s, vco under a minute a run, and the whole sign-off about 46 minutes wall on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the top level `sitclk.sp` |
| `rtl/` | `cal_ctrl.sv` and its co-simulation wrapper |
| `benches/` | ngspice decks, one a bench, and the measurement code they call |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures |
| `tests/` | tests of the measurement code (`tests/cases/` for inputs we write), planted faults |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator (through `ngspice vlnggen`),
Python 3 with numpy, and the sign-off command `signoff`, which judges every bench against the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, with its reason. The kit is
sky130A under `$PDK_ROOT`.

## Use

From a fresh clone:

```
make lock     # builds cal_ctrl and runs the whole loop at the typical corner, printing its figures
make test     # builds everything from source and runs the tests of the measurement code
make -j2 pll-accuracy  # the pll bench at tt at CI's options and at tight ones, side by side
```

`make signoff` runs the whole sign-off (`signoff run signoff/sitclk.toml`), which CI runs through
`.ci/run`.
