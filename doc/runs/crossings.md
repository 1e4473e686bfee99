# Crossings

The short benches at the two temperature crossings, outside CI (`make crossings`): ss at -40 C
(1.71 V) and ff at 125 C with 1.71 V. The PFD and pump are their extracted layouts, every other
block its schematic. Run on 2026-12-21 at commit `a4132b3`, two `signoff sim` runs side by side
with three cores each; the logs are `build/crossing_ss_cold.log` and `build/crossing_ff_hot.log`.

| Row | Limit | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|---|
| range_low | 500 MHz or less | 96.6 MHz | 258.5 MHz |
| range_high | 1000 MHz or more | 1412.8 MHz | 1399.9 MHz |
| band_overlap | 10% or more | 80.9% | 76.9% |
| spe_mismatch, worst of 10 samples | 80 ps or less | 22.5 ps | 13.6 ps |
| supply_step | 0.1% or less | 0.009% | 0.021% |
| preset_settled | 1 mV or less | 0.33 mV | 0.001 mV |
| pump_reference_track | 5% or less | 2.21% | 2.65% |
| pump_reference_step_ratio | 2% or less | 1.15% | **2.55%, missed** |
| outdrv_stop_high / _low | 4 or less | 2 / 1 | 2 / 1 |
| outdrv_no_runt | 0.5 or more | 0.98 | 0.97 |
| regulator_monotonic | 1 mV or less | 0 | 0 |
| regulator margins, ring on / off / precharge | 45 degrees or more | 57.2 / 51.1 / 50.7 | 57.5 / 53.3 / 55.3 |
| regulator_phase_3m25 | -5 degrees or better | -1.17 | -1.21 |
| divider_every_ratio | 0 | **6, missed** | 0 |
| band_step_min | 10% or more | 22.7% | 15.4% |
| band_step_max | 28% or less | **32.2%, missed** | 19.0% |
| pump_balance | 19 ps or less | 11.1 ps | 5.5 ps |
| ring_settled | 0.1% or less | 0.067% | 0.056% |
| ring_time_step | 50 or more | 53.0 | 56.8 |

## Misses

- **Divider at ss and -40 C.** With div2 and divcnt at ss and -40 C, every M from 5 to 10 gives
  a ratio of 1: the feedback output toggles once for each input cycle. Scratch runs of the same
  deck with a 1.41 GHz, 1.2 GHz and 1.0 GHz input gave the same result, so the divider does not
  divide there at any frequency that the loop uses (band 0 reaches 1413 MHz at the window top
  there). A probe of the same deck with M = 5 (scratch, 1.6 GHz) shows where: div2 still halves
  the clock (84 output edges for 168 input edges), but the counter's output FB never rises above
  0.18 V, so divcnt is stuck. The ratio of 1 is what the deck's arithmetic gives when FB has no
  edge at all; it still counts as a wrong ratio, but the deck should say that FB has no edges
  instead of printing a ratio. Both stand in `signoff/pending` (`divider-ss-cold`,
  `divider-ratio-no-edges`).
- **Band steps at ss and -40 C.** The largest step at V_MID is 32.2%, against the 28% that the
  band search was planned for (already listed as `ring-band-steps`).
- **Step ratio at ff with 1.71 V.** The preset step over I_LSB R moves 2.55% over temperature,
  against 2% (already listed as `step-ratio-ff-low-supply`).

The loop, model and logic benches were not run at the crossings.
