# Ring gain too high for the pump code range

The first ring took its speed from its transistors alone. Through the regulator (VREG = 1.2
vctrl, 0.90 to 1.38 V) its lvt devices run close to threshold over much of the control window, so
the gain at V_MID was 2.27 GHz/V at tt and 3.06 GHz/V at ff in band 2, and every band spanned
about 2.5:1 over the window (ring bench, schematic, before this change). The gain count sets the
pump code to 2 pi fc N (1 + C2/C1) / (R Kv I_LSB). Since the ring locks at f = 50 MHz x N, the
code goes as 1 / (Kv / f), so what matters is the relative gain Kv / f of the band in use. It was
2.1 to 2.3 /V at tt, ss and ff, and in a scratch deck of the ring and level shifter on an ideal
VREG of 1.2 vctrl (schematic, band 2) it was 3.1 /V at ss -40 C and 1.8 /V at ff 125 C.

## Fix

Every stage now drives its node through a 10-square res_generic_po resistor (W 2, L 20, about
480 ohm). About a quarter of each stage delay is then R C, which does not change with VREG, so the
relative gain drops by about a fifth. The resistor is as large as the top of the range allows:
band 0 carries no band capacitance, and at ss it must stay above 1100 MHz at vctrl 1.15 V.

We kept the ring PMOS at L 0.4 rather than twice the lvt minimum. In the scratch deck at tt, L 0.7
with W 40 ran band 2 at 580 MHz at V_MID against 999 MHz at L 0.4, with the same current and the
same relative gain (2.23 against 2.28 /V), because the ring's own gate load sets its speed. Band 0
would then reach only about 0.58 of the 1579 MHz it had at ss (an estimate from that ratio), far
short of 1000 MHz. The NMOS is already at twice its minimum (L 0.3).

We also tried hanging each node's band units behind one more resistor (8 squares, units scaled to
0.8). In the scratch deck at tt it raised the relative gain of the slow bands (band 7 2.70 /V
against 2.02), because the resistor hides part of the bank at the faster end of the window, so it
was dropped.

## Results

Ring bench (bias, regulator, ring and level shifter, schematic), final holds, one run per column.
The crossings (ss at -40 C, ff at 125 C and 1.71 V) are runs outside CI with `--at`.

| Figure | tt | ss | ff | ss -40 C | ff 125 C 1.71 V |
|---|---|---|---|---|---|
| f_low_mhz | 173.7 | 138.8 | 230.9 | 96.6 | 268.1 |
| f_high_mhz | 1456.0 | 1136.5 | 1834.8 | 1413.2 | 1442.4 |
| overlap_min_pct | 76.7 | 71.9 | 80.4 | 80.9 | 76.8 |
| Relative gain at V_MID, band 0 (/V) | 1.61 | 1.46 | 1.68 | 2.19 | 1.25 |
| Relative gain at V_MID, band 7 (/V) | 1.98 | 1.79 | 2.05 | 2.63 | 1.42 |
| Band steps at V_MID | 20.9 to 22.7 % | 21.6 to 23.8 % | 18.8 to 20.4 % | 22.6 to 32.2 % | 15.4 to 19.1 % |

At tt the gain near 1 GHz is now 1.59 GHz/V (band 1, 919 MHz at V_MID).

## What is left

For N from 10 to 20 the band search picks bands whose relative gain at V_MID lies between 1.73
and 1.90 /V at tt, 1.46 and 1.72 at ss, 1.85 and 2.02 at ff, 2.19 and 2.52 at ss -40 C, and 1.30
and 1.40 at ff 125 C (read from the same runs, nearest band at V_MID). Over all five that is
1.30 to 2.52 /V, a ratio of 1.94 against the 2.17 between codes 12 and 26.

The relative gain still rises from band 0 to band 7, by 14 to 23 % depending on the corner, and it
follows temperature: cold raises the lvt thresholds, so ss at -40 C has the highest gain and ff at
125 C the lowest, about 2:1 between them. Every resistor in the kit has a positive temperature
coefficient, so the stage resistor cannot cancel this. The pump LSB has to be centred on that
spread.

At ff (-40 C) band 0 reaches 1834.8 MHz at the top of the window, above the 1.6 GHz at which
the divider is proven. The top of the range can't come down further without losing f_high at ss,
because the ratio between the two corners (about 1.6) comes from the transistors.

The band steps at V_MID also move with temperature, from 15.4 % at ff 125 C to 32.2 % (bands 0
and 1) at ss -40 C. Half of that step (16 %) is more than the about 14 % that the band search
accepts in the plan. The first ring was not run at the crossings, so we can't say whether the
stage resistor made this worse.
