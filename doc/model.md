# Phase-domain model

The model is not built yet. It will read the ring gain per band, the pump currents per direction,
the filter values and the regulator response from block simulations at the same corner, and
predict bandwidth, phase margin, lock time and jitter for every N from 10 to 20 after an emulated
calibration. The loop constants come from `design/constants.tsv` through the generated module
`model/pllmodel/constants.py`.

Rules the model bench must keep:

- The emulated calibration uses the tap and step voltages measured on the transistor preset and
  bias at the corner, sourced and sunk, not the intended step.
- Calibration at one temperature end is followed by a run at the other with the code and band
  held, judged by the same bandwidth, phase margin and control-window limits.
- Random jitter is an estimate from the pump's `.noise` and the ring's impulse sensitivity
  function, and is reported as such.
