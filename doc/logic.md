# Start-up logic and registers

The logic is not built yet. This page holds the rules that it must follow, so that its bench can
check them when it is written. Every value shared with the decks and the model comes from
`design/constants.tsv` through the generated package `rtl/pll_pkg.sv`.

## Sequence

The logic runs on the reference clock. The output carries the reference from reset until lock, and
returns to it before any recalibration or power-down.

| Step | Action | Reference cycles |
|---|---|---|
| Bias up | PD released, the beta multiplier starts | 64 |
| Regulator precharge | vreg precharged, the preset drives vctrl and C1 to V_MID | 128 |
| Band search | from band 7 (slowest) upward, 64 cycles settling and a 64-cycle count each, nearest band wins | up to 1024 |
| Gain count | preset to the tap nearest the estimated lock point, step sourced then sunk, 64 cycles settling and a 256-cycle count each, code = round(K / count difference) | 640 |
| Close | preset released at a reference edge, pump enabled with the code | 1 |
| Lock detect | divider count equals 256 within 1 in four windows running, then the output moves to the PLL clock | 1024 |

A code outside 1 to 31 is clamped and flagged. Calibration fails, says so in STATUS, and leaves the
pump off with vctrl at V_MID and the output on the reference, when the target lies beyond the first
or last band by more than the acceptance.

## Registers

| Register | Fields |
|---|---|
| CTRL | mode (run, reference bypass, power-down), restart, auto-relock |
| DIV | M, 5 to 10. Other values are refused and flagged, and the old value is kept |
| BAND | override enable, band |
| CODE | override enable, code |
| GAIN | nominal gain for the lock-point estimate |
| STATUS | lock, calibration done, calibration failed, code clamped, sticky loss of lock, reference lost, refused write, state |
| CAL | band and code found |

A write to DIV, BAND or CODE never changes the running loop. It is held and takes effect at the
next restart, which first moves the output to the reference. A write to DIV while locked starts
that restart by itself and clears the lock bit at once, so software that waits for lock after
changing M never sees the old lock. Writes to BAND or CODE wait for a restart through CTRL.
