# Ring bench measured a regulator that had not recovered

The ring bench used to start the ring (EN rising at 1 ns) in each of its 40 runs and measured the frequency 30 ns later. Starting the ring is a load step of about 0.5 mA on the regulator. VREG dips by 100 mV or more and takes 300 to 400 ns to come back, because the tail of the recovery sits near the compensation zero at about 2 MHz. Every frequency in the band table was therefore a few percent low. In the whole-loop run at tt the ring locked to 1 GHz at VCTRL 0.948 V, while the old band 2 row put 1 GHz at 0.977 V.

## Bench now

The bench now runs one transient per band. EN rises at 1 ns with VCTRL at 0.75 V, and VCTRL then steps to 0.95 and 1.15 V (a PWL source behind the 1 kohm, 1 ns ramps; the levels at 0.90 and 1.00 V of the first version were dropped for CI time, note "CI time: what was cut and why"). Each frequency is taken over the last 50 ns of its level.

| Level (V) | Hold (ns) | Reason |
|---|---|---|
| 0.75 | 500 | recovery from the ring's start |
| 0.90 | 350 | 0.15 V step |
| 0.95 | 250 | 0.05 V step |
| 1.00 | 250 | 0.05 V step |
| 1.15 | 350 | 0.15 V step |

A level counts as settled when the frequency over its last 50 ns window is within 0.1 % of the frequency over the window before it. The bench prints this drift for every band and level as a `settling` line, next to the band table. We first read a run of band 0 at tt (1000 ns at 0.75 V, 300 ns per level) in 20 ns windows and chose holds of 400, 300 and 200 ns. These passed the check at tt (worst drift 0.098 %) but not at ss, where the start level drifted 0.14 % and the 0.90 and 1.15 V levels up to 0.11 %, so the holds were lengthened to the values above. Note that the frequency keeps creeping up slowly after this check passes (about 0.1 % between 400 and 1000 ns at 0.75 V in that run), so the figures can still be a few tenths of a percent low.

The maximum step is 1/60 of the period expected at 1.15 V in each band, with trap integration, so the lower levels get more steps per cycle than the top one.

## Results

Figures from `signoff sim signoff/pll.toml ring`, schematic of bias, ldo, ring and lvshift, one corner per run.

| Figure | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|
| f_low_mhz | 201.1 | 209.1 | 161.35 | 167.9 | 269.9 | 280.5 |
| f_high_mhz | 1919.1 | 2036.5 | 1489.5 | 1579.4 | 2453.3 | 2600.2 |
| overlap_min_pct | 83.7 | 84.2 | 80.2 | 80.9 | 86.3 | 86.7 |
| f_mid_b2_mhz | 950.1 | 1006.3 | 741.2 | 785.5 | 1250.6 | 1323.0 |
| kv_b2_mhz_per_v | 2100.6 | 2272.5 | 1518.2 | 1652.4 | 2839.8 | 3057.7 |
| worst settling drift (%) | | 0.098 | | 0.065 | | 0.043 |
| run time (min) | 1.6 | 9.3 | | 10.8 | about 2 | 17.5 |

The tt column was run with the first holds (400, 300 and 200 ns). At ss the longer holds moved the figures by at most 0.15 %, so the tt figures with the present holds should differ by about as much, and that run (about 11 min expected) is still to be made. With the new band 2 row at tt, 1 GHz falls at VCTRL 0.947 V, within about 1 mV of the whole-loop lock point.

The ff run takes 17.5 min against the aim of 12 min. The step limit is the same as at tt, so the solver is probably taking shorter steps on the faster edges at -40 C, but this was not examined. ff settles well inside the check (worst drift 0.043 %), so its holds have room to shrink.

The holds, windows and time step have changed since, with the recompensated regulator. The note
*Ring bench run time* gives the present values.
