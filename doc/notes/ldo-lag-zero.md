# ldo: lag zero inside the PLL loop

## What went wrong

The first regulator was compensated by a lag network on the first-stage output A (RZ 6.1 kohm, CZ 12.8 pF), with the 51 pF on VREG as the dominant pole. The zero of that network sat at 2 MHz, inside the PLL's 2.5 MHz loop. A closed regulator loop keeps a pole next to such a zero, and the pair left three marks:

- the VCTRL to VREG phase at 3.25 MHz was -4 to -8 degrees, against the single 50 MHz pole that the loop plan booked (-3.7 degrees);
- every change of VCTRL or of the ring's current settled with a tail near 2 MHz, so the ring bench held each control level for 250 to 500 ns;
- the supply rejection fell from 46 to 57 dB at DC to 18 to 35 dB between 1 and 50 MHz, where the first stage had already lost most of its gain.

The same network gave too little margin with the ring off. At light load the pass device's gate pole G falls with its current, and with a lag zero that low the loop crossed with 20 degrees of margin and 8.9 dB of peaking at ff -40 C.

## Fix

The zero now sits above the PLL's band, and the loop crosses above the zero. A loop with two low poles (the first stage and VREG) and one zero z is stable once it crosses well above z, and its closed-loop pole lands near z, so a zero at 25 MHz or more leaves nothing slow between 0.25 and 25 MHz. The changes, all in the first stage:

| Device | Before | After | Reason |
|---|---|---|---|
| MT | 20 uA | 130 uA | more gm in the pair, so RZ can be small |
| M1, M2 | W 40 L 1 | W 20 L 0.5 | weak inversion at 65 uA, less gate and drain load on A, D1 and the tail |
| M3, M4 | W 4 L 1 | W 12 L 0.75 | the higher tail current at a low VSG (note on the mirror balance) |
| RZ | 6.1 kohm | 1.9 kohm | pole of node A moves from about 130 MHz to above 300 MHz |
| CZ | 12.8 pF | 3.2 pF | zero near 25 MHz at tt (33 MHz at ff, 20 MHz at ss hot) |
| CFF | 0.8 pF | 0.4 pF | cancels the gate load of M1, so the divider adds no pole or zero below 40 MHz |

The first stage now has about 30 dB of gain and a pole near 1 to 2 MHz (scratch AC deck). That open-loop pole does not show in the VCTRL to VREG response, because the loop gain there is still about 50 dB (52 to 55 dB at DC with the ring running). The light-load margin needed more than the new zero, and is in the note on the regulator at light load.

## Results

Figures from the ldo_ac bench (`signoff sim signoff/pll.toml ldo_ac`), schematic of bias, ldo, ring and level shifter, VCTRL at V_MID, the ring's running load represented by its average current in band 3. The old column is a scratch deck of the same circuit with the first regulator at tt and the old ring's 1.5 mA load. The ss -40 C column is the crossing, run once outside CI.

| Figure | old, tt | tt | ss | ff | ss -40 C |
|---|---|---|---|---|---|
| Phase margin, ring running (deg) | 66 | 56.0 | 58.2 | 54.0 | 57.2 |
| Phase margin, ring off (deg) | 21.5 | 50.7 | 53.5 | 47.9 | 51.1 |
| Phase margin, ring off with PRE high (deg) | | 51.0 | 54.2 | 48.1 | 50.8 |
| Loop crossover, ring running (MHz) | 48 | 65 | 50 | 86 | 55 |
| Peaking, ring running / off (dB) | 0 / 8.3 | 1.4 / 1.9 | 1.2 / 1.6 | 1.5 / 2.1 | 1.3 / 1.8 |
| Closed-loop bandwidth, ring running (MHz) | 74 | 100 | 73 | 137 | 82 |
| VCTRL to VREG phase at 3.25 MHz (deg) | -5.7 | -0.94 | -1.41 | -0.66 | -1.17 |
| Ring's average load (mA, band 3 at V_MID) | 1.5 | 0.38 | 0.32 | 0.46 | 0.30 |

VREG settles within 0.1% (5 ns average, scratch deck of bias, ldo, ring and level shifter, band 3 at V_MID) 17, 22 and 12 ns after the ring starts and 20, 27 and 14 ns after a 50 mV step of VCTRL at tt, ss and ff, against 274 ns and 56 ns at tt with the first regulator.

Supply rejection from VDD to VREG with the ring's average load, from the supply bench with the present ring (0.32 to 0.46 mA), and for the first regulator from a scratch AC deck at tt with the old ring's 1.5 mA:

| Frequency | first regulator, tt | tt | ss | ff |
|---|---|---|---|---|
| 1 MHz | -30 dB | -55 dB | -54 dB | -55 dB |
| 10 MHz | -25 dB | -38 dB | -35 dB | -41 dB |
| 50 MHz | -23 dB | -28 dB | -28 dB | -28 dB |

## How the margin is measured

The loop is not broken. The bench runs two AC analyses of the closed loop with VCTRL held: a current injected into FB gives the forward gain -v(VREG)/v(FB), and a current injected into VREG gives the divider v(FB)/v(VREG) with the pair's gate load. Their product is the loop gain, and the margin is read at its last unity crossing. In a scratch deck with the divider top moved to its own node and an AC source in series (a voltage injection where VREG is far stiffer than the divider), both ways agreed within 0.3 degrees at tt. The simpler v(FB)/(v(VCTRL) - v(FB)) from a VCTRL drive read 6 degrees high with the ring running, because VCTRL moves the tail, which couples into FB through the gate of M1.
