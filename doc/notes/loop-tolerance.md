# Static phase error and the simulator's tolerance

The loop decks run at ngspice's default tolerance (reltol 1e-3), while the pump bench runs at
1e-5 because the charge a cycle is a small difference of two pulses (note "Steps in the charge
against skew"). Rerun at reltol 1e-4, the loop bench's transistor deck at tt does not stay where
the default tolerance settles it:

| Deck | reltol | Stretch skew | Trend over the stretch | Step error | Wall time |
|---|---|---|---|---|---|
| transistor run with the FB copy still carrying the logic's load (scratch, tt) | default | -29.16 ps | +2.27 ps | 3.06% | 386 s |
| the same deck | 1e-4 | -49.91 ps | -0.12 ps | 3.54% | 910 s |
| loop bench's transistor deck of the 20:01 UTC run at tt (present design) | default | +0.06 ps | +1.41 ps | 2.44% | 337 s |
| the same deck | 1e-4 | -21.24 ps, started at -0.54 ps and settled near -21 ps within four cycles | -0.77 ps | 3.15% | 645 s |

So the loop's settled skew moves by about 21 ps with the tolerance, while its step response moves
by less than 1% of the step. The pump bench at 1e-5 puts the zero-charge skew of the same PFD and
pump at -2.1 to +2.1 ps at tt (e8cb09d), with vctrl held through 100 ohm. The difference between
that and the loop at 1e-4 may be the loop's own vctrl ripple, which the held bench does not have,
or a tolerance of 1e-4 that is still too loose; neither has been checked.

Not fixed. A loop deck at 1e-4 costs about twice the time, and a settling run that starts where
the transistor loop settles would need the same tolerance. Until this is resolved the loop's
static phase error (`spe_loop`) carries an uncertainty of about 20 ps (`loop-tolerance` in
`signoff/pending`).
