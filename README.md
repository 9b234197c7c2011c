# sitclk

sitclk is a 96 MHz clock generator IP for a microcontroller, on SKY130 1.8 V devices. It is an
integer-N charge-pump PLL (N = 8) with a five-stage current-starved ring VCO, locked to a 12 MHz
crystal reference. Its charge pump trims its own up/down balance at start-up: after lock the loop
filter is held, both pump sources steer into a small capacitor for a fixed window, a StrongARM
comparator judges the sign of the result, and a successive-approximation search in `cal_ctrl`
sets a 5-bit trim DAC on the up source. The pump core (cp_core) is drawn in Magic from the kit's
device generators and its extraction replaces its schematic in every bench. The other blocks are
simulated as schematics.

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

@@RESULTS@@

## Stability and start-up

| Item | Where it is shown |
|---|---|
| replica buffer, a feedback amplifier | row buffer_pm: loop gain of the follower with its load, from an ac probe between dum and fb (`buffer` bench) |
| the loop, a feedback system | locked rows lock_typical and lock_us (the whole loop in transistors locks from a discharged filter at every corner); its phase margin (row pm_deg) waits for the loop model |
| pump bias start-up | project row startup_icp: both sources within 10 % of 50 uA 2 us after the supply ramps from 0 in 1 us (`startup_cp` bench) |
| ring start-up | project row startup_ring: the ring runs at control 0 V 2 us after the same ramp (`startup_vco` bench) |

No block is self-biased. The pump takes its bias from ibias, the comparator is clocked and needs
none, and the VCO's current comes from its control voltage and a bleed resistor.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the top level `sitclk.sp` |
| `layout/` | the Magic script that draws cp_core from the kit's device generators |
| `rtl/` | `cal_ctrl.sv` and its co-simulation wrapper |
| `benches/` | ngspice decks, one a bench, and the measurement code they call |
| `signoff/` | the sign-off configurations (`sitclk.toml`, and `cp_core.toml` for the drawn core), the locked limits and the pending list |
| `corners/` | the crossed-corner configuration, run by `make crossed` outside CI |
| `scripts/` | the merge of the extracted core's fingers, the accuracy comparison of the pll bench and the CPU-time summary of a sign-off run |
| `doc/` | datasheet, layout, crossed corners, pll accuracy, design review, design failures |
| `tests/` | tests of the measurement code and scripts (`tests/cases/` for inputs we write), planted faults |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator (through `ngspice vlnggen`),
Magic, netgen and KLayout for the layout, Python 3 with numpy, and the sign-off command `signoff`,
which judges every bench against the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, with its reason. The kit is sky130A under `$PDK_ROOT`.

## Use

From a fresh clone:

```
make lock             # builds cal_ctrl and the extracted core, runs the whole loop at tt
make test             # builds cal_ctrl and runs the tests of the measurement code and scripts
make extract          # draws cp_core, extracts it through signoff and merges its fingers
make crossed          # the block benches at the crossed corners (about 7 minutes on 2 cores)
make -j2 pll-accuracy # the pll bench at tt at CI's options and at tight ones, side by side
```

`make lock` prints nothing until its run ends, @@LOCKTIME@@. `make signoff` runs the whole
sign-off of the loop (`signoff run signoff/sitclk.toml`). CI runs `.ci/run`, which builds
everything, runs `make test`, and then `signoff run` on each configuration in `signoff/`.
