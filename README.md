# despur-ringpll

despur-ringpll is a supply-regulated ring PLL for SKY130 at 1.8 V. It multiplies a 50 MHz
reference by an even N from 10 to 20 and gives a 500 to 1000 MHz core clock for a many-core
accelerator. The loop filter voltage sets the ring's supply through a regulator, so the ring sees
little of the chip's supply noise. Its low-spur front end follows "A 4224 MHz low jitter
phase-locked loop in 0.13-um CMOS technology" (sections 3.1 and 3.2): a dynamic-logic PFD keeps
the reset pulse short, and a charge pump switched on the source side of its current sources, with
UP and DN buffers sized so that both source nodes switch together and a balancing capacitor on the
NMOS node, keeps the pump's charge per cycle small and symmetric.

```
 ref ──► pfd ──UP/DN──► cp ──► lpf ── vctrl ──► ldo ── vreg ──► ring ──► lvshift ──┬──► outdrv ──► spine stub
          ▲              ▲           ▲                            ▲ band[2:0]       │     ▲ ref
          │           code[4:0]   preset ◄── ladder taps, ±step                     │
          └────────────── fb ◄── divcnt (M = 5..10) ◄── div2 ◄──────────────────────┘
 bias ──► currents for cp, ldo, preset, lvshift
```

## Results

RESULTS_TABLE

## Running it

Both commands install the Python packages they need and build every netlist from source. The
machine must have the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Tcl and the `signoff`
command.

| Command | What it does |
|---|---|
| `make lock` | The main job: the whole transistor loop at the typical corner. It prints the loop figures and writes `doc/plots/lock_tt.png`. |
| `make check` | The tests, as CI runs them (`.ci/run`): unit tests of the measurements, then `signoff run signoff/pll.toml` over every row and corner, then the open items of `signoff/pending`. |

`signoff` is the sign-off tool this project needs. It is installed on the machine, not part of the
project. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`.

While designing, one bench at one corner is run with
`signoff sim signoff/pll.toml BENCH --corner tt`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf blocks, one xschem schematic each, with the reason for each size beside the device |
| `spice/` | The levels above the leaves (`vco`, `divider`, `pll_core`) and the clock-spine stub |
| `benches/` | ngspice decks and the Tcl loop bench; `loop_behavioural.sp` is behavioural and not part of the IP |
| `design/constants.tsv` | The shared loop constants, from which `spice/constants.spice`, `model/pllmodel/constants.py` and `rtl/pll_pkg.sv` are generated (`make constants`) |
| `model/pllmodel/` | Waveform measurements of the loop bench and, later, the phase-domain model |
| `signoff/` | The sign-off configuration, the locked corners and rows, and the list of open items |
| `doc/` | Design review, notes on design failures, attempts on unmet rows, plots |
