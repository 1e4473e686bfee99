# Phase-domain model

The model is a linear picture of the locked loop, one lock point at a time, in continuous time
for the bandwidth, margin and noise and sampled once a reference period for steps. It reads a block table that the model bench measured on the transistor blocks at one corner, runs the
logic's calibration on that table for every N from 10 to 20, and then works out the loop's
bandwidth, phase margin, lock time and random jitter at each lock point. The bandwidth, margin and
jitter rows of the specification are judged on these figures, so every figure printed by the
model bench comes from the model fed with schematic-level block simulations.

The model is the Python package `model/pllmodel`, written with NumPy and SciPy:

| Module | Contents |
|---|---|
| `table` | reading and checking a block table, the lock point, the pump current |
| `regulator` | the regulator's measured response and its rational fit |
| `loop` | Z(s), G(s), bandwidth, phase margin |
| `noise`, `isf` | output phase noise of each source, the ring's ISF, integrated jitter |
| `step` | the sampled loop in the time domain: step prediction and lock time |
| `report`, `bench` | every N after calibration, the temperature cases, and the command |
| `api` | one corner at one N: calibration, loop figures and jitter, for chip integration |

The model bench runs `python3 -m pllmodel.bench blocks.json` after its measurements. The same
command can be run by hand on any block table, for example on the synthetic one:

```
PYTHONPATH=model python3 -m pllmodel.bench tests/cases/blocks_synthetic.json
```

It prints one figure a line as `name = value`, and exits with 1 (and prints no figure) when the
table is missing, garbled or cannot give a figure.

## Using the model from Python

`model/` is also an installable package, so a chip integrator can ask the model about one corner
without the benches. `python3 -m pip install ./model` installs `pllmodel` with NumPy 2.0 and SciPy
1.13 or later, and `./model[plots]` adds matplotlib for the plots. Inside the repository
`PYTHONPATH=model` does the same without installing.

`pllmodel.api` takes a corner's block table (a dict, or the path of a `blocks.json`) and N, and
answers one question a function. Each runs the emulated calibration first, so its figures are the
model bench's for the same table and N.

| Function | Returns |
|---|---|
| `calibration(blocks, N)` | band, code, and whether the calibration failed or clamped the code |
| `bandwidth(blocks, N)` | unity-gain frequency of G, Hz |
| `phase_margin(blocks, N)` | phase margin, degrees |
| `lock_time(blocks, N)` | linear settling after closing, s |
| `jitter(blocks, N)` | integrated random jitter, an estimate, with each source's rms jitter and share of the power |
| `summary(blocks, N)` | all of the above with the lock point, as a dataclass (`as_dict()` for JSON) |

An odd N or one outside 10 to 20, and a missing or garbled table, raise `BlockError` (a
`ValueError`). A question that a failed calibration leaves without an answer raises
`CalibrationFailed`, while `summary` returns the failed calibration with the loop fields set to
None. For example, on the tt block table in `tests/cases/blocks_tt.json`:

```python
from pllmodel import api

figures = api.summary("tests/cases/blocks_tt.json", 20)
print(figures.calibration)
print(f"{figures.bandwidth_hz / 1e6:.2f} MHz, {figures.phase_margin_deg:.1f} degrees, "
      f"lock {figures.lock_time_s * 1e6:.2f} us, jitter {figures.jitter.total_s * 1e12:.2f} ps")
for name, share in figures.jitter.shares.items():
    print(f"  {name}: {figures.jitter.sources_s[name] * 1e12:.2f} ps, {share:.0%}")
```

```
Calibration(ratio=20, band=0, code=16, failed=False, clamped=False)
2.51 MHz, 65.4 degrees, lock 0.60 us, jitter 6.89 ps
  ring: 2.17 ps, 10%
  regulator: 4.64 ps, 45%
  resistor: 3.93 ps, 33%
  pump: 2.13 ps, 10%
  reference: 0.50 ps, 1%
  divider: 1.00 ps, 2%
```

These are the model's figures from that committed table, which `make cases` copied from the
model bench at tt with the extracted front end and which was last made at commit `c89f14d`.
The lock time is the linear loop's settling only. The logic declares lock no sooner than four
256-cycle windows after closing (see "Start-up and mode timing").

## Loop equations

Skew e is the time of the feedback edge minus that of the reference edge at the PFD, so a positive
skew means that the feedback edge is late. This is the sign that the loop bench's measurements use.

The lock point of band b at ratio N is where the band's ring frequency equals N f_ref. The table
gives the ring frequency at a few control voltages, and the model joins them with a monotone cubic
(PCHIP). The lock voltage v_lock is the root of f_b(v) = N f_ref, and Kvco = df_b/dv there, in Hz
per volt of vctrl. Because the ring table is measured through the regulator, Kvco holds the
regulator's DC gain. A lock point beyond the table's ends is found on the end segment's straight
line, so that it still gets a voltage and the window margin goes negative.

The pump current is Icp = I(code, v_lock), the mean of the up and down magnitudes. The table is
interpolated linearly in output voltage and then linearly in code between measured codes, and a
code beyond the measured ones is scaled in proportion from the nearest.

The filter is R in series with C1, in parallel with C2, where C2 includes the vctrl node's own
capacitance:

    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

The regulator's response H_reg(s) is the measured vctrl-to-vreg response divided by its DC gain
(the gain at the table's lowest frequency). Inside the measured band it is interpolated in
log-magnitude and in phase against log-frequency. Outside the band, and for the time-domain model,
a rational fit N(s)/D(s) with H_reg(0) = 1 is used, found by Sanathanan-Koerner iteration at the
lowest order (up to 4/4) whose largest error is below 1% of the DC gain. The bench prints that
error as `regulator_fit_error_pct`.

The PFD samples the phase once a reference period, which we take as a delay of half a period, and
the divider, PFD and pump add their latency (`latency_s`). The open-loop gain is then

    G(s) = Icp / (2 pi) Z(s) 2 pi Kvco H_reg(s) exp(-s (T_ref / 2 + latency)) / (N s)

The bandwidth is the lowest frequency at which |G| = 1, searched up to f_ref / 2. The phase margin
is 180 degrees plus the phase of G, with the phase built from its parts so that it never wraps,
and taken at the worst of the crossings when a regulator peak makes |G| cross 1 more than once.
Because the phase of G does not depend on Icp, Kvco or N, the bench also prints the margin that a
loop trimmed to the bandwidth's upper limit (3.25 MHz) would have, which is the case that sets the
filter's C1/C2.

| Symbol | Meaning | Block table | Measured by |
|---|---|---|---|
| f_b(v) | ring output frequency of band b | `ring.freq_hz` | ring, regulator, level shifter, settled at each vctrl |
| Icp | pump current at the code and v_lock | `pump.up_a`, `pump.down_a` | bias and pump, input held |
| R, C1, C2 | filter | `filter.*` | filter with its neighbours |
| H_reg | vctrl to vreg | `regulator.*` | regulator AC, ring load on vreg |
| latency | ring edge to pump current | `latency_s` | divider, PFD and pump transient |

## Calibration and the worst N

For each N the model calls the logic's calibration emulation (`pllmodel.calibration.emulate`) on
the same table. It returns the band and code that the logic would leave, or a failed calibration,
or a clamped code. A failed N gets no loop figures and is counted in `failed_calibrations`. A
clamped code is counted in `clamped_codes` and the loop is still worked out with it. The rows use
the smallest and largest bandwidth, the smallest margin and the largest jitter over every N that
calibrated.

## Temperature cases

When the table has `other_temp`, the model calibrates on the corner's tables and runs the loop on
the other temperature's tables with band and code held, and then the other way round. The
regulator, latency and noise are taken from the corner in both cases. The bench prints the
smallest and largest bandwidth, the smallest margin and the smallest window margin over both
directions and every N. The window margin is the distance of the lock voltage from the nearer edge
of the control window (0.75 to 1.15 V), negative outside it.

## Lock time and the step prediction

In the time domain the model follows the loop as the PFD sees it, sampled once a reference
period, because a continuous loop with the half-period delay follows a sampled loop's step less
closely (see the note "Model step prediction off by 10%"). The state is the skew e, the voltages on C1 and C2
and the states of the regulator's rational fit. Between reference edges the loop runs open:

    C1 dv1/dt = (v2 - v1) / R
    C2 dv2/dt = -(v2 - v1) / R
    de/dt = -Kvco y / (N f_ref)

with y the regulator's output referred to vctrl. At each reference edge the PFD samples the skew
e_k, and the pump's charge Icp e_k lands on vctrl as an impulse one latency later. The pulse's own
width is left out. Between events the state moves by the matrix exponential, so the answer is
exact for this linear sampled loop at any time asked for.

`predict_phase_error(blocks, ratio, band, code, times_s, phase0_s, vc1_offset_v)` starts this loop
at closing (t = 0) with skew phase0_s, with C1 and vctrl vc1_offset_v above the lock voltage, and
with the regulator settled there. The reference edges fall at the first of times_s and then every
T_ref, so a list of the run's reference edges after closing needs no more (an optional
`first_edge_s` sets it otherwise). The loop bench compares the prediction with its settling run,
and `step_error_pct(predicted, measured, step)` gives the largest difference as a share of the
step, which the model-agreement row limits to 20%.

The lock time is the time after closing from which the skew at every reference edge stays within
the lock rule's 100 ps, from a 2 ns skew with C1 and vctrl at the lock voltage and the first edge at
closing. It covers the linear settling only, so it is shorter than the loop bench's lock, which
also waits for two 50-cycle means to agree within 2 ps.

## Random jitter

The jitter is an estimate. No simulator run gives it, because ngspice has no periodic noise
analysis. Every source below is a small-signal noise density from `.noise` at one bias point, or
the ring's ISF, and is shaped by the loop at each lock point. The output phase noise S_phi(f), one
sided in rad^2/Hz, is integrated from 10 kHz to 25 MHz, and the jitter is
sqrt(integral) / (2 pi N f_ref). Sources add in power.

| Source | S_phi(f) at the output | Table |
|---|---|---|
| ring | 2 L(f) (N f_ref / f_isf)^2 \|1 / (1 + G)\|^2 | `isf.*`, `noise.ring_a2_per_hz` |
| regulator | S_vreg (Kvco / A_reg)^2 / f^2 \|1 / (1 + G)\|^2 | `noise.regulator_v2_per_hz` |
| filter resistor | S_vR \|Z_C2 / (R + Z_C1 + Z_C2)\|^2 Kvco^2 \|H_reg\|^2 / f^2 \|1 / (1 + G)\|^2 | `noise.resistor_v2_per_hz` |
| pump | S_i (code / code_noise) (t_on f_ref) (2 pi N / Icp)^2 \|G / (1 + G)\|^2 | `noise.pump_*`, `noise.on_time_s` |
| reference | 0.5 ps, a budget line | |
| divider and PFD | 1 ps, a budget line | |

The ring's free-running phase noise follows Hajimiri and Lee, with the three ring nodes each
carrying the measured drain current noise:

    L(f) = 3 Gamma_rms^2 (i_n^2 / df) / (2 q_max^2 (2 pi f)^2)

Gamma_rms is the rms of the ISF over one period, with the kicks joined by straight lines. The ISF
is taken at one band and control voltage (`isf.freq_hz`), and we scale L by the square of the
frequency ratio to each lock point, which holds when a band changes only the node capacitance.
A_reg is the regulator's DC gain, so Kvco / A_reg is the ring's gain from vreg. The pump conducts
noise only while both sources are on, so its density is scaled by that share of the reference
period, and by the code over the code at which it was measured.

The bench prints the total as `jitter_ps` and each source as `jitter_ring_ps`,
`jitter_regulator_ps`, `jitter_resistor_ps`, `jitter_pump_ps`, `jitter_reference_ps` and
`jitter_divider_ps`, all at the N with the largest total (`jitter_worst_n`).

## Printed figures

| Figure | Meaning |
|---|---|
| `bw_min_mhz`, `bw_max_mhz` | smallest and largest bandwidth over the calibrated N |
| `pm_min_deg` | smallest phase margin over the calibrated N |
| `jitter_ps` | largest integrated random jitter over N, an estimate |
| `lock_time_us` | longest lock time over N, sampled linear model, left out when a loop never settles |
| `unsettled_ratios` | values of N whose loop is unstable or still outside 100 ps after 20 us |
| `window_margin_mv` | smallest distance of a lock voltage from the window's edges |
| `pm_at_bw_limit_deg` | phase margin of a loop that crosses at 3.25 MHz, the bandwidth's upper limit |
| `area_um2` | the block table's active area, passed through |
| `failed_calibrations`, `clamped_codes` | counts over N |
| `code_min`, `code_max` | the range of calibrated codes over N |
| `failed_nN`, `band_nN`, `code_nN` | the calibration at each N |
| `vlock_nN_v`, `kvco_nN_mhz_per_v`, `icp_nN_ua`, `bw_nN_mhz`, `pm_nN_deg`, `jitter_nN_ps` | the lock point and loop at each N |
| `bw_min_drift_mhz`, `bw_max_drift_mhz`, `pm_min_drift_deg`, `window_margin_drift_mv` | the temperature cases, both directions |
| `failed_calibrations_drift`, `other_temp_c` | the same cases' failed calibrations and the other temperature |

## Limits of the model

- It is linear about the lock point. It does not model cycle slips, the PFD's dead zone or reset
  pulse, the pump's charge sharing, or the ring gain changing during a large step. A start more
  than a few nanoseconds or tens of millivolts from lock is outside it.
- In G(s) sampling is taken as a half-period delay, which costs 9 degrees at a 2.5 MHz crossover.
  The loop's sampled nature beyond that delay is left out, which is fair while the bandwidth stays
  near f_ref / 20.
- The time-domain model is sampled, so it has no half-period delay, and it takes each pump pulse
  as an impulse. A skew of a few nanoseconds against the filter's 8 ns pole makes that impulse
  noticeably wide.
- Kvco is the slope of a cubic through the ring table, so its accuracy follows the table's spacing.
  The pump's up and down currents are averaged, and their mismatch is not in the loop figures.
- The ring's 1/f noise is weighted by Gamma_rms, not Gamma_dc, so the 1/f^3 region is an upper
  bound. The ISF and device noise are taken at one bias point and scaled by frequency only.
- The reference and the divider with the PFD are budget lines, not simulated.
- The regulator's output noise, latency and response are taken at the corner's temperature in the
  temperature cases, because the block table measures them there only.

## Tests

The tests in `tests/test_model_*.py` check the model against answers known in closed form: the
bandwidth and margin of a second-order loop and of the third-order loop at its best crossover, a
delay's phase at the crossover, a regulator pole and a resonance, the power-law integrals of flat,
1/f and 1/f^2 densities, Gamma_rms of a sine and of a triangle, Hajimiri and Lee's formula at one
offset, and the phase and frequency steps of a second-order loop. The sampled loop is checked
against a recurrence written out in the test, with and without latency, and against the continuous
second-order loop when sampled finely. Missing or garbled tables, ISFs and step inputs must fail.

`tests/test_api.py` works the synthetic table's calibration at N = 20 out step by step (band 1, tap 1,
code 16) and checks that |G| is 1 at the bandwidth that `api` gives, with G written out for that
table. It holds every function to `report` at every N of the synthetic and tt tables, and checks
that a wrong N, a missing or garbled table and a failed calibration raise.

`tests/cases/blocks_synthetic.json` is a block table of round numbers, written by
`tests/cases/make_blocks_synthetic.py`. Every band spans 0.6 to 1.4 times a round V_MID frequency
across the window (1400, 1150, 950, 800, 650, 550, 450 and 370 MHz). At N = 20 the search stops
at band 1, which locks at 0.88478 V with a Kvco of exactly 2.3 GHz/V, although band 2 counts
nearer the target. The pump's up and down currents are code times 1 uA,
2% apart either way, and the regulator is a gain of 1.2 with one pole at 60 MHz. The other
temperature has a ring 0.92 times slower, a pump 0.7 times weaker and R of 11.8 kohm.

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
| `filter.r_ohm`, `.c1_f`, `.c2_f` | filter values at the corner; `c2_f` counts the vctrl node's own capacitance | lpf with its neighbours, fitted to the vctrl node's AC admittance at 1 MHz and 1 GHz |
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
| `ring.drift_pct`, `.vreg_v`, `.load_a` | per band and `ring.vctrl_v`: the frequency's change between the last two windows of the hold, the mean vreg, and the mean current that ring and level shifter draw from vreg | same run as `ring.freq_hz` |
| `regulator.band`, `.vctrl_v` | the ring point whose average load (vreg over `load_a` in parallel with `load_a` / (2 f vreg)) stands in for the ring | |
| `latency_divider_s`, `latency_pump_s` | the two parts of `latency_s`: ring edge to feedback edge, and feedback edge to half the down current | same run as `latency_s` |
| `isf.q_kick_c`, `.node_c_f` | charge of each kick, and the kicked node's capacitance (ring stopped, AC admittance at 100 MHz) | |
| `noise.ring_bias_v` | the three ring nodes at the switching point where `ring_a2_per_hz` was taken | |
| `ring.drift_pct`, `.vreg_v`, `.load_a` | per band and voltage: the frequency's drift between the last two windows, vreg, and the load on vreg (ring and the level shifter's vreg side) | same as `ring.freq_hz` |
| `regulator.band`, `.vctrl_v` | the ring point whose average load sits on vreg in the response run | |
| `latency_divider_s`, `latency_pump_s` | the divider's and the PFD with pump's parts of `latency_s` | divider, pfd, cp |
| `isf.q_kick_c`, `.node_c_f` | the charge of each kick and the kicked node's capacitance | ring |
| `noise.ring_bias_v` | the three ring node voltages held in the ring's noise run | ring at its switching point |
| `source` | what wrote the table, when it is not the model bench | |

The model reads these fields with a few rules of its own, and fails the table when one is broken:

- `noise.freq_hz` must span 10 kHz to 25 MHz, because the densities are never extrapolated.
- `noise.resistor_v2_per_hz` is the resistor's series noise voltage, which is its short-circuit
  current density times R^2. A density below half of 4kTR at `temp_c` fails, because it is most
  likely a current density written in the voltage's place.
- `isf.phase` lies in [0, 1) with no phase repeated, and needs four or more kicks.
- Each band's frequencies must rise with `ring.vctrl_v`.
- `filter.c2_f` may be zero, and every other value is positive.
