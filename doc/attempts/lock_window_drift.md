# lock_window_drift

Limit: calibrated at one end of the temperature range and run at the other, every lock voltage
stays inside the control window.

| Attempt | What was changed | Run | Figure |
|---|---|---|---|
| 1 | Pump reference blended so that I_cp R tracks the ring gain over temperature | clean-clone run, commit 9b35e4d | tt 65 mV, ss 107 mV, ff -16.4 mV |
