# lock_window_drift

Limit: calibrated at one end of the temperature range and run at the other, every lock voltage
stays inside the control window.

| Attempt | What was changed | Run | Figure |
|---|---|---|---|
| 1 | Pump reference blended so that I_cp R tracks the ring gain over temperature | clean-clone run, commit 9b35e4d | tt 65 mV, ss 107 mV, ff -16.4 mV |
| 2 | Emulation only, not built in the RTL: the band search keeps the band where it stops (the first, slowest first, whose count at the middle tap reaches the 64-count target, else band 0), in place of the visited band whose count lies nearest the target, so that every lock point sits at or below V_MID and the hot drift has the upper half of the window | the model (`pllmodel.report.evaluate`) with a scratch copy of `calibration.emulate`, on the block tables that `make cases` made at commit `967aaa3` | tt 84.3 mV, ss 64.4 mV, ff 62.4 mV; lock_window 129.9, 64.4 and 152.5 mV; no failed calibration at any N or in either temperature direction; bandwidth 2.39 to 2.64 MHz, margin 63.7 degrees or more |
| 3 | The rule of attempt 2 built in the sequencer (`pll_sequencer`, BandCheck keeps the band and count where the search stops) and in `calibration.emulate`, with the unit tests and the logic and model docs changed to match | model bench on the committed block tables (`PYTHONPATH=model python3 -m pllmodel.bench tests/cases/blocks_CORNER.json`, tables of `bca318b`); logic bench (`signoff sim signoff/pll.toml logic`); loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`, extracted front end), all on commit `94d4f2e` with the change uncommitted | tt 84.3 mV, ss 64.4 mV, ff 62.4 mV; lock_window 129.9, 64.4 and 152.5 mV; no failed calibration; logic bench 0 failures in 29 cases; loop at tt locked with band 0, code 16, static phase error 6.11 ps, spur -41.7 dBc, 4.99 mW |

Attempt 2 met the row in the model at every corner. It moves the N = 20 calibration at tt from
band 1, code 21 to band 0, code 16 (ss and ff keep band 0, code 21 and band 2, code 19), so the
loop bench's tt runs change.

Attempt 3 builds the rule. The sequencer and the emulation now agree on every case of the logic
bench, and several of those cases are ones where the two rules differ (tt at N = 16 and 20, ss at
N = 14, ff at N = 16 and 18 on the committed tables). The model bench gives these figures from
the committed block tables (model, extracted front end):

| Figure | tt | ss | ff |
|---|---|---|---|
| `window_margin_drift_mv` | 84.3 | 64.4 | 62.4 |
| `window_margin_mv` | 129.9 | 64.4 | 152.5 |
| `failed_calibrations`, `failed_calibrations_drift` | 0, 0 | 0, 0 | 0, 0 |
| `bw_min_mhz`, `bw_max_mhz` | 2.40, 2.57 | 2.39, 2.64 | 2.43, 2.54 |
| `bw_min_drift_mhz`, `bw_max_drift_mhz` | 2.32, 2.74 | 2.06, 2.95 | 2.33, 2.68 |
| `pm_min_deg`, `pm_min_drift_deg` | 65.2, 64.5 | 63.7, 62.2 | 65.0, 64.6 |
| `code_min`, `code_max` | 15, 18 | 13, 21 | 17, 19 |
| `jitter_ps` | 7.29 | 9.83 | 6.10 |
| `lock_time_us` | 0.62 | 0.60 | 0.60 |
| N = 20 band, code | 0, 16 | 0, 21 | 2, 19 |

The lower lock points cost some jitter. Every N whose band changes now locks on the faster band,
where the ring's gain is higher, and the worst N moves to one of them (tt at N = 16 goes from
1342 to 1661 MHz/V and from 6.18 to 7.29 ps). With the old rule the same tables give a worst
jitter of 7.14, 9.64 and 5.78 ps. The ss figure was already above the 9 ps stretch goal and is
now 0.19 ps further from it. The specification's 12 ps holds at every corner.

The loop bench at tt (PFD and pump extracted, the other blocks on schematics) calibrated band 0
with code 16 at N = 20, with the lock voltage at 0.8848 V, 1932.1 MHz/V and tap 1 at 0.8995 V.

| Figure | tt | Run |
|---|---|---|
| locked | 1 | both |
| spe_ps | 6.106 (signed -6.106) | settling |
| lock after closing | 4.36 us (other side 4.70 us) | settling |
| spur_dbc | -41.74 | transistor |
| power_mw | 4.991 | transistor |
| step_error_pct | 48.92 | settling against the model |
| spe_side_difference_ps | 0.061 | both settling runs |
| skew at the first and last of the ten cycles | 43.0 and 18.5 ps | transistor |

Every loop row at tt is met except model_agreement, which was already open and now misses by more
(48.9% of the step against 20%, after 40.1% at tt with band 1, code 21 in the clean-clone run at
`2c96da3`). The static phase error is 6.1 ps, where the earlier band 1 runs in "Loop bench runs"
gave 0.51 and 0.62 ps, and it stays far inside the specification's 50 ps. The whole bench took
32.5 minutes beside a CI run on six cores.

The ss and ff loop runs keep their N = 20 band and code, so they were not repeated. The crossing
runs (`make crossings`) and the transistor lock runs (`make lock-whole`, `make lock-cosim`) have
not been made with the new rule.
