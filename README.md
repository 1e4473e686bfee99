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

Every figure below is from the schematic (xschem leaf cells and the SPICE levels above them,
with junction areas and estimated wire loads), simulated in ngspice with the kit's models. Nothing
is drawn or extracted yet, and the model does not exist yet, so no figure is from an extraction
or from the model. The runs are named by their bench and corner (`signoff sim signoff/pll.toml
BENCH --corner C`). `signoff/pending` lists every row that is not met or not built.

| Row (specification) | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lock on transistors | locked | locked | not settled in 5 us | run not finished in 60 min | loop |
| Static phase error, loop | 50 ps or less | 10.2 ps | no figure (not locked) | no figure | loop |
| Reference spur at 1.0 GHz | -33 dBc or less | -69.2 dBc | no figure (not locked) | no figure | loop |
| Power at 1.0 GHz | 14 mW or less | 4.07 mW | | | loop |
| Lowest output frequency | 500 MHz or less | 209 MHz | 168 MHz | 280 MHz | ring |
| Highest output frequency | 1000 MHz or more | 2037 MHz | 1579 MHz | 2600 MHz | ring |
| Smallest band overlap | 10% or more | 84% | 81% | 87% | ring |
| Bandwidth, phase margin, jitter, supply step, mismatch phase error | | not built yet | | | |

![Lock transient at tt](doc/plots/lock_tt.png)

The plot is from the loop bench at tt (schematic), written by `make lock`. At tt the loop bench
chose band 2, predicted lock at vctrl 0.948 V with a gain of 2.25 GHz/V and a pump LSB of 1.006
uA, trimmed the pump code to 11, and locked from 20 mV above that voltage with a 2 ns phase error.
The whole-loop simulation took 2200 s of wall time for 315,110 time points (5.8 us simulated), so
the bench takes about 40 minutes at tt. At ff the same bench does not finish within its 60
minutes, and the split run that the specification allows for such a corner is not built yet. The
ring figures come from the ring bench with its final hold times, run in a clean clone through
`make check`.

The review findings have project rows of their own (every corner, schematic):

| Row (project) | Limit | Bench |
|---|---|---|
| vctrl error at the start of a gain count (DR-5) | 1 mV or less | preset_settle |
| Reference cycles until OUT carries REF, PLL clock stopped high or low (DR-6) | 4 or less | outdrv_stop |
| Shortest pulse at OUT as a share of its half period (DR-6) | 0.5 or more | outdrv_stop |
| Largest fall of vreg while vctrl rises from 0 to 1.5 V (DR-7) | 1 mV or less | ldo_sweep |
| Values of M from 5 to 10 with a wrong divider ratio at 1.6 GHz | 0 | divider_ratio |

`doc/design_review.rst` tells which run covers each review finding, and `doc/notes/` holds a note
on every design failure met so far, with its cause and fix.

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
