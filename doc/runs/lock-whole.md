# Whole-transistor loop runs

`make lock-whole CORNER=tt` (or `ss`, `ff`) runs the whole loop on transistors, pll_core and the
spine stub, through the same driver as the loop bench (`tclsh benches/pll.tcl loop` with
`LOOP_RUN=whole`). The driver measures the blocks and calibrates, then the core runs a 14.6-cycle
lead-in with the pump off and C1 on the preset tap, and restarts from the lead-in's node voltages
with the loop closed, the feedback 1 ns late, for the settling run's 320 reference cycles. The
figures are the loop bench's (lock rule, static phase error, spur from both output edges, power
over the last 50 cycles). A run takes 40 minutes or more of one core, so it is a make target and not
a row of CI. Every run is recorded here, failures too.

## Runs

All runs are of the schematic at N = 20. Wall times are of one core beside other jobs on this
machine.

| Deck | Corner | Result | Figures | Wall time | Time points |
|---|---|---|---|---|---|
| first loop bench (preset 20 mV above the predicted lock voltage, 2 ns, 5 us after closing) | tt | locked | 10.2 ps, -69.2 dBc (rising edges only), 4.07 mW | 2200 s | 315,110 for 5.8 us |
| same | ss | not settled after 5 us | last two 50-cycle means -32.5 and -42.1 ps | | |
| same | ff | not finished within the bench's 60 minutes | none | over 3600 s | |
| lead-in and restart (this deck), tap 3 at 0.9995 V, 1 ns, 320 cycles | tt | started 02:50 UTC; stopped before it ended, when the process that had started it was stopped | none | | |
| same, started 03:24 UTC with `make lock-whole CORNER=tt` | tt | locked; the bench itself failed after the run, because its figure step read 5 of the 7 columns that the deck writes (mended since); figures computed from the run's waveforms with `python3 -m pllmodel.loop_figures whole whole.txt 20 1.8` | 8.98 ps (signed -8.98, the 50 cycles before -8.79), -66.1 dBc from both edges, 5.357 mW | 4373 s for the whole run, 148 s for the lead-in | 351,380 |
| same, `make lock-whole CORNER=ss` in a clone at commit `e18b111` with the counter of `4c3aaaf` (after its keeper mend), PFD and pump extracted | ss | locked (last two 50-cycle means -34.85 and -35.64 ps) | 35.6 ps (signed -35.6), -76.2 dBc from both edges, 4.95 mW; band 0, code 21, from tap 4 at 0.9989 V | 5673 s for the whole run, 179 s for the lead-in, beside five to seven other jobs | 344,206 |
| same, `make lock-whole CORNER=ff` in a second clone, as the ss run | ff | locked (last two 50-cycle means 2.46 and 2.45 ps) | 2.45 ps (signed +2.45), -64.8 dBc from both edges, 5.81 mW; band 2, code 19, from tap 1 at 0.9418 V | 9420 s for the whole run, 244 s for the lead-in, beside five to nine other jobs | 377,851 |

The whole-transistor run at tt settles 8.4 ps from the settling run's static phase error (-0.62
ps, clean-clone run), which holds the oscillator and divider behavioural. Its spur, -66.1 dBc over
the last 50 cycles of a settled loop, is 23 dB lower than the ten-cycle transistor run's -42.9 dBc,
whose pump is still correcting a 50 ps error.

With the front end extracted and the counter mended, the whole loop locked at ss and ff too. At ff
it settles 2.45 ps late, against the settling run's 6.17 ps early (clean-clone run at `2c96da3`),
and its spur and power (-64.8 dBc, 5.81 mW) agree with the ten-cycle run's power (5.90 mW). At ss
it settles 35.6 ps early, against the settling run's 12.3 ps, so at ss the split runs that CI
judges read the static phase error 23 ps low. It is still inside the 50 ps of the specification.
The runs of the last section, with the present design, no longer show the difference. These
runs used the band search as it stood before it kept its stopping band, which leaves the N = 20
band and code of ss and ff unchanged. The model's step prediction has not been compared with
these runs.

## Against the settling runs with the divider's own FB edge

The whole-transistor runs above were made before three changes: the PFD now has equal output
loads and edges (note "UP and DN edges of the PFD"), divcnt gives the logic its own buffered FB so that the
PFD's FB carries no logic load (note "FB edge at the PFD slowed by the logic's clock input"), and
the settling run drives FB through a copy of divcnt's output stage instead of a 100 ps ramp. The
last is the cause that the review gave for the 23 ps at ss: the zero-charge skew moves about
0.3 ps per ps of FB edge, and the divider's edge is 171 ps (10 to 90%) at ss against the ramp's
80 ps.

Until the runs of the next section, no whole run had been made since, so the comparison was with
the loop bench's own transistor run, which starts the whole core at the settling run's voltage and skew and holds it for a
six-cycle stretch. In the loop bench runs of 20:01 UTC (doc/runs/loop-bench.md, tree of commit
0e5c594) the stretch settled 0.6 ps (tt), -0.2 ps (ss) and -1.9 ps (ff) from the settling run's
skew, and at ss it moved 0.85 ps over its six cycles. The split runs now agree with the core
within 2 ps at every corner over that stretch.

## Runs with the present design

`make lock-whole CORNER=C` ran in three fresh clones at commit `c89f14d`, side by side from 23:19
UTC with up to eight other jobs on the machine, each with an empty HOME. The settling run of the
clean-clone run at the same commit is the comparison.

| Corner | Result | Whole run | Settling run | Difference | Spur, power | Wall time (lead-in, whole run) | Time points |
|---|---|---|---|---|---|---|---|
| tt | locked (last two 50-cycle means -3.17 and -3.05 ps) | -3.05 ps | -0.58 ps | 2.5 ps | -66.2 dBc, 5.014 mW | 206 s, 4806 s; 1:27:51 for the command | 351,788 |
| ss | locked (-16.97 and -17.71 ps) | -17.71 ps | -16.49 ps | 1.2 ps | -73.1 dBc, 4.975 mW | 165 s, 4399 s; 1:19:37 for the command | 344,247 |
| ff | locked (+11.20 and +11.29 ps) | +11.29 ps | +15.23 ps | 3.9 ps | -66.8 dBc, 5.838 mW | 320 s, 7577 s; 2:16:46 for the command | 378,270 |

At ss the whole loop now settles 1.2 ps from the settling run, where it was 23 ps apart before the
FB edge, the PFD and the FB copy changed. At tt and ff it settles 2.5 and 3.9 ps from it, so the
split runs that CI judges give the static phase error of the whole transistor loop within 4 ps at
every corner, well inside the 20 ps that the simulator's tolerance moves it by (note "Static phase
error and the simulator's tolerance").
