# Ring bench run time

The ring bench took 9.3 minutes of one core at tt alone, and beside other jobs it did not finish
within signoff's 30 minutes. It ran one transient of 1.7 us per band, because the regulator needed
300 to 400 ns to recover from the ring's start and each later step. Its time step was 1/60 of a
period at 2.05 GHz / 1.21^b in every band at every corner, so band 0 alone took about 210,000
points, and the eight bands about 940,000 (worked out from the deck, not counted in a run).

## Bench now

The regulator was recompensated. In a scratch run at ss, VREG comes within 0.5 mV of its final
value about 40 ns after a 0.15 V step of vctrl, and 20 ns after the ring starts. The
holds are parameters of the deck and were cut to the values below. Every hold must be longer than
the window plus the gap.

| Parameter | Value | Use |
|---|---|---|
| hold_start | 180 ns | vctrl 0.75 V, after the ring starts |
| hold_level | 160 ns | 0.95 and 1.15 V, after 0.2 V steps |
| window | 50 ns | frequency counted over whole cycles |
| gap | 60 ns | distance between the two windows of the settling check |

Band 7 runs first, with a time step for 50 points a cycle at 600 MHz. Every faster band then takes
its step from the last band's top frequency times 1.35, which is above the largest band step met
(1.32 between bands 0 and 1 at ss and -40 C). Two rows hold the bench to its own accuracy at every
corner: `ring_settled` (the frequency of the last window within 0.1 % of the window one gap
earlier, every band and level) and `ring_time_step` (at least 50 points a cycle at the top of the
window). The bench also prints its time points.

With 30 ns windows one level at ss (band 4, 1.00 V) drifted 0.104 % while its neighbours drifted
about 0.02 %. We did not find the cause. A short window turns any slow movement of the edge timing
(the level shifter's delay, for example) into a frequency error, so the windows are 50 ns again.

Note that VREG still creeps up by about 0.2 mV per 100 ns for a few hundred nanoseconds after each
step (scratch run at ss), so the band table can read up to about 0.1 % low.

The bench first held five levels (0.75, 0.90, 0.95, 1.00 and 1.15 V); the two at 0.90 and 1.00
V gave only a gain figure, and were dropped to bring CI within its time (note "CI time: what was cut and why"). The
table below is from the five-level bench.

## Results

Ring bench, schematic, one corner per run, on this machine beside other jobs. The CPU time is that
of the one ngspice process.

| Corner | CPU time | Time points | Worst drift | Fewest points a cycle |
|---|---|---|---|---|
| tt | 514 s | 309,519 | 0.057 % | 55.9 |
| ss | 411 s | 240,619 | 0.071 % | 55.3 |
| ff | 689 s | 402,317 | 0.044 % | 54.0 |

Beside other jobs a point cost about 1.7 ms here. The old bench's 9.3 minutes alone over its
940,000 points works out to about 0.6 ms a point, so alone these runs should take roughly 3.0, 2.4
and 4.0 minutes (an estimate, not a run on a quiet machine). ff stays above the 3 minutes aimed
for, because its ring is the fastest and gets the smallest step.
