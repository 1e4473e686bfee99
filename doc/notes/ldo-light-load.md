# ldo: gate pole of the pass device at light load

## What went wrong

The pass device MP is a mirror of M7, so the impedance at its gate G is 1/gm of M7, and M7 carries a sixth of the pass current. With the ring off the regulator feeds only its own divider (about 20 uA), M7 carries 3 uA and the G pole falls to 20 to 30 MHz, under the loop's crossover. Once the lag zero had moved to 25 MHz (note on the lag zero), the loop had two low poles, the zero and the G pole close together: in scratch decks at tt the margin with the ring off was -27 degrees, and -9 to -23 degrees at ff and at ss -40 C. The ring as it now stands draws only 0.3 to 0.6 mA, so the ring-running case is a light load too.

## Fix

The G pole needs a few hundred microamps in MP at every load. A sink from VREG did it, and two kinds were tried in scratch decks of bias, ldo, ring and level shifter.

The first sink faded out as the pass current rose: a copy of the current in M8 was subtracted from a bias reference, and the remainder, mirrored 120 times, pulled on VREG. Its path had far more DC gain than the main one, so it was slowed by an RC to 0.15 MHz to keep it out of the crossover. It met the margins, but its slow path kept moving: after the ring started, VREG crept 0.25 mV over 2 us, which moved the ring by 0.13% (tt, band 3, V_MID). The ring's frequency moves about 6% for 1% of VREG near V_MID, so 0.19 mV of VREG is already 0.1% of frequency. A faster version of the same sink (0.5 mA at most, 5 MHz filter) cost 4 to 6 degrees of margin at ff.

The sink is now fixed: MMIN, 45 times the bias unit MB2, sinks about 540 uA at tt with the present bias cell (scratch operating point), less at -40 C and more at 125 C, as the bias current goes. With it the ring-off margin is 47 to 54 degrees over tt, ss and ff, and VREG stays within 10 uV from 100 to 550 ns after the ring starts. The cost is about 1 mW at tt. The table below comes from scratch decks with the mirror M3/M4 still at W 8 L 1. Scratch runs of the same regulator with a fixed sink of 300, 450 and 600 uA gave 42, 47 and 50 degrees with the ring off at ff.

| Sink at tt | Ring off, ff (deg) | Ring running, ff (deg) | Ring off, tt (deg) |
|---|---|---|---|
| 300 uA | 42.2 | 50.2 | 45.4 |
| 450 uA | 47.2 | 52.3 | 50.2 |
| 600 uA | 50.2 | 53.9 | 53.1 |

The ring-running column uses a 3 kohm load, the ring's average at V_MID in band 3 at tt. In power-down MS2 pulls NB low, so the sink turns off with the rest of the regulator.
