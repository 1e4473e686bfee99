# PFD reset overlap at the slow cold crossing

The reset overlap is the width of the UP and DN pulses when REF and FB arrive together. It must stay under 250 ps and must outlast the pump's turn-on, or a dead zone opens around zero skew. The first PFD gave 249 ps at ss and -40 C, and once the pump's new NAND inputs loaded its outputs it gave 256 ps there.

The overlap is set by the reset loop: upb and dnb fall, the NOR raises rst, rst empties xu and xd, and MPUU and MPDD pull upb and dnb back up. We widened the NOR's series pull-ups (MPR1, MPR2) from W 2 to 3, the reset discharge devices (MNXU, MNXD) from W 1 to 1.5, and MPUU and MPDD from W 1 to 1.25. The evaluate stacks and the output inverters are unchanged, so the detector's delay from REF and FB is the same as before.

## Runs

Deck `edge2.sp` (pump bench circuit, REF and FB aligned, OUT held at 0.95 V, code 18) gave the overlap at the UP output:

| Corner | Overlap (ps) |
|---|---|
| ss, -40 C, 1.71 V | 214 |
| ss, 125 C, 1.71 V | 199 |
| tt | 161 |
| ff, 125 C, 1.71 V | 158 |
| ff, -40 C, 1.89 V | 135 |

The dead zone was checked directly rather than against a turn-on time, because the pump's current approaches its final value slowly (260 to 300 ps from the 50 % point of node a to 90 % of the current 1 ns later, deck `ton.sp` at tt and ss), so a pulse carries charge long before it reaches full current. The net charge a cycle was stepped through zero in 2 ps steps from -40 to +40 ps at tt, ss and ff (note "Steps in the charge against skew"). Every step has a positive slope of 11.6 to 20.5 uA (13.9 to 16.4 uA at tt), so no part of the range is flat.
