# Steps in the charge against skew

In the transistor loop at tt the skew sat at -26 ps for 0.35 us near lock and then jumped by 14 ps, which looked like a detector or pump characteristic with a step near zero. We stepped the skew through zero in the pump bench's circuit (bias, PFD, pump and filter, vctrl held at 0.95 V through 100 ohm, code 18) and integrated the hold current over each reference cycle.

At ngspice's default tolerance the charge moved by 0.1 to 0.4 fC between neighbouring 10 ps steps where a straight line predicts 0.18 fC, which reads as 5 to 20 ps of apparent zero-charge skew. At `reltol=1e-4` the steps were still uneven by about 2 ps, and one step at ss went backwards. At `reltol=1e-5` the curve is straight. So the steps came from the simulator's tolerance, not from the circuit. The pump bench runs at 1e-5, and a bench that judges the loop's settled skew to a few picoseconds needs a tighter tolerance than the default.

We did not rerun the loop, so the jump in the loop run is only likely, not shown, to be the same effect.

## Runs

Deck `fine5.sp` (2 ps steps from -40 to +40 ps, `reltol=1e-5`, schematic):

| Corner | Slope between steps (uA) | Largest distance from a straight line (ps) | Zero-charge skew (ps) |
|---|---|---|---|
| tt | 13.9 to 16.4 | 0.7 | -0.7 |
| ss | 11.6 to 14.0 | 0.5 | -6.5 |
| ff | 16.5 to 20.5 | 1.0 | 7.5 |

The charge rises at every step at all three corners, with no flat part around zero. The slope is above the pump's DC current (12.0 uA at tt, code 18), and we have not traced the difference.

The charge meter of the bench is the hold current integrated on 1 pF. Its first version took its operating point from a 1 Tohm bleed, which parked it at -3.3 kV at ss and left only 1 fC of resolution. It now starts from zero.
