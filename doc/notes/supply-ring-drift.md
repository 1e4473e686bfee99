# supply: the ring's own drift read as a supply shift

## What went wrong

The supply bench steps VDD by +1% and -1% and compares the ring's frequency over whole cycles before and after each step. Its first version held each level for 240 ns and compared each stepped level with the nominal level just before it. At tt the two nominal levels of the same run, 500 ns apart, differed by 0.075% in band 3 at V_MID and by 0.12% in band 0 at the window top, and a -1% step read as a rise of 0.037%. The drift is not the regulator's: with VREG flat within 10 uV from 100 to 550 ns after the ring starts, the ring still ran 0.055% faster at the end of that span (scratch deck of bias, ldo, ring and level shifter, tt, band 3). A slow node inside the ring or the level shifter settles for microseconds after the start.

## Fix

The bench now holds five levels, nominal, +1%, nominal, -1%, nominal, for 140 ns each (80 ns of measurement after 54 ns of settling), and holds each stepped level against the mean of the nominal levels on either side of it. A drift that is close to linear over 300 ns cancels. The bench also prints the drift from the first nominal level to the last (`drift_mid_pct`, `drift_top_pct`) so the residue can be judged.

Figures from `signoff sim signoff/pll.toml supply` (schematic of bias, ldo, ring and level shifter, the final regulator):

| Corner | Band 3, V_MID, +1% / -1% | Band 0, 1.15 V, +1% / -1% | Drift of the nominal level, band 3 / band 0 | Run time |
|---|---|---|---|---|
| tt | -0.007% / +0.015% | +0.006% / +0.007% | 0.059% / 0.118% | 178 s |
| ss | -0.025% / +0.035% | +0.007% / +0.011% | 0.069% / 0.158% | 183 s |

The drift over the 620 ns of levels is larger than any shift, so without the bracketing the bench would mostly measure the ring's start-up.
