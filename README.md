# despur-ringpll

despur-ringpll is a supply-regulated ring PLL for SKY130 at 1.8 V. It multiplies a 50 MHz
reference by an even N from 10 to 20 and gives a 500 to 1000 MHz core clock for a many-core
accelerator. The loop filter voltage sets the ring's supply through a regulator, so the ring sees
little of the chip's supply noise. Its low-spur front end follows "A 4224 MHz low jitter
phase-locked loop in 0.13-um CMOS technology" (sections 3.1 and 3.2): a dynamic-logic PFD keeps
the reset pulse short, and a charge pump switched on the source side of its current sources, with
UP and DN buffers of equal depth sized so that both source nodes switch together and a balancing
capacitor on the NMOS node, keeps the pump's charge per cycle small and symmetric. Start-up, band
search and gain trim are done by SystemVerilog logic clocked by the reference, and a NumPy and
SciPy phase-domain model predicts bandwidth, margin, lock time and jitter from block simulations.

```
 ref ──► pfd ──UP/DN──► cp ──► lpf ── vctrl ──► ldo ── vreg ──► ring ──► lvshift ──┬──► outdrv ──► spine stub
          ▲              ▲           ▲                            ▲ band[2:0]       │     ▲ ref
          │           code[4:0]   preset ◄── ladder taps, ±step                     │
          └────────────── fb ◄── divcnt (M = 5..10) ◄── div2 ◄──────────────────────┘
 bias ──► currents for cp, ldo, preset, lvshift          logic (ref domain): sequencer, lock detect, registers
```

## Results

Every figure below is from ngspice with the kit's models, or from the model fed by those
simulations at the same corner. The PFD and the pump are simulated from their drawn layouts
(Magic extraction, capacitance only) in every bench that holds them; every other block is its
schematic (xschem leaf cells and the SPICE levels above them, with junction areas and estimated
wire loads). The source column says which. The figures come from the clean-clone run of `.ci/run`
at commit `802a235` (`signoff run signoff/pll.toml`), except the flow's, which come from a run of
the flow bench after the watchdog's last change (see below). Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V,
-40 C). `signoff/pending` lists every row that is not met or not built.

| Row (specification) | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest output frequency | 500 MHz or less | 172.3 MHz | 136.7 MHz | 230.9 MHz | ring, schematic |
| Highest output frequency | 1000 MHz or more | 1451 MHz | 1126 MHz | 1834 MHz | ring, schematic |
| Smallest band overlap | 10% or more | 76.8% | 72.0% | 80.4% | ring, schematic |
| Smallest bandwidth over N after trim | 1.75 MHz or more | 2.40 MHz | 2.39 MHz | 2.43 MHz | model, pump extracted |
| Largest bandwidth over N after trim | 3.25 MHz or less | 2.57 MHz | 2.64 MHz | 2.54 MHz | model, pump extracted |
| Smallest phase margin | 55 degrees or more | 65.2 | 63.7 | 65.0 | model, pump extracted |
| Static phase error, loop | 50 ps or less | 6.13 ps | 12.4 ps | 6.08 ps | loop, settling run, PFD and pump extracted |
| Static phase error, worst of 10 mismatch samples | 80 ps or less | 13.3 ps | 24.2 ps | 14.3 ps | pump, PFD and pump extracted |
| Reference spur at 1.0 GHz | -33 dBc or less | -41.7 dBc | -37.0 dBc | -54.4 dBc | loop, transistor run, PFD and pump extracted |
| Integrated random jitter, 10 kHz to 25 MHz (estimate) | 12 ps or less | 7.29 ps | 9.83 ps | 6.10 ps | model, pump extracted |
| Settled frequency shift for a 1% supply step | 0.1% or less | 0.015% | 0.035% | 0.005% | supply, schematic |
| Power at 1.0 GHz (row at tt) | 14 mW or less | 4.99 mW | 4.95 mW | 5.81 mW | loop, transistor run, PFD and pump extracted |
| Lock on transistors | locked | locked | locked | locked | loop, both runs, PFD and pump extracted |
| Model against transistors after a phase step | 20% or less | 48.7% | 30.3% | 35.6% | loop, settling run against the model |
| Logic bench failed checks, cases, unknown outputs after reset | 0, 6 or more, 0 | 0, 29, 0 | | | logic, RTL in Icarus |
| Logic through the OpenROAD flow: setup / hold slack, slow and fast corners, 5% derate; route violations | 0 ns or more; 0 | 0.64 / 0.31 ns slow, 1.81 / 0.13 ns fast; 0 | | | flow, routed logic |

The jitter is an estimate from `.noise` of the pump, the filter resistor, the regulator and a ring
stage and from the ring's impulse sensitivity function measured with charge kicks, integrated by
the model; ngspice's transients are noiseless. The model misses the settling run's response to a
phase step by more than 20% at every corner (`doc/attempts/model_agreement.md`). At ss the preset
ladder follows VDD and puts the middle tap at 0.905 V, where the fastest band runs at about
830 MHz, so the band search keeps band 0 for N = 20 by its lock-point estimate, which lies two
taps above V_MID, and the loop closes from tap 4 at 0.997 V and locks at 1.039 V
(`doc/notes/loop-ss-calibration.md`). The trimmed codes run 15 to 18 at tt, 13 to 21 at ss and 17
to 19 at ff over N = 10 to 20 (model bench).

![Lock transient at tt](doc/plots/lock_tt.png)

The plot is from the loop bench at tt in the clean-clone run at commit `802a235`, with the PFD
and pump extracted (`make lock` writes it). The loop
bench measures the blocks at its corner (ring table through the regulator, regulator response,
pump currents, filter, preset taps and steps, latency), lets the emulated calibration choose band
and code at N = 20 (band 0, code 16 at tt, where the band search stops), then runs two
simulations. The settling run keeps
bias, PFD, pump, filter and preset on transistors with a behavioural oscillator and divider fitted
to those measurements, starts on the preset tap with the feedback 1 ns late, and runs 320
reference cycles; at `802a235` it met the lock rule 4.36 us after closing at tt. The transistor run
is ten reference cycles of the whole core and spine stub, started at the settling run's voltage
after lead-ins with the pump off, with the reference 50 ps off the settled skew: at tt it counted
20 output edges in every feedback cycle and corrected the skew from 44.0 to 17.7 ps. `doc/runs/loop-bench.md` records every loop
run, and `doc/runs/lock-whole.md` the whole-transistor runs. From the same start over the same
320 cycles the whole loop on transistors locked at every corner: at tt with 9.0 ps, -66.1 dBc and
5.36 mW (schematic, 4373 s of one core), at ss with 35.6 ps, -76.2 dBc and 4.95 mW, and at ff with
2.45 ps, -64.8 dBc and 5.81 mW (PFD and pump extracted, 5673 and 9420 s). At ss that phase error
is 23 ps above the settling run's, and the cause is not found yet (`lock-whole-corners`).

The project's own rows hold the review findings (every corner, schematic unless it says model):

| Row (project) | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| vctrl error at the start of a gain count (DR-5) | 1 mV or less | 0.002 | 0.089 | 0.003 | preset_settle |
| Reference cycles until OUT carries REF, clock stopped high / low (DR-6) | 4 or less | 2 / 1 | 2 / 1 | 2 / 1 | outdrv_stop |
| Shortest pulse at OUT, share of a half period (DR-6) | 0.5 or more | 0.98 | 0.96 | 1.00 | outdrv_stop |
| Largest fall of vreg while vctrl rises from 0 to 1.5 V (DR-7) | 1 mV or less | 0 | 0 | 0 | ldo_sweep |
| Divider ratios wrong at 1.6 GHz, M = 5 to 10 | 0 | 0 | 0 | 0 | divider_ratio |
| The same at ss and -40 C | 0 | | 0 | | divider_ratio |
| I_cp R K_vco change from 27 C to either end (RV-1) | 5% or less | 0.65% | 2.21% | 3.06% | pump_reference |
| Step over I_LSB R change over temperature (RV-1) | 2% or less | 1.17% | 1.15% | 1.41% | pump_reference |
| Zero-charge skew without mismatch (RV-2) | 19 ps or less | 5.97 ps | 13.2 ps | 7.35 ps | pump, PFD and pump extracted |
| Regulator margin, ring running / off / precharge (RV-3) | 45 degrees or more | 56.0 / 50.7 / 51.0 | 58.2 / 53.5 / 54.2 | 54.0 / 47.9 / 48.1 | ldo_ac |
| vctrl to vreg phase at 3.25 MHz (RV-3) | -5 degrees or better | -0.94 | -1.41 | -0.66 | ldo_ac |
| Ring settling drift at the end of a level | 0.1% or less | 0.058% | 0.071% | 0.044% | ring |
| Time points a ring cycle | 50 or more | 55.9 | 55.3 | 54.0 | ring |
| Band steps at V_MID (DR-1) | 10 to 28% | 20.9 to 22.6% | 21.6 to 23.8% | 18.7 to 20.4% | band_steps |
| N values whose calibration fails (DR-1) | 0 | 0 | 0 | 0 | model |
| Lock voltage's distance inside the window | 0 mV or more | 130 | 64 | 152 | model |
| Bandwidth, calibrated at one temperature end and run at the other (R2-1) | 1.75 to 3.25 MHz | 2.32 to 2.74 | 2.06 to 2.95 | 2.33 to 2.68 | model |
| Phase margin, same case (R2-1) | 55 degrees or more | 64.5 | 62.2 | 64.6 | model |
| Lock voltage inside the window, same case (R2-1) | 0 mV or more | 84 | 64 | 62 | model |
| Margin of a loop crossing at 3.25 MHz (DR-8) | 55 degrees or more | 62.0 | 59.8 | 62.8 | model |
| Settled skew, lock approached from either side (RV-10) | 5 ps or less | 0.04 ps | 0.06 ps | 0.07 ps | loop, settling runs |
| Reference-loss checks of the logic bench (DR-7) | 0 | 0 | | | logic |

The regulator and supply rejection figures behind RV-3 and RV-4 (-55, -38 and -28 dB at 1, 10
and 50 MHz at tt) are printed by the supply bench. `doc/design_review.rst` tells which run covers
each review finding, and `doc/notes/` holds a note on every design failure met so far, with its
cause and fix.

### The drawn front end

The PFD and the pump are drawn in Magic, one Tcl script a cell (`layout/pfd.tcl`,
`layout/cp.tcl`, built by `make layout`), with the kit's devices from Magic's own generators and
every wire placed by coordinates. `signoff/pfdcp.toml` judges them as laid out: DRC in Magic's
full rules and the kit's KLayout deck, LVS by netgen, and the two rows of the drawn front end on
the extracted netlists (capacitance only). `signoff/pll.toml` simulates the same extracted
netlists of pfd and cp in every bench that uses them. The figures are from the clean-clone run at `2c96da3`, where
`signoff run signoff/pfdcp.toml` signed off with PASS.

| Cell | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|
| pfd | 138 um2 (14.2 x 9.75 um) | 24.6 fF | no violation | 18 devices, 6 ports match |
| cp | 3527 um2 (45.7 x 77.3 um) | 603 fF | no violation | 45 devices, 12 ports match |

| Row (specification) | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Overlap of UP and DN, coincident REF and FB, PFD loaded by the pump | 250 ps or less | 154.5 ps | 195.9 ps | 128.3 ps | pfd_reset, extraction |
| Net charge a cycle, UP and DN overlapping 250 ps, code 16, worst of 0.75, 0.95 and 1.15 V | 0.5 fC or less | 0.208 fC | 0.173 fC | 0.262 fC | cp_charge, extraction |

The UP and DN halves of both cells are mirror images, so that the two paths carry the same wire
loads. The pump's current sources sit in one row with dummies at both ends, and the code DAC is a
common-centroid array. Its vbp and vbn bypasses are 20 x 20 um MIM capacitors placed over the
transistors (`doc/notes/cp-layout-charge.md`). In `pfd_reset` the pump's bias diode is fed by a
sink of 8.3 uA, because the bias cell is not part of that configuration; `cp_charge` includes the
bias cell's schematic.

![PFD layout](doc/plots/pfd_layout.png) ![Pump layout](doc/plots/cp_layout.png)

The pictures are made by `$PYTHON_EXE scripts/layout_png.py build/layout/CELL.gds PNG`.

### Integration

`doc/datasheet.md` is the datasheet: pins and their domains, modes, registers, the start-up
sequence and the electrical figures at tt, ss and ff with their sources. `doc/timing.md` gives
every step of start-up, restart and mode change in reference cycles and microseconds, generated by
`make timing` from the logic bench's run. The model installs as a Python package
(`pip install ./model`), and `pllmodel.api` answers from a corner's block table and N: the
emulated calibration's band and code, bandwidth, phase margin, lock time and the jitter estimate
with each source's share (`doc/model.md`). The block tables of tt, ss and ff are committed in
`tests/cases/` (`make cases`, last made at commit `967aaa3` with the PFD and pump extracted).

The short benches also ran at the crossings (`make crossings`, `doc/runs/crossings.md`): ss at
-40 C, ff at 125 C with 1.71 V, and the passives against the transistors (ss with low resistors
and capacitors, ff with high ones). At ss and -40 C the divider's counter gave no feedback edge at
all. Its low-side keepers fought the flops' pull-ups when cold, and they now pull through the
stage-3 NMOS (note "divcnt: stuck at ss and -40 C"), so every ratio is right there and the case is
the row `divider_every_ratio_cold` of CI. Three cases still miss and stand in `signoff/pending`:
the largest band step is 32.2% at ss and -40 C, and the preset step over I_LSB R drifts 2.55% over
temperature at ff with 1.71 V and 4.56% with ss transistors and low passives, against 2%.

Two runs put the RTL into the loop through ngspice's `d_cosim` (Icarus), as make targets outside
CI. In `make lock-cosim` the product's edge counter and lock detector watch a settling run of 1300
reference cycles, and raised lock after its four windows, 20.48 us after closing, at tt and at ss
(`doc/runs/lock-cosim.md`). In `make watchdog-cosim` the product's watchdog gates the pump of the
whole transistor core at ff, 125 C and 1.71 V while the reference is stopped. It failed: the held
DN slows the ring so fast that FB gives only 16 to 18 edges in 1.5 us, fewer than the 19 that the
watchdog needs, so the pump was never disabled and vctrl fell by 0.6 to 0.9 V
(`doc/runs/watchdog-cosim.md`, `watchdog-latency` in `signoff/pending`).

![Tuning curves at tt](doc/plots/tuning_tt.png)

### Logic through the OpenROAD flow

`make flow` takes the logic from `rtl/` through Yosys (slang front end) and the stock OpenROAD
flow for sky130_fd_sc_hd in `build/flow/`, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty, a 5% derate, REF timed at 20 ns and FB at 5 ns, and the synchronisers' crossings
bounded by one FB period (`flow/pll_logic.sdc`). The flow bench of `signoff/pll.toml` runs it and
reads the figures from the flow's own reports. A `signoff sim` run of the bench after the
watchdog's fast check moved its comparison to the falling edge of FB (207 s on eight threads on a
quiet machine; in the clean-clone run at `802a235` the bench took 387 s on two threads) gave:

| Figure | Value |
|---|---|
| Setup and hold slack, slow | 0.639 and 0.314 ns |
| Setup and hold slack, fast | 1.814 and 0.132 ns |
| Route violations (DRC and antenna) | 0 |
| Cells | 2,530 placed, 26,786 um2, 41% of a 280 x 280 um die |

In the clean-clone run at `802a235`, before that change, the slow corner's setup slack was -0.03
ns on the half-period path of the fast check, so that run failed `flow_setup_slow`.
The routed block is in `doc/plots/logic_routed.png`.

### Planted faults

| Fault | Patch | Row that catches it |
|---|---|---|
| Pump's balancing capacitor on node a instead of node b, in the schematic and the layout | `tests/faults/cp-balancing-node-a.patch` | `pump_balance` (15.2 to 22.0 ps, over 19 at ff) |
| Two units of the ring's band decoder swapped | `tests/faults/ring-band-decoder-swap.patch` | `band_step_max` (58.9 to 69.2%, band_steps deck) |
| Reference watchdog clocked by the reference | `tests/faults/watchdog-wrong-clock.patch` | `logic_watchdog` (10 failed checks) |
| Pump reference without its temperature-tracking part | `tests/faults/bias-reference-no-ptat.patch` | `pump_reference_track` (25.7 to 26.7%) |
| Pump output wire landed on the drain of the diode MND in the layout | `tests/faults/cp-layout-output-drain.patch` | LVS of cp in `signoff/pfdcp.toml` |

The figures are those of the faults in the clean-clone run at `802a235`.

### Run time

The clean-clone run of `.ci/run` at commit `802a235` (empty HOME, CI=true, nothing else running)
took 2463 s on this machine's 8 cores. The loop's configuration runs with the drawn cells'
configuration beside it, and its benches start longest first. The loop and model benches of a
corner share one block measurement, so the model bench waits for the loop bench's for about six
minutes. The wall time of each bench at each corner, one thread a run beside up to eight others,
was:

| Bench | tt | ss | ff | Notes |
|---|---|---|---|---|
| loop | 1987 s | 1825 s | 1934 s | blocks, two settling runs, lead-ins and ten transistor cycles, PFD and pump extracted |
| model | 748 s | 694 s | 876 s | about six minutes of it waiting for the loop bench's blocks |
| ring | 387 s | 293 s | 520 s | three control levels |
| pump | 374 s | 356 s | 443 s | nominal run and 10 mismatch samples, PFD and pump extracted |
| flow | 387 s | | | no corners, two threads |
| supply | 274 s | 265 s | 290 s | |
| divider_ratio | 149 s | 291 s | 156 s | at ss with the run at -40 C |
| outdrv_stop | 102 s | 80 s | 96 s | |
| ldo_sweep | 81 s | 91 s | 130 s | |
| band_steps | 68 s | 68 s | 76 s | |
| ldo_ac | 64 s | 66 s | 66 s | |
| preset_settle, pump_reference | 12 s | 11 s | 13 s | |
| logic | 55 s | | | no corners |

The CPU time of the whole run, every process of `.ci/run` with the unit tests, netlisting, layout
and the flow included, was 13,066 s (217.8 minutes, from `/usr/bin/time`), against the 200
minutes that keep a 2-core machine inside CI's 120. The shared block measurement saved about 17
minutes, but the flow bench, the divider row at ss and -40 C and the tt loop in band 0 added more,
so the budget is missed by about 18 minutes (`ci-budget-margin` in `signoff/pending`).
`doc/notes/ci-time.md` says what was cut so far.

## Running it

Every command installs the Python packages it needs (NumPy 2 or later, SciPy, matplotlib, pytest
and cocotb, all with minimum versions in the Makefile's `setup`) and builds every netlist from
source, with the one interpreter that `PYTHON` names (default `python3`). The machine must have
the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, netgen, Icarus Verilog, Tcl with
tcllib, and the `signoff` command.

| Command | What it does | Time (one core) |
|---|---|---|
| `make lock` | The main job: the loop bench at tt, with each simulation's start and end shown while it runs, then the loop figures and `doc/plots/lock_tt.png` | about 20 minutes |
| `make check` | The tests, as CI runs them (`.ci/run`): unit tests, then `signoff run` on every configuration in `signoff/`, then the open items of `signoff/pending` | see below |
| `make model CORNER=tt` | Block measurements and the phase-domain model at one corner | about 10 minutes |
| `make ring CORNER=tt` | Ring bench at one corner | 3 to 7 minutes |
| `make logic` | The logic bench: reset test in Icarus and the cocotb cases | about 1 minute |
| `make cases` | Regenerates the block tables in `tests/cases/` from the model bench at tt, ss and ff | about 35 minutes |
| `make crossings` | The short benches at ss -40 C, ff 125 C 1.71 V and the two corners of passives against transistors (`make crossings-passives` alone), recorded in `doc/runs/crossings.md` | about 15 minutes a crossing on six cores |
| `make timing`, `make plots` | The timing table from the logic bench; the datasheet's tuning and phase-noise plots | about 1 minute |
| `make lock-whole CORNER=tt` | The whole loop on transistors over the settling run's length, recorded in `doc/runs/lock-whole.md` | 40 minutes or more |
| `make lock-cosim CORNER=tt` | The RTL lock detector through `d_cosim` in a settling run of 1300 cycles, recorded in `doc/runs/lock-cosim.md` | about 25 minutes |
| `make watchdog-cosim` | The RTL watchdog through `d_cosim` on the transistor core with the reference stopped, at ff 125 C 1.71 V, recorded in `doc/runs/watchdog-cosim.md` | about 60 minutes |
| `make flow` | The logic through Yosys and the stock OpenROAD flow, with the flow bench's figures | about 6 minutes on two threads |
| `make behavioural` | The behavioural loop at N = 20 with an ideal pump, used to settle the loop values | seconds |
| `make unit` | The unit tests alone | about 1 minute |
| `make netlist`, `make layout`, `make constants` | Netlists of the xschem leaf cells; GDS of the drawn cells in `build/layout/`; the generated constants from `design/constants.tsv` | seconds |

`signoff` is the sign-off tool this project needs. It is installed on the machine, not part of the
project. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, which `make check` prints.

While designing, one bench at one corner is run with
`signoff sim signoff/pll.toml BENCH --corner tt`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf blocks, one xschem schematic each, with the reason for each size beside the device |
| `layout/` | The drawn PFD and pump, one Magic Tcl script each |
| `spice/` | The levels above the leaves (`vco`, `divider`, `pll_core`) and the clock-spine stub |
| `benches/` | ngspice decks, their measurement includes, and the Tcl command benches (`pll.tcl` drives the model and loop benches, `blocks.tcl` measures the blocks with the decks of `benches/blocks/`, `loop.tcl` runs the loop, `logic.tcl` the logic); the settling run's behavioural oscillator and `loop_behavioural.sp` are not part of the IP |
| `rtl/` | Start-up logic in SystemVerilog, one module a file; `pll_pkg.sv` is generated |
| `model/pllmodel/` | The phase-domain model, the calibration emulation and the loop bench's waveform measurements |
| `design/constants.tsv` | The shared loop constants, from which `spice/constants.spice`, `model/pllmodel/constants.py` and `rtl/pll_pkg.sv` are generated (`make constants`) |
| `signoff/` | The two configurations (`pll.toml` of kind models, `pfdcp.toml` of kind analog for the drawn front end), the locked corners and rows, and the list of open items |
| `tests/` | Unit tests, the logic bench, the block tables (`tests/cases/`, made by `make cases`) and the planted faults (`tests/faults/`) |
| `doc/` | Design review, the logic and model documents, notes on design failures, records of longer runs, plots |
