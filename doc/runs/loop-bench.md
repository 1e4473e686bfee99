# Loop bench runs

The loop bench (`tclsh benches/pll.tcl loop`) first measures the blocks at its corner into
`blocks.json` and lets the emulated calibration choose band and code at N = 20. It then runs the
loop in two ways, because the whole transistor loop would need 40 minutes or more a corner to
settle.

The settling run keeps bias, PFD, pump, filter and preset on transistors. The regulator, ring and
level shifter are one behavioural oscillator: the measured vctrl-to-vreg response fitted up to
50 MHz, then the band's frequency against vctrl from the ring table, then an XSPICE oscillator
whose divider has the measured divider latency and is high for one counter clock. Its edges drive
a copy of divcnt's output stage (`benches/fb_stage.inc`), so FB reaches the PFD with the
divider's own edge and load. REF has 100 ps ramps (80 ps from 10 to 90%) behind 50 ohm, as in the
transistor decks. The run starts as calibration leaves the loop, with vctrl and C1 on the tap
nearest the predicted lock voltage, and closes at a reference edge with the feedback 1 ns late. It
runs 320 reference cycles after closing. A second settling run starts from the mirror image
(C1 as far below the lock voltage as the tap is above it, held by C1 alone, and the feedback 1 ns
early), to see whether the settled phase error depends on the side from which lock is approached.
The settling run's own comparison with the model is printed as `settling_step_error_pct`, from
the first reference edge after the closing cycle.

The transistor runs are of the whole core (pll_core and the spine stub), with the logic's FB
clock input on the core's FB pin. A held run starts the core from power-down with the pump off
and vctrl held through 100 ohm 7.5 mV below the settling run's final C1 voltage, then 7.5 mV
above it. The frequency at the end of each level (N over the FB period of the last two cycles)
gives the core's own frequency and gain there, printed beside the ring table's, and the voltage
at which it runs at N f_ref. A ready run continues from the held run's nodes with vctrl held at
that voltage and the pump running, so that the regulator and the pump's enable settle. The
transistor run then continues with vctrl and C1 free at that voltage (moved by the ready run's
own frequency miss), the pump running and the reference placed at the settling run's settled
skew. After five lead cycles comes a locked stretch of six cycles, which gives the spur and the
power. It is refused when it still moves (any skew more than 2 ps from the stretch's mean, or a
straight-line trend of more than 2 ps over it). From the next reference edge on, the reference is
delayed by 300 ps, and twelve cycles follow. The count and the sign of the correction are judged
on the step, and the model predicts the skew after it from the state measured at the step (the
skew at the step's edge and the output's frequency error over the stretch).

| Figure | Run | Meaning |
|---|---|---|
| `locked` | both | 1 when the settling run meets the lock rule and the transistor run counts N output edges in every feedback cycle, holds a settled stretch and moves C1 the way the step asks |
| `spe_ps` | settling | mean skew over the last 50 cycles, magnitude |
| `spur_dbc` | transistor | 50 MHz tone in the phase of the output, rising and falling edges, over the locked stretch |
| `power_mw` | transistor | mean supply power over the locked stretch |
| `step_error_pct` | transistor against the model | largest difference of the model's skew from the run's over the twelve cycles after the step, as a share of the step |
| `spe_side_difference_ps` | both settling runs | difference of their settled skews |

## Runs

Figures are from the schematic, run with `signoff sim signoff/pll.toml loop --corner C` beside
other jobs on this machine. Wall times are those of one core.

### tt, started 02:50 UTC

Calibration chose band 1 and code 21. The table puts lock at 1.0060 V with 1512 MHz/V, and the
preset tap 3 sits at 0.9995 V. The blocks took 389 s.

| Figure | Value | Run |
|---|---|---|
| locked | 1 | both |
| spe_ps (signed) | 0.511 (-0.511) | settling |
| spur_dbc | -32.48 (spectrum: -33.05) | transistor |
| power_mw | 5.359 | transistor |
| step_error_pct | 1028.8 (other side 147.6) | settling against the model |
| spe_side_difference_ps | 0.058 | both settling runs |
| lock after closing | 4.70 us (other side 3.94 us) | settling |
| output edges a feedback cycle | 20 in all ten | transistor |
| mean output period against Tref/N | 825 ppm | transistor |
| C1 change against summed phase error | +835 uV for +1912 ps cycles (right sign) | transistor |
| skew at the first and last cycle | 265.5 and 103.5 ps | transistor |

| Simulation | Wall time (s) | Time points |
|---|---|---|
| settling | 173.0 | 52,694 |
| settling, other side | 148.0 | 53,112 |
| lead-in, 14.6 cycles | 155.5 | 15,032 |
| second lead-in, 8 cycles | 97.2 | 8,695 |
| ten cycles | 143.1 | 12,962 |

The whole bench took about 18 minutes beside three other simulations. The spur misses its limit
in this run because the ten cycles started 265 ps off the settled skew (the restart disturbs the
ring after vctrl is stepped) and the pump was still correcting 103 ps at their end, so the last six
cycles hold the correction, not the settled ripple. The bench since adds a third lead-in at the
final voltage, so that the ten cycles start without a step. The runs below use that version.
The model's step error is large because vctrl fell for six cycles after the pump was enabled with
the feedback late: the bench's first feedback edge came before its first reference edge, so the
PFD read the 1 ns lag as a 19 ns lead (note "PFD started in the wrong state in the settling run").
The bench now places the first reference edge ahead of the first feedback edge.

### ss, started 03:08 UTC

The blocks were measured, and the emulated calibration at N = 20 failed: the fastest band counts
52 of 64 at the middle tap, which the ladder puts at 0.9046 V at 1.71 V (note "No calibration at
ss for N = 20"). The bench stopped before the settling run, so no loop figure exists at ss. The
bench now prints `locked = 0` in that case.

### ff, started 03:13 UTC

Calibration chose band 2 and code 19. The table puts lock at 0.9566 V with 1810 MHz/V, and the
preset tap 1 sits at 0.9393 V. The settling run locked 4.12 us after closing, with a static phase
error of 7.96 ps (signed +7.96, the 50 cycles before +7.85), and the model missed its start by
1159% of the step (settling, 180.4 s, 59,946 time points). The run was stopped before its
transistor run ended, so it has no further figures.

### Clean-clone run of `make check`, commit 9b35e4d

This run had the first fix of the PFD's start (note "PFD started in the wrong state in the
settling run") and a repeated last lead-in when the first is 0.05% or more off. Wall times are of
one core, with seven to nine other simulations running.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| band, code | 1, 21 | calibration failed at N = 20 | 2, 19 | calibration emulation |
| locked | 1 | 0 | 1 | both |
| spe_ps | 0.620 | | 7.956 | settling |
| spur_dbc | -42.93 | | -53.07 | transistor |
| power_mw | 5.359 | | 5.882 | transistor |
| step_error_pct | 29.13 | | 1159.5 | settling against the model |
| spe_side_difference_ps | 0.167 | | 0.103 | both settling runs |
| skew at the first and last of the ten cycles | 48.6 and 25.2 ps | | | transistor |
| bench wall time | 1360 s | 261 s | 1614 s | whole bench |

At tt the settling run now pulls in without a slip, and the model misses it by 29% of the step. At
ff the first reference edge still came a cycle late: the feedback's first edge there is at
1.19 ns, so a reference 1 ns ahead fell under the bench's 0.2 ns floor and was moved a cycle on.
The PFD started in the wrong state again and the loop slipped, which is what the 1159% shows. The
floor is now 0.1 ns.

### ff rerun after the 0.1 ns floor

`signoff sim signoff/pll.toml loop --corner ff`, with the floor lowered, beside one other
simulation. The first reference edge now comes at 0.19 ns, ahead of the first feedback edge at
1.19 ns, and the settling run pulls in without a slip.

| Figure | Value | Run |
|---|---|---|
| band, code | 2, 19 | calibration emulation |
| locked | 1 | both |
| spe_ps | 7.835 | settling |
| lock after closing | 3.72 us | settling |
| spur_dbc | -51.82 | transistor |
| power_mw | 5.883 | transistor |
| step_error_pct | 24.67 | settling against the model |
| spe_side_difference_ps | 0.018 | both settling runs |
| last lead-in | -0.025% off at 0.9542 V | transistor lead-ins |
| skew at the first and last of the ten cycles | 59.5 and 5.1 ps | transistor |
| ten cycles | 257.6 s, 13,976 time points | transistor |

### Extracted front end

`signoff sim signoff/pll.toml loop model pump -j 7 --out build/signoff/front`, with the PFD and the
pump simulated from their drawn layouts (Magic extraction, capacitance only) and the other blocks
on their schematics, seven runs at once.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| band, code | 1, 21 | 0, 21 | 2, 19 | calibration emulation |
| locked | 1 | 1 | 1 | both |
| spe_ps | 3.33 | 12.31 | 6.17 | settling |
| lock after closing | 3.76 us | 6.00 us | 3.56 us | settling |
| spur_dbc | -43.24 | -36.87 | -56.52 | transistor |
| power_mw | 5.371 | 4.980 | 5.895 | transistor |
| step_error_pct | 40.08 | 30.00 | 38.14 | settling against the model |
| spe_side_difference_ps | 0.058 | 0.185 | 0.003 | both settling runs |
| skew at the first and last of the ten cycles | 47.9 and 12.0 ps | 36.6 and 57.2 ps | 57.5 and 1.9 ps | transistor |
| settling run | 283.9 s | 238.4 s | 314.2 s | settling |
| ten cycles | 259.6 s | 258.3 s | 319.6 s | transistor |

The extracted pump's wiring makes both runs slower by about a third. The pump bench without
mismatch gave 5.97, 13.20 and 7.35 ps of zero-charge skew at tt, ss and ff (row `pump_balance`),
and the worst of the 30 mismatch samples 24.2 ps at ss (row `spe_mismatch`).

### Lock and a phase step on transistors

The runs below are the first of the held, ready and transistor runs. Each names its tree; figures
are from the PFD and pump extracted and every other block on its schematic.

Scratch runs at tt, on the committed tt block table (band 0, code 16), with the FB copy then
still loaded by the logic's clock input (note "FB edge at the PFD slowed by the logic's clock
input"):

| Run | Result |
|---|---|
| settling run | locked, -29.08 ps, lock 4.34 us after closing |
| held run with the frequency taken from OUT (note "Core frequency read while the output still carried the reference") | core +1.3% against the table, 1203 MHz/V against 1932.1; the transistor run started 0.41% off and its stretch was refused |
| held run with the frequency from FB | core +0.75%, 1913.7 MHz/V; the ready run 0.009% off |
| transistor run from there | stretch at -29.16 ps, within 1.83 ps of the settling run's skew, trend +2.27 ps over six cycles; -65.87 dBc, 4.993 mW; step error 3.06% |
| the same transistor deck at `reltol=1e-4` | stretch steady at -49.91 ps (trend -0.12 ps), 20.8 ps from the default tolerance's; step error 3.54% |

The last line is the one that matters most here: the settled skew of the loop moves by about
20 ps with the simulator's tolerance, while its step response does not (note "Static phase error
and the simulator's tolerance").

`signoff sim signoff/pll.toml loop --corner C --out build/signoff/loop_C`, started 20:01 UTC at
tt, ss and ff side by side, on the tree of commit 0e5c594 (FB to the PFD alone, the symmetric
PFD, the deterministic block decks). The stretch was then refused when any skew lay more than
2 ps from the settling run's skew:

| Figure | tt | ss | ff |
|---|---|---|---|
| band, code | 0, 16 | 0, 21 | 2, 19 |
| settling run: static phase error, lock after closing | -0.54 ps, 4.48 us | -16.49 ps, 5.76 us | +14.66 ps |
| other side's difference | 0.14 ps | 0.45 ps | 0.53 ps |
| held core against the table at the settled voltage | +0.75%, 1915.9 against 1932.1 MHz/V | +0.56%, 1188.3 against 1199.5 | +0.40%, 1798.0 against 1810.0 |
| ready run's miss | 0.015% | 0.002% | 0.014% |
| stretch: mean skew, largest distance from the settling run's skew, trend | +0.06, 1.61, 1.41 ps | -16.68, 0.57, 0.85 ps | +12.77, 3.16, -0.03 ps |
| spur (edges, spectrum), power | -60.54, -59.02 dBc, 5.013 mW | -68.68, -68.96 dBc, 4.975 mW | refused |
| step error against the model | 2.44% | 6.09% | 2.13% |
| settling run against the model (diagnostic) | 41.37% | 33.78% | |
| transistor run wall time | 336.7 s | 336.3 s | 512.9 s |

At ff the transistor loop settles 1.9 ps below the settling run, with a scatter of about 1.3 ps
from cycle to cycle and no trend, so that rule refused a stretch that was not moving. The rule
now refuses a stretch that moves, and prints its offset from the settling run beside it. The
ff run's own waveforms give, under that rule, a stretch 1.36 ps from its mean with a trend of
-0.03 ps and an offset of -1.89 ps; -83.88 dBc from the edges (-70.95 dBc from the output's
spectrum), 5.839 mW, and a step error of 2.13%.

The tt transistor deck of that run, rerun alone at `reltol=1e-4` (645 s against 337 s), started
at -0.54 ps and settled near -21 ps within four cycles, with a stretch at -21.24 ps (2.11 ps from
its mean, trend -0.77 ps) and a step error of 3.15% (note "Static phase error and the simulator's
tolerance").

### Clean-clone run at c89f14d

The run of `.ci/run` at commit c89f14d (five lead cycles before the stretch), started 22:43 UTC,
signed off with PASS. Its loop bench gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| band, code | 0, 16 | 0, 21 | 2, 19 |
| settling run: static phase error, lock after closing | -0.58 ps, 4.50 us | -16.49 ps, 5.76 us | +15.23 ps, 3.64 us |
| other side's difference | 0.09 ps | 0.45 ps | 0.01 ps |
| held core against the table at the settled voltage | 1007.45 against 999.98 MHz, 1915.9 against 1932.1 MHz/V | 1005.63 against 999.99 MHz, 1188.3 against 1199.5 MHz/V | 1003.99 against 1000.00 MHz, 1798.0 against 1810.0 MHz/V |
| ready run's miss | 0.009% | 0.002% | 0.021% |
| stretch: mean skew, largest distance from its mean, trend, offset from the settling run | -1.39, 1.86, +0.83, -0.81 ps | -16.36, 0.60, +0.78, +0.13 ps | +16.60, 1.59, -1.31, +1.38 ps |
| spur (edges, spectrum), power | -71.49, -77.15 dBc, 5.010 mW | -69.41, -69.43 dBc, 4.975 mW | -62.32, -60.66 dBc, 5.837 mW |
| step error against the model | 2.63% | 6.00% | 1.88% |
| settling run against the model (diagnostic) | 41.46% | 33.78% | 20.85% |
| every feedback cycle's count | 20 | 20 | 20 |
| transistor run wall time | 228.5 s | 218.1 s | 332.0 s |

The spur moves by up to 20 dB between runs whose stretches differ by a few lead cycles (at tt
-60.5 dBc with two lead cycles, -71.5 dBc with five; at ff -83.9 and -62.3 dBc), so the
six-cycle figure is read as an order of magnitude. Every value so far lies more than 25 dB inside
the specification's -33 dBc.

### Clean-clone runs of `.ci/run`

| Commit | Result |
|---|---|
| 85494a8 | every row of the specification met and 5 of 5 faults caught; SIGNOFF FAIL only because `signoff/pending` still held `pll:spec:model_agreement`, under which nothing failed. Loop figures as in the 20:01 UTC runs, with ff's stretch now taken: -83.88 dBc, 5.839 mW. 2054 s and 164 CPU-minutes |
| 8811bdd | stopped after a few minutes, once the latency deck was found to read the pump's on-time from a PFD that started set (note "Pump on-time read from a PFD that started set") |
| ce7a8ef | SIGNOFF FAIL: at tt the transistor run's first skew came 3.1 ps from where it was placed (-3.71 against -0.58 ps), and the stretch was still rising, by 2.05 ps over its six cycles, so it was refused and tt gave no spur, no power and no lock (stretch 1.31 ps from its mean, -1.61 ps from the settling run). ss and ff passed. The transistor run now has five lead cycles before the stretch in place of two |
| c89f14d | SIGNOFF PASS for both configurations: 52 of 52 items of `signoff/pll.toml` and 5 of 5 faults, 4 of 4 items of `signoff/pfdcp.toml` and its fault. 1906 s and 156.3 CPU-minutes (figures above) |
| 7b8fe60 | SIGNOFF PASS for both configurations: 53 of 53 items of `signoff/pll.toml` (the row `divider_every_ratio_top` added) and 6 of 6 faults (the filter fault added), 4 of 4 items of `signoff/pfdcp.toml` and its fault. Every loop figure as at c89f14d to the last printed digit, with the second settling run beside the first and the block measurements as deck files. 2819 s and 227.8 CPU-minutes, beside one other job, on a machine that then ran the same decks about 30% slower |
| ec55097 | the code of 7b8fe60 with records changed, started 02:34 UTC with nothing else running: SIGNOFF PASS for both configurations, 53 of 53 items and 6 of 6 faults; 2776 s and 242.6 CPU-minutes |
| d405ed7 | the lead-in from power-down in a process of its own beside the settling runs, and the held run restarted from its nodes; started 04:59 UTC with up to two processes of other work on the logic beside it: SIGNOFF PASS for both configurations, 53 of 53 items and 6 of 6 faults. Spur -63.79, -70.66 and -60.92 dBc, power 5.010, 4.975 and 5.837 mW, model agreement 2.70, 6.17 and 2.40%, the settling runs' figures as before; ready runs 0.0109, 0.0019 and 0.0266% off. 3465 s and 257.2 CPU-minutes |
| 20b224b | with the output select's second PLL-side flop and the logic's reference-gap, precharge and stall changes; started 06:05 UTC with nothing else running: SIGNOFF PASS for both configurations, 53 of 53 items and 6 of 6 faults. Spur -64.70, -69.19 and -64.30 dBc, power 5.039, 4.991 and 5.864 mW, model agreement 2.35, 7.00 and 2.86% at tt, ss and ff; static phase error 0.579, 16.486 and 15.225 ps and the two sides 0.088, 0.453 and 0.006 ps apart, as before. 2496 s and 222.2 CPU-minutes |
| b6e3144 | with the watchdog's registered comparison, the flow's crossing reports and the plant's routed leads; started 15:57 UTC with one co-simulation of the watchdog beside it: SIGNOFF PASS for both configurations, 53 of 53 items and 6 of 6 faults. Every loop figure as at 20b224b to the last printed digit. Loop bench 1485, 1417 and 1790 s at tt, ss and ff; the whole run 2487 s and 212.6 CPU-minutes |
| adc5307 | the code of b6e3144 with the watchdog co-simulation's bench and unit tests; started 16:46 UTC with one co-simulation beside it: SIGNOFF PASS for both configurations, every row's figure as at b6e3144. The same time points in every loop simulation, each 1.1 to 1.5 times as long: loop bench 1975, 1922 and 2217 s at tt, ss and ff; the whole run 3013 s and 260.9 CPU-minutes |
| 2fbb569 | the code of adc5307 with the co-simulation bench's procedures merged; started 18:00 UTC with nothing else running: SIGNOFF PASS for both configurations, every row's figure as at b6e3144. Loop bench 1105, 1031 and 1309 s at tt, ss and ff; the whole run 1967 s and 179.1 CPU-minutes |
| a3eb219 | the code of 2fbb569 with documents changed; the landing run, with the locked set beside the clone: SIGNOFF FAIL, because the lock check found `signoff/divider.limits.toml` and `signoff/vco.limits.toml` missing (2 of 4 locked files); 53 of 53 items of `signoff/pll.toml` passed. make check stopped at pfdcp's verdict after 2137 s. A clean-clone run at the same commit with nothing beside the clone (09:05 UTC) printed N/A for the lock and SIGNOFF PASS for both configurations, 1951 s and 177.3 CPU-minutes |
| 1866cb3 | the code of a3eb219 with the two locked files copied and `signoff/vco.toml` and `signoff/divider.toml` added; started 10:36 UTC on 2026-12-23 with nothing else running, the locked set beside the clone: SIGNOFF PASS for `pll.toml` (lock passed) and `pfdcp.toml`, SIGNOFF OPEN for `vco.toml` and `divider.toml`; every row and fault of `pll.toml` printed the same text as in the run at a3eb219 (09:05 UTC); 402 unit tests passed and 2 xfailed; 1990 s and 175.8 CPU-minutes |
