# Watchdog's fast check on a live count

The fast check of `pll_watchdog` sampled the REF domain's Gray count on the falling edge of FB
(`gray_fall`) and, on the same edge, compared the live count with the last sample
(`ref_unchanged <= ref_gray == gray_fall`). It rested on the falling edge lying half a period
from REF's rising edge, where the count stepped. It does not: FB is high for one counter clock,
40 ns / N, so in lock its falling edge comes 2 to 4 ns after REF's rising edge.

In the routed netlist at `d405ed7` (`make flow` in a copy of that commit, the figures of the
README's run to the last digit, and its crossing reports made afterwards with the present
`flow/flow.tcl`), the count reached `gray_fall`'s D pins 2.13 to 2.17 ns after REF's rising edge
at the port at the slow corner and the comparison's flop 3.06 ns after it. FB's falling edge
reached those flops 0.61 and 0.69 ns after the port, and their setup times were 0.41 and 0.20 ns.
Taken from FB's falling edge at the port, the sample took the new count if it came 1.98 ns or
less after REF's edge and the comparison 2.57 ns or less (0.64 and 0.87 ns at the fast corner).
At N = 16 to 20 (FB high 2.5 to 2.0 ns) at the slow corner the sample took the new count and the
comparison the old one, which equals the sample of the period before, so every period looked
empty of REF edges and the pump was held off while the loop stood locked: a held pump keeps the
ring's frequency, so the lock detector still raised lock.

## Runs on the check before the repair

The new cases (`hold_lock`: lock, then 300 cycles with the pump never gated, at N = 16, 18 and 20
with each table) and the plant with FB high for one counter clock were run on the RTL of
`d405ed7` (`rtl/pll_watchdog.sv` of that commit in a scratch copy of `6f16431`, a commit of the
repair below, `run_bench.py`). The plant's leads of FB in the first two rows belong to that
repair and are not in the bench as committed.

| Run | Plant's leads of FB | Result |
|---|---|---|
| The whole bench, as committed | this design's (`tests/cases/logic_delays.json`, run at `aa265ad`) | 38 cases, no failed check; no gate in any 300 held cycles |
| `hold_lock` and `startup` cases | that design's, from its own crossing reports: rising edge 1.56 ns slow and 0.55 fast, falling edge 2.37 and 0.83 (its comparison's path) | no failed check; 4 and 5 gates between close and lock at tt and ss with N = 20 |
| The same | none | no failed check |
| The same, with the routed delays written into a scratch copy of that RTL (`assign #(1.976) gray_at_sample = ref_gray;` into `gray_fall` and `#(2.574)` into the comparison, slow corner for tt and ss, 0.640 and 0.870 for ff), plant without leads | none | all six `hold_lock` cases at tt and ss fail: the pump is gated when lock is declared and still gated 300 cycles later (at ss with N = 18 it also comes and goes twice). 11, 8 and 14 gates between close and lock at tt with N = 16, 18 and 20, and 7, 8 and 16 at ss (the review counted 13 at N = 20). ff passes |

So the zero-delay RTL does not fail the new cases, with the plant's leads or without them. A
lead moves an edge of FB for every flop that it clocks, but the fault lies between two flops on
the same edge, the sample and the comparison, whose data arrive 0.6 ns apart: in zero-delay RTL
both take the count at the same instant, and the comparison always sees the sample it just took
in step. What shows the fault is that RTL with the routed delays written into it, last row.

## Repair

The count still steps on REF's rising edge, and it is still sampled once a period on FB's falling
edge (`gray_fall`). The comparison now reads that sample and the one before it (`gray_last`), two
registers, and `ref_missed` takes the result on the next rising edge, so the comparison can never
see a count other than the sample's, and the gate comes exactly when it came before. The path from
the sample to `ref_missed` has FB's low phase, 3.9 ns of the SDC's 5 ns.

| Run | Result |
|---|---|
| `hold_lock` at tt and ss and the three reference-loss cases, with the routed delay of the slow corner written into a scratch copy of each RTL (`assign #(1.976)` into the sample, and `#(2.574)` into the old comparison), plant without leads, `run_bench.py` | RTL before the repair: 13 misses, every `hold_lock` case at tt and ss gated through lock, 11, 8 and 14 gates between close and lock at tt with N = 16, 18 and 20 and 7, 8 and 16 at ss. Repaired RTL: no miss, at most one gate between close and lock; the reference-loss cases gate 28.6 ns after the missing edge in both |
| `make logic` on the repair | 45 cases, no failed check |
| `make flow` at the repair | setup slack 0.334 ns slow and 0.701 ns fast, hold slack 0.307 and 0.125 ns, 0 route violations |
| `make flow` at `501e586`, `make delays`, then `make logic` with the leads in the plant (1.422 and 1.463 ns at the slow corner, 0.497 and 0.514 ns at the fast one) | the same slack, no path between REF and FB outside the declared synchronisers; 45 cases, no failed check, no gate in any 300 held cycles, at most 2 gates between close and lock; `reference_lost_short` gates 27.2 ns after the missing edge |

What is left is where the sample is taken. In lock the falling edge comes one counter clock after
REF's edge, where the count steps, and at the slow corner with N = 20 the count reaches the sample
flop about when FB's edge does. A sample that reads the new count in one period and the old count
in the next gives two equal samples and gates the pump for one FB period. With fixed delays the
samples are all new or all old, so no run shows how often jitter would flip them
(`watchdog-sample-point` in `signoff/pending`). The check tried first removed this too, at the
cost of a later gate.

## A repair tried first and not taken

A check on registered samples was built and run (commits `aa265ad` to `69bd12c`, kept in the
history by the merge that records them; the RTL on `main` is unchanged). The count steps on REF's
falling edge, half a period from both edges of FB in lock. FB samples it on its rising edge
(`gray_meta`, the slow check's first flops) and on its falling edge (`gray_fall`, then
`gray_last`), and `ref_missed` is high when the three are equal, that is when the FB period that
ended at the last falling edge had no REF edge. It needs REF's duty between 30 and 80%.

| Run | Result |
|---|---|
| `make flow` at `aa265ad` | setup slack 0.166 ns slow and 0.707 ns fast, hold slack 0.247 and 0.110 ns, 0 route violations, no path between REF and FB outside the declared synchronisers |
| The logic bench at `6f16431`, with the reference-loss bound widened to 1.5 times one FB period and one counter clock | 38 cases, 0 failures; no gate in the 300 held cycles of any `hold_lock` case; pump off 31.5 ns after the missing edge and back 13.8 ns after the return (`reference_lost_short`) |
| `hold_lock` and `startup` on that RTL with its routed delays written into a scratch copy | no failed check; at most 2 gates between close and lock |

A check that reads only registered samples cannot see a reference stopped low before the falling
edge of FB that follows the missing falling edge of REF. In lock that is one FB period and one
counter clock (40 ns / N) after the missing rising edge, where the live comparison acted after one
FB period. The reference-loss cases stop REF low and allow 1.5 reference periods (30 ns at
N = 14), and the repaired check took 31.5 ns there against 27.3 ns for the RTL of `d405ed7` in
the same bench. Three other forms were tried on that line and each was worse: a falling-edge
register for `ref_missed` fed from the rising-edge samples misses setup by 1.54 ns at the slow
corner with FB high for 1.09 ns, a comparison registered on the next rising edge gates 57 ns after
the missing edge, and `gray_meta` against `gray_last` alone gates 141 to 268 times during
acquisition. Any comparison of two samples that change on the same edge of FB can glitch in lock.

The bound of the reference-loss cases is not widened, so that repair is not taken.
