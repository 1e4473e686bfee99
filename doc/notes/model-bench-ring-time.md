# Model bench ring table over its time

The model bench measures the ring table twice a corner (the corner's temperature and the other
end of the range), 40 points each, through bias, regulator, ring and level shifter with the
divide-by-two as load. Each time point of this circuit costs about 1.7 ms of one core on this
machine beside other jobs, so the table's cost is set by the simulated time and the step limit.

The first version held the start 400 ns and every later point 150 ns, took the frequency over
30 ns, and limited the step to 1/40 of the fastest period at the corner (9.3 ps). Bands 0 to 3
alone took 786 s at tt, so the bench could not finish within its 20 minutes.

## Bench now

| Setting | Value | Reason |
|---|---|---|
| groups | band 0, bands 1 to 3, bands 4 to 7 | each later group's step limit comes from the group before it, from the top of its slowest band |
| step limit | 1/25 of the period | see below |
| order | vctrl up in one band, down in the next | every change is one 0.1 V step or one band |
| hold after the ring starts | 200 ns | load step of the ring's start |
| hold after a step up, a step down, a band change | 60, 100, 60 ns | the regulator settles more slowly when vctrl falls, because only the load pulls vreg down |
| window | the last 15 ns or five cycles, whichever is longer, and at most half the hold | five cycles keep the slow bands above three edges |

The same runs give the drift of every point, the change of frequency from the window before the
last to the last one, which is written to `blocks.json` and the bench log. With these settings,
and 50 ns after a band change, the ring table took 64, 81 and 62 s for the three groups at tt,
and the worst drift was 0.11% (band 4 at 1.15 V), against 0.40% before the step down got its
own hold (scratch runs at tt, schematic).

The window was first five cycles or more with no upper bound, and a hold shorter than two
windows stopped the bench. With the planted band-decoder fault, band 6 at 0.75 V ran at about
185 MHz and its 50 ns band hold was shorter than two 27 ns windows, so the bench failed instead
of printing the band steps. The window is now held to half the hold, and a band change gets
60 ns.

The step limit was chosen from band 0 at vctrl 0.95 V (1.44 GHz) run with 10, 20 and 40 ps
steps: against 10 ps, 20 ps read 0.13% low and 40 ps read 0.64% low. At 25 steps a period the
frequencies should read about 0.25% low. The error is the same share in every band and voltage,
so the band steps and the relative gain are not changed by it.
