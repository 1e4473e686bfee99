# lock_window_drift

Limit: calibrated at one end of the temperature range and run at the other, every lock voltage
stays inside the control window.

| Attempt | What was changed | Run | Figure |
|---|---|---|---|
| 1 | Pump reference blended so that I_cp R tracks the ring gain over temperature | clean-clone run, commit 9b35e4d | tt 65 mV, ss 107 mV, ff -16.4 mV |
| 2 | Emulation only, not built in the RTL: the band search keeps the band where it stops (the first, slowest first, whose count at the middle tap reaches the 64-count target, else band 0), in place of the visited band whose count lies nearest the target, so that every lock point sits at or below V_MID and the hot drift has the upper half of the window | the model (`pllmodel.report.evaluate`) with a scratch copy of `calibration.emulate`, on the block tables that `make cases` made at commit `967aaa3` | tt 84.3 mV, ss 64.4 mV, ff 62.4 mV; lock_window 129.9, 64.4 and 152.5 mV; no failed calibration at any N or in either temperature direction; bandwidth 2.39 to 2.64 MHz, margin 63.7 degrees or more |

Attempt 2 meets the row in the model at every corner. It moves the N = 20 calibration at tt from
band 1, code 21 to band 0, code 16 (ss and ff keep band 0, code 21 and band 2, code 19), so the
loop bench's tt runs would change. The rule has not been built in the sequencer or the
emulation, and the logic, loop and crossing runs have not been made with it.
