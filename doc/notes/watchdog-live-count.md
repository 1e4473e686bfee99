# Watchdog's fast check on a live count (RV-18)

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

## Runs before the repair

The new cases (`hold_lock`: lock, then 300 cycles with the pump never gated, at N = 16, 18 and 20
with each table) and the plant with FB high for one counter clock were run on the RTL of
`d405ed7` (`rtl/pll_watchdog.sv` of that commit in a scratch copy of `6f16431`, `run_bench.py`).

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

The count now steps on REF's falling edge, half a period from both edges of FB in lock, and the
check compares registers only. FB samples the count on its rising edge (`gray_meta`, the slow
check's first flops) and on its falling edge (`gray_fall`, then `gray_last`), and `ref_missed` is
high when the three are equal, that is when the FB period that ended at the last falling edge had
no REF edge. The design, its glitch-free comparison and the REF duty that it needs (30 to 80%)
are in "Start-up logic and registers" (section Reference watchdog).

Three other forms were tried first, each in a scratch build or run with the count on REF's
falling edge:

- A register for `ref_missed` on the falling edge of FB, fed from the rising-edge samples: the
  path gets FB's high time, 1.09 ns at the 5 ns FB of the SDC, and the flow gave -1.54 ns of
  setup slack at the slow corner on it. With FB's real waveform in the SDC no path from a
  rising-edge flop to a falling-edge one can meet timing there: clock to output and setup alone
  take about 1.2 ns.
- The comparison registered on the next rising edge (everything on the rising edge): the gate
  came 57 ns after the missing REF edge and the reference-lost cases failed.
- The comparison of `gray_meta` with `gray_last` alone, without `gray_fall`: a REF edge that
  comes while FB is high falls between two of its windows. In lock that never happens, but
  during acquisition the gate then acted 141 times before lock at tt with N = 10 and 268 times at
  ff. With `gray_fall` the windows join up, and the gate acts only at cycle slips.

For a reference stopped low the gate now comes one FB period and one counter clock after the
missing rising edge, where it came one FB period after it, and for a reference stopped high it
comes sooner than before. The reference-lost cases, which stop it low, allowed 1.5 reference
periods and now allow 1.5 times one FB period and one counter clock (34.3 ns at N = 14). In the
bench the gate came 31.5 ns after the missing edge (`reference_lost_short`; the held DN slows the
ring), against 27.3 ns for the RTL before the repair in the first run above, and the pump came
back 13.8 ns after the reference's return, against 34.3 ns.

The SDC gives FB its waveform (high 1.09 ns of its 5 ns), declares `gray_fall` as a crossing
beside `gray_meta` and drops the old falling-edge exceptions. The flow lists every path between
REF and FB at each corner (`6_crossings_slow.rpt`, `_fast.rpt`) and stops on one that ends outside
the declared synchronisers. `make delays` takes the watchdog's paths from those reports into
`tests/cases/logic_delays.json`, which the plant reads: each edge of FB is driven earlier than the
loop's FB by when the count reaches that edge's samples after REF's edge, less when FB's edge
reaches them (1.32 and 1.33 ns at the slow corner, for the tt and ss tables, and 0.52 and 0.47 ns
at the fast one, for ff).

## Runs after the repair

| Run | Made from | Result |
|---|---|---|
| `make flow` at `aa265ad` | routed logic | setup slack 0.166 ns slow and 0.707 ns fast, hold slack 0.247 and 0.110 ns, 0 route violations, no undeclared crossing; worst setup path from `gray_meta` through the comparison to `cp_en` |
| `make delays` | that run's crossing reports | the committed `tests/cases/logic_delays.json` |
| `make timing` (the logic bench) at `6f16431` | RTL and plant | 38 cases, 0 failures, `watchdog_failures` 0, `reset_unknown` 0; no gate in the 300 held cycles of any `hold_lock` case; pump off 31.5 ns after the missing edge and back 13.8 ns after the return (`reference_lost_short`), `lost_fb` 19 cycles after the stop |
| The `hold_lock` and `startup` cases on this RTL with its routed delays written in, as in the last run before the repair (1.613 and 1.730 ns from REF's falling edge slow, 0.553 and 0.558 fast) | scratch copy of `6f16431` | no failed check; at most 2 gates between close and lock |
| `watchdog-wrong-clock.patch` on a scratch copy of `6f16431`, `signoff sim signoff/pll.toml logic` | RTL and plant | 17 failed checks, all in the reference-lost cases |
| `signoff sim signoff/pll.toml flow` at `6f16431` | routed logic | every flow row met, with the same figures as `make flow` at `aa265ad`; 283 s on two threads |

The transistor co-simulation of the watchdog (`make watchdog-cosim`) has not been run with this
check.
