# CI time: what was cut and why

The clean-clone run at commit 9b35e4d took 3203 s on 8 cores and 209 minutes of simulation
(176 for the benches, 33 for the faults), against 45 minutes and 200. The loop bench at ss then
stopped after its calibration; once calibration succeeds there, its two runs add about 19
minutes more. The cuts below were each checked by a run against the figures before the cut.

| Cut | Before | After | Check |
|---|---|---|---|
| Band-decoder fault aimed at a short deck, `band_steps`, which holds every band at V_MID for 80 ns (200 ns for the first) in one transient; the rows `band_step_min` and `band_step_max` moved there from the model bench | the fault reran the model bench at three corners, 31 minutes | about 1 minute a corner, plus the same in the normal run | tt: band 0 at 1119.2 MHz against 1122.0 in the model bench's table (25 ps step against 1/25 of the period), steps 20.9 to 22.6%; with the fault applied at ss, 6.7 to 69.2%, so `band_step_max` fails as before |
| Ring bench at 0.75, 0.95 and 1.15 V, each held 160 ns after the first 180, in place of five levels (0.90 and 1.00 V gave only the gain, now taken over the whole window) | 308,401 time points, 613 s at tt | 192,755 points, 405 s at tt | tt: f_low 172.32 MHz, f_high 1450.7 MHz, the same as before; worst settling drift 0.058% after the 0.2 V steps, against 0.1% |
| Divider-ratio step limit 20 ps in place of 5 ps | 298 s at ff | 152 s at ff | 1.6 GHz at ff: every ratio right, as before; 1.9 GHz at ff: the same three wrong ratios (M = 8, 9, 10 give 10, 12, 18) as with 5 ps |
| Output-driver stop step limit 10 ps in place of 5 ps | about 155 s at ss | 91 s at ss | ss: reference cycles 2 and 1 as before, shortest pulse 0.9572 against 0.9575 of the half period, edges within 0.7 ps |

Times are wall times of one core, read from the run folders' file times, with two to four other
simulations running beside them (scratch runs from `build/scratch/`, schematic).

With the PFD and pump extracted (commit 2c96da3) the benches took 194 minutes, the faults 4 and the
drawn cells' configuration 3, 201 in all. The model and loop benches then spent about 380 s,
summed over their six runs, between a ring-table run and the next run, in the Tcl that averages
the regulator's load and voltage over each point's window: every average walked the whole
waveform of a few hundred thousand samples and checked each sample again. It now takes only the
samples in its window (same results to the last digit on a 120,000-sample test waveform, 4.5 s
against 1.1 s for five windows there, and far less for the short windows of the table).

Tried and not taken: the supply bench with 25 points a cycle in place of 50. Its settled shift
moved from 0.015, 0.035 and 0.005% to 0.013, 0.039 and 0.060% at tt, ss and ff (scratch runs), so
at ff the figure is set by the time step, and the bench keeps 50 points.

Not cut: the loop bench (its lead-ins take about 490 s a corner, but the frequency they reach
sets the transistor run's spur), the model bench's two ring tables (both temperature directions
calibrate on a whole table), the supply bench (its 0.035% shift is read with 50 points a cycle),
and the pump bench's ten samples a corner, which the locked row sets.

## The flow bench, and the blocks measured once

The clean-clone run at 3a67503 took 197.9 CPU-minutes in all, so the flow bench (about 500 s of
one core, 312 s on two threads) needed a cut before it could join. The loop and model benches of
a corner measured the same blocks with the same decks (the ring table at five levels, the
regulator, the pump, the filter, the preset and the latency), about 340 to 410 s of each bench
under CI's load. They now measure them once (`benches/shared_blocks.tcl`): the first bench of a
corner takes a lock and writes the figures to `build/blocks`, under a hash of the corner's
settings, the model header, the cells' netlist (less its title line, which names the bench), the
bench scripts and `design/constants.tsv`, and the other bench waits and reads them. A lock whose
owner has stopped is taken over, and a measurement that fails gives the lock back, so the waiting
bench then measures for itself. The waiting bench holds its job slot idle for those minutes.

In a run of both benches at tt started two seconds apart (`signoff sim` with their own output
folders), the model bench measured and the loop bench read the table 341 s after its start, chose
band 1 and code 21 with the lock voltage at 1.0060 V, as the clean-clone run had.

The clean-clone run at `802a235` ran both, with the flow bench, the divider row at ss and -40 C
and the tt loop in band 0 (the band search that keeps its stopping band). It took 2463 s on 8
cores and 217.8 CPU-minutes in all (`/usr/bin/time`), so the budget is still missed by about 18
minutes. The model benches spent about six minutes each waiting, and the loop benches about 95
minutes summed, 11 more than before, most of it at tt, where band 0's faster ring gives more time
points in every lead-in. The flow bench took 387 s on two threads. Further cuts are open
(`ci-budget-margin`).

The shared record went again with the rebuilt loop bench, and each bench measures its own blocks.
The clean-clone run at `c89f14d` took 1906 s on 8 cores and 156.3 CPU-minutes, with the loop
bench at ff the last to end after 24.5 minutes, two settling runs of about four minutes each
among them. The second settling run (the RV-10 row) needs nothing from the transistor runs and
they need nothing from it, so it now runs in a process of its own beside the first settling run
and the transistor runs. At tt the bench gave the same figures to the last printed digit
(`signoff sim signoff/pll.toml loop --corner tt` beside eight other jobs).

The clean-clone run at `7b8fe60` gave every figure again, and took 2819 s and 227.8 CPU-minutes
beside one other job. The machine had slowed in the meantime: the same latency deck took 32 s
inside the loop bench of the `c89f14d` run and 41.3 s alone at 02:27 UTC. With every core busy the
second settling run gains nothing by running beside the first; it shortens the loop bench only
once the other benches have ended.

## The lead-in beside the settling runs, and what was not cut

The held run started the core from power-down and held its first level for the 14 lead cycles
as well, so about half of its 500 s at ff was spent before the core ran. The lead-in now runs at
the table's lock voltage in a process of its own beside the two settling runs (`lead_in`), and
the held run restarts from its nodes with the two levels of 6 cycles each. The core's cycles are
the same in all. At tt, alone on the machine, the bench took 1080 s (`signoff sim` at `d405ed7`):
held 152 s after a lead-in of 139 s that ended inside the settling run's 245 s. The held core
read 1007.48 MHz and 1914.0 MHz/V against 1007.45 MHz and 1915.9 MHz/V before, the ready run
missed by 0.0109% against 0.0093%, and every loop row stayed met; the spur moved from -71.5 to
-63.8 dBc because the locked stretch is not the same stretch of cycles.

The clean-clone run at `d405ed7` (SIGNOFF PASS for both configurations) took 3465 s and 257.2
CPU-minutes, with up to two processes of other work on the logic beside it for most of the run.
With more than eight processes ready the loop bench's three processes only share the cores with
the rest: its settling runs took 586 to 697 s against about 400 s in the run at `ec55097`. So the
change shortens the loop bench on a machine with cores to spare and not under CI's full load.

Tried and not taken, each on the decks of the `ec55097` run at tt (scratch runs, not kept):

| Change | Time | Figures | Why not |
|---|---|---|---|
| `.options klu` in the ready deck (both runs without the sign-off's start-up file) | 78 s against 73 s | frequency within 0.0013% | no gain |
| maximum step 30 ps in place of 20 ps in the held deck | 248 s against 282 s | both levels 0.10% low (992.07 and 1020.78 MHz against 993.08 and 1021.82 MHz) | fewer than the 50 points a ring cycle that the ring rows hold every bench to |
| maximum step 40 ps | 214 s | 0.17% low | the same |
| the settling run's oscillator at f/N with the divider folded into it | 245 s against about 220 s, 58693 time points against 58629 | | the time points come from the transistor PFD, pump and bias and the 400 ps step limit, not the oscillator's edges |

A settling run cannot be shortened either: at ss it first meets the lock rule 5.76 us after
closing, less than a microsecond before it ends.

## CPU time and the machine's load

The clean-clone run at `b6e3144` took 212.6 CPU-minutes, with every figure as at `20b224b`. The
loop bench at tt took 1240 s of CPU when it ran with four other simulations on the machine
(`signoff sim signoff/pll.toml loop --corner tt` at `4d6fc1c`, 14:55 UTC) and 2034 s, summed over
its simulations, inside that CI run, where up to twelve processes shared the 8 cores. Each of its
simulations took 1.2 to 2.0 times as long there: the settling run 367 s against 212 s, the
transistor run 406 s against 246 s. So the budget is missed by the load that CI puts on the
machine as much as by what the benches measure, and the same code has taken 156 to 286
CPU-minutes on this machine.

Two cuts are left that change no row, and neither has been tried. The held run could hold one
level and take the gain from the ring table, which the core matches to within 0.9%: the lock
voltage then moves by about 0.03 mV for a 4 mV offset, and the ready run corrects the rest. That
saves about 120 s of CPU a corner at CI's load. The loop bench could measure the pump only at the
code that calibration picks, which the model reads alone, saving about 35 s a corner.

The clean-clone run at `2fbb569`, started 18:00 UTC with nothing else on the machine, took 1967 s
and 179.1 CPU-minutes with every figure as at `b6e3144`: the loop bench's settling run at tt took
294 s there, between the 212 s beside four simulations and the 367 s of the run at `b6e3144`.
