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
at commit `b6e3144` (`signoff run signoff/pll.toml`). Against the run at `20b224b` only the
flow's slack moved, with the watchdog's comparison of two registered samples; every other figure
is the same to the digits printed here. Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C)
and ff (1.89 V, -40 C). `signoff/pending` lists every row that is not met or not built.

| Row (specification) | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest output frequency | 500 MHz or less | 172.3 MHz | 136.7 MHz | 230.9 MHz | ring, schematic |
| Highest output frequency | 1000 MHz or more | 1451 MHz | 1126 MHz | 1834 MHz | ring, schematic |
| Smallest band overlap | 10% or more | 76.8% | 72.0% | 80.4% | ring, schematic |
| Smallest bandwidth over N after trim | 1.75 MHz or more | 2.40 MHz | 2.39 MHz | 2.43 MHz | model, pump extracted |
| Largest bandwidth over N after trim | 3.25 MHz or less | 2.57 MHz | 2.64 MHz | 2.54 MHz | model, pump extracted |
| Smallest phase margin | 55 degrees or more | 65.2 | 63.6 | 65.0 | model, pump extracted |
| Static phase error, loop | 50 ps or less | 0.58 ps | 16.5 ps | 15.2 ps | loop, settling run, PFD and pump extracted |
| Static phase error, worst of 10 mismatch samples | 80 ps or less | 22.3 ps | 44.2 ps | 32.5 ps | pump at codes 16, 21 and 19, PFD and pump extracted |
| Reference spur at 1.0 GHz | -33 dBc or less | -64.7 dBc | -69.2 dBc | -64.3 dBc | loop, transistor run's locked stretch, PFD and pump extracted |
| Integrated random jitter, 10 kHz to 25 MHz (estimate) | 12 ps or less | 7.30 ps | 9.84 ps | 6.05 ps | model, pump extracted |
| Settled frequency shift for a 1% supply step | 0.1% or less | 0.015% | 0.035% | 0.005% | supply, schematic |
| Power at 1.0 GHz (row at tt) | 14 mW or less | 5.04 mW | 4.99 mW | 5.86 mW | loop, transistor run's locked stretch, PFD and pump extracted |
| Lock on transistors | locked | locked | locked | locked | loop, both runs, PFD and pump extracted |
| Model against transistors after a phase step | 20% or less | 2.35% | 7.00% | 2.86% | loop, transistor run's 300 ps step against the model |
| Logic bench failed checks, cases, unknown outputs after reset | 0, 6 or more, 0 | 0, 45, 0 | | | logic, RTL in Icarus |
| Logic through the OpenROAD flow: setup / hold slack, slow and fast corners, 5% derate; route violations | 0 ns or more; 0 | 0.33 / 0.31 ns slow, 0.70 / 0.12 ns fast; 0 | | | flow, routed logic |

The jitter is an estimate from `.noise` of the pump, the filter resistor, the regulator and a ring
stage and from the ring's impulse sensitivity function measured with charge kicks, integrated by
the model; ngspice's transients are noiseless. The model's agreement is judged on a 300 ps
reference phase step from lock on the whole transistor core (`doc/attempts/model_agreement.md`);
the settling run, mostly a frequency step, misses the model by about 40% and is printed as a
diagnostic. At ss the preset
ladder follows VDD and puts the middle tap at 0.905 V, where the fastest band runs at about
830 MHz, so the band search keeps band 0 for N = 20 by its lock-point estimate, which lies two
taps above V_MID, and the loop closes from tap 4 at 0.997 V and locks at 1.039 V
(`doc/notes/loop-ss-calibration.md`). The trimmed codes run 15 to 18 at tt, 13 to 21 at ss and 17
to 19 at ff over N = 10 to 20 (model bench).

![Lock transient at tt](doc/plots/lock_tt.png)

The plot is from the loop bench at tt in the clean-clone run at commit `c89f14d`, with the PFD
and pump extracted (`make lock` writes it). The loop bench measures the blocks at its corner in
its own run folder (ring table through the regulator, regulator response, pump currents, filter,
preset taps and steps, latency), lets the emulated calibration choose band and code at N = 20
(band 0, code 16 at tt), then runs two kinds of simulation. The settling run keeps bias, PFD,
pump, filter and preset on transistors with a behavioural oscillator and divider fitted to those
measurements, drives FB through a copy of divcnt's output stage, starts on the preset tap with
the feedback 1 ns late, and runs 320 reference cycles; it met the lock rule 4.50 us after
closing at tt. The transistor runs are of the whole core and spine stub. A held run measures the
core's frequency and gain at the settling run's voltage (at tt 0.75% faster than the ring table
and with 0.8% less gain), and a ready run holds vctrl at the voltage where the core runs at N f_ref with the
pump running. The transistor run then lets the loop run free from there at the settling run's
skew: a six-cycle locked stretch gives the spur and the power, and is refused if its skew still
moves by 2 ps. Then the reference is delayed by 300 ps, and over the twelve cycles after the step
the model, started from the skew and frequency measured at the step, is compared with the core.
At tt the stretch held within 1.86 ps of its mean, every feedback cycle counted 20 output edges,
and C1 fell as the early feedback asked. `doc/runs/loop-bench.md` records every loop run, and
`doc/runs/lock-whole.md` the whole-transistor runs.

The loop's settled skew depends on the simulator's tolerance. The tt transistor deck, which
settles at about 0 ps at ngspice's default tolerance, settled near -21 ps when rerun at reltol
1e-4, while its step error moved from 2.4 to 3.2% (note "Static phase error and the simulator's
tolerance"). The loop decks run at the default tolerance for time, so the static phase error of
the loop carries an uncertainty of about 20 ps (`loop-tolerance` in `signoff/pending`). The
pump bench, at reltol 1e-5, puts the zero-charge skew of the PFD and pump alone at 2.1, 18.8 and
16.0 ps at tt, ss and ff. The whole loop on transistors over the same 320 cycles (`make
lock-whole` at commit `c89f14d`, schematic with the PFD and pump extracted) locked at every corner
with -3.05, -17.71 and +11.29 ps, within 4 ps of the settling runs (`doc/runs/lock-whole.md`).

The project's own rows hold the review findings (every corner, schematic unless it says model):

| Row (project) | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| vctrl error at the start of a gain count (DR-5) | 1 mV or less | 0.002 | 0.089 | 0.003 | preset_settle |
| Reference cycles until OUT carries REF, clock stopped high / low (DR-6) | 4 or less | 2 / 1 | 2 / 1 | 2 / 1 | outdrv_stop |
| Shortest pulse at OUT, share of a half period (DR-6) | 0.5 or more | 0.99 | 0.96 | 0.99 | outdrv_stop |
| Largest fall of vreg while vctrl rises from 0 to 1.5 V (DR-7) | 1 mV or less | 0 | 0 | 0 | ldo_sweep |
| Divider ratios wrong at 1.6 GHz, M = 5 to 10 | 0 | 0 | 0 | 0 | divider_ratio |
| The same at ss and -40 C | 0 | | 0 | | divider_ratio |
| The same at 1.95 GHz, above band 0 at the window top at ff | 0 | | | 0 | divider_ratio |
| I_cp R K_vco change from 27 C to either end (RV-1) | 5% or less | 0.65% | 2.21% | 3.06% | pump_reference |
| Step over I_LSB R change over temperature (RV-1) | 2% or less | 1.17% | 1.15% | 1.41% | pump_reference |
| Zero-charge skew without mismatch (RV-2) | 19 ps or less | 2.14 ps | 18.8 ps | 16.0 ps | pump, PFD and pump extracted |
| Source nodes' common lag at the zero-charge skew (RV-17) | 5 ps or less | 1.13 ps | 1.44 ps | 1.95 ps | pump, PFD and pump extracted |
| Regulator margin, ring running / off / precharge (RV-3) | 45 degrees or more | 56.0 / 50.7 / 51.0 | 58.2 / 53.5 / 54.2 | 54.0 / 47.9 / 48.1 | ldo_ac |
| vctrl to vreg phase at 3.25 MHz (RV-3) | -5 degrees or better | -0.94 | -1.41 | -0.66 | ldo_ac |
| Ring settling drift at the end of a level | 0.1% or less | 0.058% | 0.071% | 0.044% | ring |
| Time points a ring cycle | 50 or more | 55.9 | 55.3 | 54.0 | ring |
| Band steps at V_MID (DR-1) | 10 to 28% | 20.9 to 22.6% | 21.6 to 23.8% | 18.7 to 20.4% | band_steps |
| N values whose calibration fails (DR-1) | 0 | 0 | 0 | 0 | model |
| Lock voltage's distance inside the window | 0 mV or more | 130 | 64 | 152 | model |
| Bandwidth, calibrated at one temperature end and run at the other (R2-1) | 1.75 to 3.25 MHz | 2.32 to 2.74 | 2.06 to 2.95 | 2.33 to 2.68 | model |
| Phase margin, same case (R2-1) | 55 degrees or more | 64.5 | 62.1 | 64.6 | model |
| Lock voltage inside the window, same case (R2-1) | 0 mV or more | 84 | 64 | 62 | model |
| Margin of a loop crossing at 3.25 MHz (DR-8) | 55 degrees or more | 62.0 | 59.7 | 62.7 | margin (model on the measured filter, latency and regulator) |
| Settled skew, lock approached from either side (RV-10) | 5 ps or less | 0.09 ps | 0.45 ps | 0.01 ps | loop, settling runs |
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
netlists of pfd and cp in every bench that uses them. The figures are from the clean-clone run at
`b6e3144`, where `signoff run signoff/pfdcp.toml` signed off with PASS.

| Cell | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|
| pfd | 249.6 um2 (25.6 x 9.75 um) | 53.4 fF | no violation | 28 devices, 6 ports match |
| cp | 3527 um2 (45.7 x 77.3 um) | 603 fF | no violation | 45 devices, 12 ports match |

| Row (specification) | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Overlap of UP and DN, coincident REF and FB, PFD loaded by the pump | 250 ps or less | 160.0 ps | 197.1 ps | 135.0 ps | pfd_reset, extraction |
| Net charge a cycle, UP and DN overlapping 250 ps, code 16, worst of 0.75, 0.95 and 1.15 V | 0.5 fC or less | 0.208 fC | 0.173 fC | 0.262 fC | cp_charge, extraction |
| Larger of the UP-to-DN rise and fall differences, coincident REF and FB (project row, RV-22) | 5 ps or less | 1.85 ps | 2.32 ps | 1.51 ps | pfd_reset, extraction |

The UP and DN halves of both cells are mirror images, so that the two paths carry the same wire
loads. The pump's DN input loads the PFD more than its UP input (21.2 against 8.8 fF extracted),
so each PFD output drives through three inverters, and the reset NOR's pull-up is two stacks in
opposite order, which gives both outputs the same Miller charge (`doc/notes/pfd-edge-balance.md`). The pump's current sources sit in one row with dummies at both ends, and the code DAC is a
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
`tests/cases/` (`make cases`, last made at commit `c89f14d` with the PFD and pump extracted).

The short benches also ran at the crossings (`make crossings`, `doc/runs/crossings.md`): ss at
-40 C, ff at 125 C with 1.71 V, and the passives against the transistors (ss with low resistors
and capacitors, ff with high ones). At ss and -40 C the divider's counter gave no feedback edge at
all. Its low-side keepers fought the flops' pull-ups when cold, and they now pull through the
stage-3 NMOS (note "divcnt: stuck at ss and -40 C"), so every ratio is right there and the case is
the row `divider_every_ratio_cold` of CI. Three cases still miss and stand in `signoff/pending`:
the largest band step is 32.2% at ss and -40 C, and the preset step over I_LSB R drifts 2.55% over
temperature at ff with 1.71 V and 4.56% with ss transistors and low passives, against 2%.

Two runs put the RTL into the loop through ngspice's `d_cosim` (Icarus), as make targets outside
CI, both run again at commit `b97a3d5` with the logic's own FB copy. In `make lock-cosim` the
product's edge counter and lock detector watch a settling run of 1300 reference cycles, and raised
lock after its four windows, 20.48 us after closing, at tt, and again at ss and ff at commit
`6c8f92a` (`doc/runs/lock-cosim.md`). In `make watchdog-cosim` the product's watchdog gates the
pump of the whole transistor core while the reference is stopped, at tt, ss or ff (ff at 125 C
and 1.71 V). At commit `9c5e0b6` the pump was off 47.2, 44.8 and 46.6 ns after the reference
stopped low at tt, ss and ff, and vctrl ended 8.5, 8.9 and 17.0 mV low. At ff, with the RTL of
`b97a3d5`, the watchdog saved 948 mV against the run without it. In the case `return` at tt the
reference came back after 160 ns, the pump was enabled again 33.4 ns later, and the loop
relocked 1.68 us after the return, within 0.2 mV of vctrl at the stop (commit `0cabcfc`;
`doc/runs/watchdog-cosim.md`, `watchdog-cases` in `signoff/pending`). The first run, before the fast gate (`ref_missed`), had failed: the held DN
slowed the ring faster than the watchdog counted.

![Tuning curves at tt](doc/plots/tuning_tt.png)

### Logic through the OpenROAD flow

`make flow` takes the logic from `rtl/` through Yosys (slang front end) and the stock OpenROAD
flow for sky130_fd_sc_hd in `build/flow/`, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty, a 5% derate, REF timed at 20 ns and FB at 5 ns with its real high time of one
counter clock (1.09 ns), and the synchronisers' crossings bounded by one FB period
(`flow/pll_logic.sdc`). The flow bench of `signoff/pll.toml` runs it and reads the figures from
the flow's own reports. In the clean-clone run at `b6e3144` the bench took 338 s on two threads
and gave:

| Figure | Value |
|---|---|
| Setup and hold slack, slow | 0.334 and 0.307 ns |
| Setup and hold slack, fast | 0.701 and 0.125 ns |
| Route violations (DRC and antenna) | 0 |
| Cells | 2,667 placed, 28,215 um2, 41% of a 280 x 280 um die |

In the clean-clone run at `802a235`, before the watchdog's fast check moved its comparison to the
falling edge of FB, the slow corner's setup slack was -0.03 ns on the half-period path of that
check, so that run failed `flow_setup_slow`. With FB's real high time the slow corner's worst
setup path is the FB domain's reset release into `gray_last`, a falling-edge flop, which gets
FB's 1.09 ns high time.

At each corner the flow also writes every path between REF and FB with its launch, arrival and
capture times (`6_crossings_slow.rpt` and `6_crossings_fast.rpt` beside its timing reports), and
the bench fails when one of them ends outside the declared synchronisers; in the run at `b6e3144`
each corner listed 27, all declared. `make delays` turns the watchdog's paths from its REF count
into its samples on FB into the leads by which the logic bench's plant drives FB's edges early
(`tests/cases/logic_delays.json`, from `make flow` at `501e586`), so that the zero-delay RTL
samples the count as the routed netlist does (`doc/logic.md`, section Verification).
The routed block is in `doc/plots/logic_routed.png`.

### Planted faults

| Fault | Patch | Row that catches it |
|---|---|---|
| Pump's balancing capacitor on node a instead of node b, in the schematic and the layout | `tests/faults/cp-balancing-node-a.patch`, entered twice | `pump_source_lag` (2.65 to 13.09 ps, over 5 at tt and ss) and `pump_balance` (12.85 to 32.78 ps, over 19 at tt and ff) |
| Two units of the ring's band decoder swapped | `tests/faults/ring-band-decoder-swap.patch` | `band_step_max` (58.9 to 69.2%, band_steps deck) |
| Reference watchdog clocked by the reference | `tests/faults/watchdog-wrong-clock.patch` | `logic_watchdog` (10 failed checks) |
| Pump reference without its temperature-tracking part | `tests/faults/bias-reference-no-ptat.patch` | `pump_reference_track` (25.7 to 26.7%) |
| Pump output wire landed on the drain of the diode MND in the layout | `tests/faults/cp-layout-output-drain.patch` | LVS of cp in `signoff/pfdcp.toml` |
| Loop filter's C1 given 2 units instead of 22 (a dropped digit in its multiplier) | `tests/faults/lpf-c1-units.patch` | `phase_margin_at_limit`, a row from the model (15.7 to 26.5 degrees against 55 at tt, ss and ff, margin bench) |

The figures are those of the faults in the clean-clone run at `b6e3144`. The balancing-capacitor
fault has an entry for each pump row, because each row catches it at two corners of the three
(`pump-source-lag-limit` in `signoff/pending`). The filter fault moves a row whose figure the
model computes from the filter, latency and regulator that the margin bench measures at the
corner, so its reruns take about a minute and a half a corner.

### Run time

The clean-clone run of `.ci/run` at commit `2fbb569` (empty HOME, CI=true, started 18:00 UTC with
nothing else running) took 1967 s on this machine's 8 cores and 10,748 s of CPU (179.1 minutes,
every process of `.ci/run` from `/usr/bin/time`), SIGNOFF PASS for both configurations, with
every row's figure as in the run at `b6e3144` that the tables above quote. The run at `1866cb3`
(started 10:36 UTC on 2026-12-23, nothing else running, the locked set beside the clone so that
the lock check ran) took 1990 s and 175.8 CPU-minutes, and printed the same text for every row
and fault of `signoff/pll.toml` as the run at `a3eb219` (`doc/runs/loop-bench.md`). That is
inside the 45 minutes and the 200 CPU-minutes that keep a 2-core machine inside CI's 120. The
margin depends on the machine and its load: the run at `b6e3144` (15:57 UTC, one co-simulation
of the watchdog beside it) took 2487 s and 212.6 CPU-minutes, and the run at `adc5307` (16:46 UTC,
the same) took 3013 s and 260.9 CPU-minutes with the same time points in every simulation. The
same benches took 156.3 CPU-minutes at `c89f14d` and 222.2 at `20b224b`. Every bench measures its
own blocks in its own run folder. The wall time of each bench at each corner in the run at `2fbb569`, one thread a
run beside up to eight others, taken from the times of its run folder's files, was:

| Bench | tt | ss | ff | Notes |
|---|---|---|---|---|
| loop | 1105 s | 1031 s | 1309 s | blocks, two settling runs and the lead-in side by side, held, ready and transistor runs, PFD and pump extracted; 1550, 1474 and 1732 s of simulation summed |
| model | 626 s | 582 s | 716 s | blocks at both temperatures, ISF kicks, noise |
| ring | 291 s | 218 s | 382 s | three control levels, every band |
| pump | 38 s | 36 s | 38 s | and 43 to 58 s for each of its 10 mismatch samples at each corner (1467 s in all) |
| flow | 217 s | | | no corners, two threads |
| supply | 155 s | 149 s | 165 s | |
| margin | 84 s | 78 s | 105 s | the ring at V_MID, regulator, filter, latency and the model |
| divider_ratio | 85 s | 82 s | 90 s | and 84 s at ss and -40 C, 83 s at 1.95 GHz at ff |
| ldo_sweep | 46 s | 55 s | 71 s | |
| outdrv_stop | 65 s | 60 s | 64 s | |
| band_steps | 39 s | 38 s | 43 s | |
| ldo_ac | 32 s | 30 s | 32 s | |
| logic | 53 s | | | no corners |
| preset_settle, pump_reference | 7 s | 6 s | 6 s | |

The faults' reruns took 289 s more, the spec check 1528 s. The loop bench is about half of the
CPU time, and at ff it is the longest bench at 22 minutes: its blocks take 382 s, its two
settling runs 276 and 277 s with the core's lead-in from power-down (158 s) beside them, and its
held, ready and transistor runs 187, 102 and 350 s. Every bench's limit (`minutes` in
`signoff/pll.toml`, 30 for the decks) is at least twice its time here. The specification aims at
30 minutes for the whole of CI, 2.8 minutes less than this run, whose spec check (1528 s) and
fault reruns (289 s) run one after the other. The cuts left that change no row, one held level
with the ring table's gain (about 90 s at ff) and the pump measured only at the chosen code (about
30 s), would give part of that. What the loop bench measures is set by the transistor runs that the specification
asks for; the cuts tried and those left are in note "CI time: what was cut and why" and
`ci-budget-margin` in `signoff/pending`.

## Running it

Every command installs the Python packages it needs (NumPy 2 or later, SciPy, matplotlib, pytest
and cocotb, all with minimum versions in the Makefile's `setup`) and builds every netlist from
source, with the one interpreter that `PYTHON` names (default `python3`). The machine must have
the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, netgen, KLayout (for the kit's DRC deck
and the layout pictures), Icarus Verilog, Yosys (with its built-in slang front end), OpenROAD with
the stock flow under `$FLOW_HOME`, Tcl with tcllib, and the `signoff` command. `.ci/run` installs
Tcl, tcllib, make and Icarus when they are missing and stops when another tool is.

For this release every command below was run in a fresh clone with an empty HOME on this
machine, on 2026-12-21 and 22 (UTC), beside up to eight other jobs, so the times are those of a
loaded machine. `make delays` needs the reports of a `make flow` run in the same clone. The folders of the later runs had capitals in their names, which ngspice once lost
(note "Node file lost in a folder with capitals"). The last column names the commit.

| Command | What it does | Wall time, CPU time | Commit, result |
|---|---|---|---|
| `make lock` | The main job: the loop bench at tt, with each simulation's start and end shown while it runs, then the loop figures and `doc/plots/lock_tt.png` | 30.5 min, 25.5 min | `733d359` in a folder with capitals, every loop row met at tt and the plot drawn (the stderr fix of `5e8892e` came after) |
| `make check` | The tests, as CI runs them (`.ci/run`): unit tests, then `signoff run` on every configuration in `signoff/`, then the open items of `signoff/pending` | 33.2 min, 175.8 min (see "Run time") | `1866cb3`, SIGNOFF PASS for `pll.toml` and `pfdcp.toml`, SIGNOFF OPEN for `vco.toml` and `divider.toml` |
| `make model CORNER=tt` | Block measurements and the phase-domain model at one corner | 11.5 min, 8.6 min | `5e8892e` in a folder with capitals, every model row met at tt |
| `make ring CORNER=tt` | Ring bench at one corner | 5.6 min, 4.0 min | `c89f14d`, every row met |
| `make logic` | The logic bench: reset test in Icarus and the cocotb cases | 51 s | `6c8f92a`, 45 cases, no failed check |
| `make cases` | Regenerates the block tables in `tests/cases/` from the model bench at tt, ss and ff | 29.6 min, 25.1 min | `c89f14d`, the committed tables |
| `make crossings` | The short benches at ss -40 C, ff 125 C 1.71 V and the two corners of passives against transistors (`make crossings-passives` alone), recorded in `doc/runs/crossings.md` | 28.1 min, 84 min | `c89f14d`, with the misses that the record lists |
| `make outdrv-handover CORNER=tt` | The output select handing over both ways with the PLL clock running at 1 GHz and 500 MHz, recorded in note "outdrv: two flops on the PLL side of the output select" | 76 s | `4a61450` in a folder with capitals: to the PLL clock 12.2 ns (1 GHz) and 15.2 ns (500 MHz) after SEL rose, back to REF in one cycle, shortest pulse 0.98 of a half period |
| `make timing`, `make plots` | The timing table from the logic bench; the datasheet's tuning and phase-noise plots | 33 s, 7 s | `c89f14d`, the committed files less the commit line |
| `make lock-whole CORNER=tt` | The whole loop on transistors over the settling run's length, recorded in `doc/runs/lock-whole.md` | 88 min (tt), 80 min (ss) and 137 min (ff); 73, 65 and 112 CPU-minutes | `c89f14d`, locked at every corner |
| `make lock-cosim CORNER=tt` | The RTL lock detector through `d_cosim` in a settling run of 1300 cycles, recorded in `doc/runs/lock-cosim.md` | 25.5 min, 22.2 min (tt); 22.4 and 22.3 min (ss); 26.0 and 25.9 min (ff) | tt at `b97a3d5` in a folder with capitals, ss and ff at `6c8f92a`: locked 20.48 us after closing at each |
| `make watchdog-cosim CORNER=tt` | The RTL watchdog through `d_cosim` on the transistor core with the reference stopped, and in the case `return` back after 160 ns, at tt, ss or ff (ff at 125 C 1.71 V by default), recorded in `doc/runs/watchdog-cosim.md` | 93.9 min, 80.6 CPU-min (`WATCHDOG_CASES=return`, beside two CI runs); 32.3 min for the case `low` alone | `0cabcfc`, case `return`: pump off 47.2 ns after the stop, on again 33.4 ns after the return, relocked 1.68 us after it; the case `low` at tt, ss and ff at `9c5e0b6` in a worktree, not a fresh clone |
| `make flow` | The logic through Yosys and the stock OpenROAD flow, with the flow bench's figures and the crossing reports | 3.8 min on two threads, 6.2 CPU-min | `6c8f92a`, the flow rows met with the figures of the CI run at `b6e3144` |
| `make delays` | The logic bench's FB leads from the crossing reports of the last `make flow`, into `tests/cases/logic_delays.json` | under a second | `6c8f92a`, after `make flow`: the committed file less its commit line |
| `make behavioural` | The behavioural loop at N = 20 with an ideal pump, used to settle the loop values | 3 s | `c89f14d` |
| `make unit` | The unit tests alone, some of them ngspice runs with the kit's models | 2.5 min, 2.7 min | `733d359`, every test passed but the two listed in `signoff/pending` |
| `make netlist`, `make layout`, `make constants` | Netlists of the xschem leaf cells; GDS of the drawn cells in `build/layout/`; the generated constants from `design/constants.tsv` | seconds | `c89f14d` |

`signoff` is the sign-off tool this project needs. It is installed on the machine, not part of the
project. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, which `make check` prints.
`signoff/vco.toml` and `signoff/divider.toml` hold the locked rows of a drawn ring oscillator and
a drawn divider, which go beyond the specification and are not drawn yet: their layouts are
empty, they have no benches, and every one of their rows stands in `signoff/pending`, so both end
with `SIGNOFF OPEN`.

While designing, one bench at one corner is run with
`signoff sim signoff/pll.toml BENCH --corner tt`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf blocks, one xschem schematic each, with the reason for each size beside the device |
| `layout/` | The drawn PFD and pump, one Magic Tcl script each |
| `spice/` | The levels above the leaves (`vco`, `divider`, `pll_core`) and the clock-spine stub |
| `benches/` | ngspice decks, their measurement includes, and the Tcl command benches (`pll.tcl` drives the model, loop and margin benches, `blocks.tcl` measures the blocks with the decks of `benches/blocks/`, `loop.tcl` runs the loop, `logic.tcl` the logic); the settling run's behavioural oscillator and `loop_behavioural.sp` are not part of the IP |
| `rtl/` | Start-up logic in SystemVerilog, one module a file; `pll_pkg.sv` is generated |
| `model/pllmodel/` | The phase-domain model, the calibration emulation and the loop bench's waveform measurements |
| `design/constants.tsv` | The shared loop constants, from which `spice/constants.spice`, `model/pllmodel/constants.py` and `rtl/pll_pkg.sv` are generated (`make constants`) |
| `signoff/` | The four configurations (`pll.toml` of kind models, `pfdcp.toml` of kind analog for the drawn front end, `vco.toml` and `divider.toml` of kind analog for blocks not drawn yet), the locked corners and rows, and the list of open items |
| `tests/` | Unit tests, the logic bench, the block tables (`tests/cases/`, made by `make cases`) and the planted faults (`tests/faults/`) |
| `doc/` | Design review, the logic and model documents, notes on design failures, records of longer runs, plots |
