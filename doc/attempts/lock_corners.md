# lock_corners

Limit: the closed loop reaches and holds lock at tt, ss and ff.

| Attempt | What was changed | Run | Figure |
|---|---|---|---|
| 1 | Whole transistor loop for 5 us after closing | first loop bench, ss and ff | ss not settled after 5 us; ff did not finish in 60 minutes |
| 2 | Loop bench split into a settling run and ten transistor cycles, with calibration emulated from the corner's block table | clean-clone run, commit 9b35e4d | tt and ff locked; ss calibration fails at N = 20 (band 0 counts 52 of 64 at the 0.905 V middle tap), so no loop run is made |
| 3 | Band search keeps the band whose lock-point estimate lies within half a tap step of the taps, in place of a 9-count acceptance (`doc/logic.md`) | loop bench at ss, `signoff sim signoff/pll.toml loop --corner ss` | ss locked: band 0, code 21, static phase error 5.97 ps, spur -36.9 dBc; tt and ff unchanged, as the rule keeps every band that the old one kept |
