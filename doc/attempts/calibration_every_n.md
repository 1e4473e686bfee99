# calibration_every_n

Limit: no N from 10 to 20 whose emulated calibration fails, at every corner.

| Attempt | What was changed | Run | Figure |
|---|---|---|---|
| 1 | First model bench, gain constant 380 | model bench, tt and ss, 02:50 UTC | tt 0, ss 1 (N = 20) |
| 2 | Gain constant 475 for the new pump reference (band search unchanged) | clean-clone run, commit 9b35e4d | tt 0, ss 1 (N = 20), ff 0 |
| 3 | Band kept when its lock-point estimate lies within half a tap step of the taps | model bench at ss, `signoff sim signoff/pll.toml model --corner ss` | ss 0 (N = 20: band 0, tap 4, code 21) |
