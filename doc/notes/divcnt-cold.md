# divcnt: stuck at ss and -40 C

At ss and -40 C (1.71 V) the counter gave no FB edge at all, so the divider_ratio bench counted every M from 5 to 10 as wrong. div2 still halved the clock, and FB never rose above 0.18 V, at every input frequency tried from 1.0 to 1.6 GHz (crossing runs, record "Crossings", section "Misses").

## Cause

Each TSPC flop of the counter held its output q with a weak inverter (MFxKP and MFxKN, L 0.5) driven from qb. MFxKN sat straight on q, so whenever stage 3 had to pull q up (fy low, CK high), MFxPY fought a keeper that stayed fully on until qb fell. That makes q a ratioed node, and at -40 C the keeper gains more than the pull-up. A scratch DC run of MFxPY against MFxKN (schematic sizes, kit models, 1.71 V, fy held at 0 V and qb at VDD) gave this level of q:

| Temperature | tt | ss | ff |
|---|---|---|---|
| -40 C | 0.952 V | 0.933 V | 0.898 V |
| 27 C | 1.235 V | 1.257 V | 1.200 V |
| 125 C | 1.382 V | 1.404 V | 1.358 V |

In the same run the inverter MIxP/MIxN trips at 0.81 to 0.82 V at -40 C, so cold the pull-up has about 0.1 V to spare even in DC, and it must also charge q's load within one high phase. In a scratch copy of the bench deck at ss and -40 C (schematic, M = 5, 1.6 GHz in, so 0.625 ns of CK high) q0 to q3 peaked at 0.71 to 0.84 V and were pulled back to 0 V in the next low phase. The counter fell into the all-zero state right after power-up and kept trying to step to 15, eqb and tc never changed, and FB stayed low. The same fight blocks every step of a bit from 0 to 1 in normal counting, which is why a slower input (down to 1.0 GHz) did not help either. The terminal flop had the same keeper (MFTKN on tc).

## Fix

MFxKN and MFTKN now pull through the stage-3 NMOS: their drains moved from q (tc) to fn (fnt), the node between MFxNY and MFxNU. Whenever q should be low, fy is high (precharged while CK is low, held by MFxKY while CK is high), so MFxNY is on and the keeper holds q low as before. When stage 2 pulls fy low to raise q, MFxNY turns off and cuts the keeper away, so MFxPY no longer fights anything. The DC level of q in the same test is then VDD (1.71 V) at every process and temperature above. No device was added or resized, and the CK load of the counter is unchanged, so the divider's input capacitance (div2's CK) is the same as before.

Lengthening the keepers instead (L 0.5 to 1.0) raised the cold DC level at ss to 1.33 V but still left three wrong ratios at ss and -40 C in a scratch run (attempts record "divider_every_ratio at ss and -40 C").

## Runs

All are `signoff sim signoff/pll.toml divider_ratio` on the schematic, after the fix:

| Corner | ratio_errors | FB edges after 40 ns, M = 5 to 10 |
|---|---|---|
| ss, -40 C, 1.71 V | 0 | 17, 14, 12, 10, 9, 9 |
| ff, 125 C, 1.71 V | 0 | 17, 14, 12, 10, 9, 9 |
| tt | 0 | 17, 14, 12, 10, 9, 9 |
| ss (125 C, 1.71 V) | 0 | 17, 14, 12, 10, 9, 9 |
| ff (-40 C, 1.89 V) | 0 | 17, 14, 12, 10, 9, 9 |

Every ratio was exactly 2M. Before the fix the same run at ss and -40 C gave 6, and the old counter in today's deck prints fb_edges_m5 to fb_edges_m10 = 0, no n_m figure and ratio_errors = 6 (scratch run). A scratch copy of the ss, -40 C run with a 5 ps step limit instead of 20 ps gave the same ratios (11.9994 for M = 6, the others exact).

The keepers were added for leakage at slow clocks (note "divcnt: dynamic nodes leaking at slow clocks"). A scratch copy of the bench deck at ss (125 C, 1.71 V, schematic) with a 100 MHz input and 60 input cycles still gives every ratio exactly 2M after the fix, so holding q low through MFxNY is enough there.

With the fight gone the counter is also faster. In scratch runs at ss (125 C, 1.71 V, schematic) with CK driven straight from the kit inverter instead of div2, M = 5, the old counter divided at 1.0 GHz and gave no FB edge at 1.1 GHz. The new one divides at 1.2 and 1.3 GHz (M = 10 at 1.2 GHz as well) and gives no FB edge at 1.4 GHz. At ff (-40 C, 1.89 V) a scratch copy of the bench deck with a 1.9 GHz input gave 3 wrong ratios with the old counter (M = 8, 9 and 10 gave 10, 12 and 18) and none with the new one.

The divider's delay to FB is shorter too, which the loop bench sees in its latency. In a scratch run at tt (schematic, 1 GHz into div2, M = 10, 10 ps time points) FB rose 740 ps after the CK edge with the old counter and 610 ps after it with the new one.
