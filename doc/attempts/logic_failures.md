# logic_failures

Limit: no failed check in the logic's self-checking bench.

| Attempt | What was changed | Run | Figure |
|---|---|---|---|
| 1 | First logic bench on provisional tables, then on the model bench's tables of tt, ss and ff | logic bench, 03:30 UTC | 7 (all from the ss table at N = 20) |
| 2 | Agreement case waits for the done or failed flag that the emulation predicts | clean-clone run, commit 9b35e4d | 5 (startup_ss_n20 and div_written_calibrating, both because calibration fails at ss for N = 20) |
| 3 | The same band rule in the RTL and the emulation; the case div_written_calibrating judges the recalibration from the end of the interrupted gain count, since a DIV write during calibration is held until it closes (`doc/logic.md`) | logic bench, `signoff sim signoff/pll.toml logic` | 0 of 28 cases |
