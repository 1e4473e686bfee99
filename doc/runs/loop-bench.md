# Loop bench runs

The loop bench (`tclsh benches/pll.tcl loop`) first measures the blocks at its corner into
`blocks.json` and lets the emulated calibration choose band and code at N = 20. It then runs the
loop in two ways, because the whole transistor loop would need 40 minutes or more a corner to
settle.

The settling run keeps bias, PFD, pump, filter and preset on transistors. The regulator, ring and
level shifter are one behavioural oscillator: the measured vctrl-to-vreg response fitted up to
50 MHz, then the band's frequency against vctrl from the ring table, then an XSPICE oscillator
whose divider has the measured divider latency. Its feedback edges reach the PFD through 50 ohm
with 100 ps edges. The run starts as calibration leaves the loop, with vctrl and C1 on the tap
nearest the predicted lock voltage, and closes at a reference edge with the feedback 1 ns late. It
runs 320 reference cycles after closing. A second settling run starts from the mirror image
(C1 as far below the lock voltage as the tap is above it, held by C1 alone, and the feedback 1 ns
early), to see whether the settled phase error depends on the side from which lock is approached.

The transistor run is the whole core (pll_core and the spine stub). A 14.6-cycle lead-in with the
pump off holds C1 at the settling run's final voltage while regulator and ring start. Its output
frequency sets a second lead-in of 8 cycles from the first one's node voltages, and the two give
the voltage at which the ring runs at N f_ref. The ten-cycle run starts there with the reference
placed 50 ps ahead of the settled skew of the settling run, so that the pump has a known error to
correct.

| Figure | Run | Meaning |
|---|---|---|
| `locked` | both | 1 when the settling run meets the lock rule and the transistor run counts N output edges in every feedback cycle, averages Tref/N within 0.1%, and moves C1 the way the phase error asks |
| `spe_ps` | settling | mean skew over the last 50 cycles, magnitude |
| `spur_dbc` | transistor | 50 MHz tone in the phase of the output, rising and falling edges, last 6 cycles |
| `power_mw` | transistor | mean supply power over the same 6 cycles |
| `step_error_pct` | settling | largest difference of the model's skew from the settling run's over the first 2 us, as a share of the 1 ns start |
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
