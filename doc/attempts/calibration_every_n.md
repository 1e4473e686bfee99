# calibration_every_n

Limit: no N from 10 to 20 whose emulated calibration fails, at every corner.

| Attempt | What was changed | Run | Figure |
|---|---|---|---|
| 1 | First model bench, gain constant 380 | model bench, tt and ss, 02:50 UTC | tt 0, ss 1 (N = 20) |
| 2 | Gain constant 475 for the new pump reference (band search unchanged) | clean-clone run, commit 9b35e4d | tt 0, ss 1 (N = 20), ff 0 |
