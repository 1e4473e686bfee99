# ldo: pass mirror ratio moved with VREG

## What went wrong

The pass device MP is driven as a current mirror from M7, so the loop gain and the crossover scale with the mirror ratio. With both at L = 0.15 um, the first loop run at ff, -40 C, VCTRL 0.75 V and 0.2 mA load (work/ldo deck `ac_ff_-40_0.75_0.2e-3.sp`, schematic) gave a phase margin of 20 degrees, against more than 60 degrees at ss, 125 C, VCTRL 1.15 V.

The cause is DIBL. M7 is diode-connected, so its VDS is its VSG (about 0.7 V), while MP sees VDD - VREG (0.33 to 1.0 V). At light load both run in weak inversion, where a 0.3 V difference in VDS moved the current ratio by about 3x at L = 0.15 um (ratio 28 measured for a width ratio of 10.7). A high ratio means little current in M7, a low G-node pole, and at the same time a high crossover. At the top of the window the ratio fell instead, which pushed M7 to 360 uA at 1.5 mA load and squeezed node A until M2 nearly left saturation (ss, -40 C, supply rejection only 33 dB).

## Fix

MP and M7 now use L = 0.25 um (MP W = 480 um), where the same VDS difference moves the ratio far less. A cascode MCS on M7, biased from the VREG/3 tap, lowers the VDS of M7 toward that of MP at high VREG. The first stage gain above the lag zero was reduced to match (RZ 6.1 kohm). After the change the same corner gives a phase margin of 52 degrees, and every corner and load stays at or above 46 degrees with at least 50 dB DC supply rejection.

## Later change

The lag zero of this fix (RZ 6.1 kohm) sat at 2 MHz, inside the PLL's loop, and was moved to about
25 MHz. The new values are in the note "ldo: lag zero inside the PLL loop".
