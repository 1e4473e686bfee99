# model_agreement

Limit: the model's phase error after a phase step within 20% of the step of the transistor loop's.

The first three entries below changed the bench, not the model or the comparison. They are kept
as the record of how the row stood, and are not counted as attempts on the model.

| Entry | What was changed | Run | Figure |
|---|---|---|---|
| bench repair | First loop bench as a settling run; model step prediction in continuous time with a Pade delay | loop bench, tt, 02:50 UTC | 1029% (the PFD started in the wrong state and the loop slipped a cycle) |
| bench repair | Model step prediction sampled once a reference period; the settling run's first reference edge ahead of the first feedback edge (0.2 ns floor) | clean-clone run, commit 9b35e4d | 29.1% at tt; ff still slipped (1159.5%); no figure at ss |
| bench repair | Floor lowered to 0.1 ns | loop bench rerun at ff | 24.7% at ff |
| comparison | The row is now judged on a reference phase step of 300 ps (the reference delayed) from a locked stretch of the whole core on transistors, against the model's prediction from the state measured at the step (skew and frequency), over the twelve cycles after it, as a share of the step. The settling run's comparison stays as a printed diagnostic, scored from the first edge after the closing cycle. | loop bench at tt, ss and ff, 20:01 UTC, tree of commit 0e5c594 | 2.44%, 6.09% and 2.13% at tt, ss and ff (settling run diagnostic 41.4% and 33.8% at tt and ss) |
| the same comparison | Five lead cycles before the locked stretch in place of two (note "Transistor stretch refused after a small restart error") | clean-clone run of `.ci/run` at c89f14d | 2.63%, 6.00% and 1.88% at tt, ss and ff; the row is met (settling run diagnostic 41.5%, 33.8% and 20.9%) |

The settling run misses the model by far more because it is mostly a frequency step (it starts
on the preset tap, 14.7 mV from lock at tt), the closing cycle's charge has no edge in the
sampled model, and its oscillator is fitted to the very table that feeds the model. On the step
from lock the core's own gain, 0.6 to 1% below the table's (held runs of the same bench), and
its pump and filter are what the model is judged against.
