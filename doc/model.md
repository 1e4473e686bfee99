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

## Block table

The model bench measures the blocks at its corner and writes them to `blocks.json` in its run
folder. The model, the logic bench's plant and the loop bench's behavioural oscillator all read
this table. Units are SI (V, A, Hz, F, ohm, s, C). Fields may be added, never renamed.

| Key | Contents | Measured by |
|---|---|---|
| `corner`, `temp_c`, `vdd_v` | the corner's name, temperature and supply | |
| `ring.vctrl_v` | control voltages of the table, 0.75 to 1.15 V, ascending | |
| `ring.freq_hz` | one list a band (0 to 7), the output frequency at each `ring.vctrl_v`, before the divide-by-two | bias, ldo, ring and lvshift, vctrl held, settled |
| `regulator.freq_hz`, `.gain`, `.phase_deg` | small-signal vctrl to vreg response, magnitude in V/V and phase, ring running (or its equivalent load) at V_MID | ldo |
| `pump.vout_v` | pump output voltages, 0.75, 0.95 and 1.15 V | |
| `pump.code` | codes measured, ascending | |
| `pump.up_a`, `pump.down_a` | one list a code, the current magnitude at each `pump.vout_v` | bias and cp, input held |
| `filter.r_ohm`, `.c1_f`, `.c2_f` | filter values at the corner; `c2_f` counts the vctrl node's own capacitance | lpf with its neighbours |
| `preset.tap_v` | vctrl at each of the five taps, no step | bias, preset, lpf, ldo |
| `preset.source_v`, `preset.sink_v` | vctrl at each tap with the step current sourced, and sunk | same |
| `latency_s` | delay from a ring edge to the pump's output current (divider, PFD, pump) | divider, pfd, cp |
| `isf.band`, `.vctrl_v`, `.freq_hz` | where the impulse sensitivity function was taken | |
| `isf.phase`, `.gamma`, `.q_max_c` | kick phase as a fraction of the period, the normalised ISF there, the charge swing it is normalised by | ring, charge kicks in one transient |
| `noise.freq_hz` | offsets of the noise lists | |
| `noise.pump_a2_per_hz`, `.pump_code`, `.on_time_s` | output current noise with both sources on at V_MID, its code, and how long a reference cycle both conduct when locked | `.noise` on cp |
| `noise.resistor_v2_per_hz` | filter resistor noise | `.noise` on lpf |
| `noise.regulator_v2_per_hz` | vreg noise with vctrl held quiet | `.noise` on ldo |
| `noise.ring_a2_per_hz` | drain current noise of one ring node at its switching point | `.noise` on a ring stage |
| `area_um2` | active area of the analog blocks | sum over the netlist's devices |
| `other_temp` | `temp_c` and the `ring`, `pump`, `filter` and `preset` tables again at the other end of the temperature range | same decks |
