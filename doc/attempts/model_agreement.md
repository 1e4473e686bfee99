# model_agreement

Limit: the model's phase error after a phase step within 20% of the step of the transistor loop's.

| Attempt | What was changed | Run | Figure |
|---|---|---|---|
| 1 | First loop bench as a settling run; model step prediction in continuous time with a Pade delay | loop bench, tt, 02:50 UTC | 1029% (the PFD started in the wrong state and the loop slipped a cycle) |
| 2 | Model step prediction sampled once a reference period; the settling run's first reference edge ahead of the first feedback edge (0.2 ns floor) | clean-clone run, commit 9b35e4d | 29.1% at tt; ff still slipped (1159.5%); no figure at ss |
| 3 | Floor lowered to 0.1 ns | loop bench rerun at ff | 24.7% at ff |

With the band rule of lock_corners attempt 3, the loop bench at ss calibrates and gives a figure:
68.8% (`signoff sim signoff/pll.toml loop --corner ss`, schematic). There the settling run starts
from tap 4 at 0.997 V, 42 mV below the lock point, against 7 to 13 mV at tt and ff; the cause of
the larger miss has not been analysed.

With the PFD and pump extracted from their layouts, the clean-clone run at commit 2c96da3 gives
40.1% at tt, 30.0% at ss and 38.1% at ff. Nothing in the model or the step's definition was
changed for it, so this is not counted as an attempt.
