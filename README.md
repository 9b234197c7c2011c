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

RESULTS_TABLE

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
```

`make signoff` runs the whole sign-off (`signoff run signoff/sitclk.toml`), which CI runs through
`.ci/run`.
