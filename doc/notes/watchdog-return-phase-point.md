# Watchdog return: phase error read at the wrong FB node

The first run of the co-simulation's case `return` (make watchdog-cosim at tt, commit `e65d076`,
started 14:54 UTC) ended with exit 1: the loop never met the relock rule of 50 ps for 32 cycles.
The pump had come back 33.4 ns after the reference returned and `lost_fb` had stayed low, and the
phase error settled at +170 ps instead of near zero.

## Cause

The bench took FB's edges from the core's FB output, the clock of the watchdog, and not from the
PFD's own FB input (`xcore.fbpfd`). The output lags the PFD's input by 170.7 ps at tt (scratch run
of the deck's first 130 ns, not kept, every edge within 0.3 ps), so a locked loop read as 170 ps
late.

## Fix

The bench reads and saves `v(xcore.fbpfd)` and measures the phase error there (commit `c5e1e1e`),
and a unit test puts a synthetic FB output 170 ps behind the PFD's input so that reading the wrong
column fails. Rerun in a fresh clone at `0cabcfc` (16:10 UTC, schematic with the PFD and pump
extracted): relocked 1.68 us after the return, mean error +2.07 ps over the last 32 cycles
(`doc/runs/watchdog-cosim.md`).
