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
| divider_every_ratio | 0 | **6, missed** (0 after the counter's mend) | 0 |
| band_step_min | 10% or more | 22.7% | 15.4% |
| band_step_max | 28% or less | **32.2%, missed** | 19.0% |
| pump_balance | 19 ps or less | 11.1 ps | 5.5 ps |
| ring_settled | 0.1% or less | 0.067% | 0.056% |
| ring_time_step | 50 or more | 53.0 | 56.8 |

## Misses

- **Divider at ss and -40 C (mended).** With div2 and divcnt at ss and -40 C, every M from 5 to
  10 gave a ratio of 1. Scratch runs with a 1.41, 1.2 and 1.0 GHz input gave the same. A probe
  with M = 5 at 1.6 GHz showed div2 still halving the clock (84 output edges for 168 input edges)
  while the counter's output FB never rose above 0.18 V. The counter's low-side keepers won
  against the flops' pull-ups when cold. Their drains now go below the stage-3 NMOS, so they let
  go while an output is pulled up (note "divcnt: stuck at ss and -40 C", attempts record
  "divider_every_ratio at ss and -40 C"). The deck printed a ratio of 1 when FB had no edge at all.
  It now prints the FB edges of every M and counts an M without two edges as wrong, with no ratio.
  After the mend the divider_ratio bench alone was rerun at both crossings (`signoff sim
  signoff/pll.toml divider_ratio --corner ss --at temp=-40`, and `--corner ff --at temp=125 --at
  vdd=1.71`, schematic): no wrong ratio at either, every ratio exactly 2M. The case is now the row
  `divider_every_ratio_cold` of `signoff/pll.toml`, judged in CI at ss and -40 C. The other benches
  were not rerun with the new counter.
- **Band steps at ss and -40 C.** The largest step at V_MID is 32.2%, against the 28% that the
  band search was planned for (already listed as `ring-band-steps`).
- **Step ratio at ff with 1.71 V.** The preset step over I_LSB R moves 2.55% over temperature,
  against 2% (already listed as `step-ratio-ff-low-supply`).

The loop, model and logic benches were not run at the crossings.

## Run at c89f14d

`make crossings` ran again in a fresh clone at commit `c89f14d` (the symmetric PFD, the divider's
FBL copy, the pump bench at the calibrated codes with FB from the divider's output stage, and the
row `pump_source_lag`), started 23:48 UTC and done in 28 minutes of wall time and 84 CPU-minutes
beside other jobs. The four corners ran one after another; the logs are
`build/crossing_*.log` of that clone. PFD and pump extracted, every other block schematic.

| Row | Limit | ss, -40 C | ff, 125 C, 1.71 V | ss, passives low | ff, passives high |
|---|---|---|---|---|---|
| range_low | 500 MHz or less | 96.6 MHz | 258.5 MHz | 181.3 MHz | 170.7 MHz |
| range_high | 1000 MHz or more | 1412.8 MHz | 1399.9 MHz | 1219.6 MHz | 1665.3 MHz |
| band_overlap | 10% or more | 80.9% | 76.9% | 80.7% | 71.1% |
| spe_mismatch, worst of 10 samples | 80 ps or less | 41.0 ps | **4 of 10 samples gave no figure** | 41.5 ps | 31.9 ps |
| supply_step | 0.1% or less | 0.009% | 0.021% | 0.019% | 0.008% |
| preset_settled | 1 mV or less | 0.33 mV | 0.001 mV | 0.009 mV | 0.003 mV |
| pump_reference_track | 5% or less | 2.21% | 2.65% | 2.54% | 3.57% |
| pump_reference_step_ratio | 2% or less | 1.15% | **2.55%, missed** | **4.56%, missed** | 0.04% |
| outdrv_stop_high / _low | 4 or less | 2 / 1 | 2 / 1 | 2 / 1 | 2 / 1 |
| outdrv_no_runt | 0.5 or more | 0.98 | 0.97 | 0.96 | 1.00 |
| regulator_monotonic | 1 mV or less | 0 | 0 | 0 | 0 |
| regulator margins, ring on / off / precharge | 45 degrees or more | 57.2 / 51.1 / 50.7 | 57.5 / 53.3 / 55.3 | 52.8 / 49.5 / 50.4 | 60.1 / 52.5 / 52.7 |
| regulator_phase_3m25 | -5 degrees or better | -1.17 | -1.21 | -0.72 | -1.30 |
| divider_every_ratio (and the cold row) | 0 | 0 | 0 | 0 | 0 |
| band_step_min | 10% or more | 22.7% | 15.4% | 16.8% | 22.1% |
| band_step_max | 28% or less | **32.2%, missed** | 19.0% | 19.8% | 27.9% |
| pump_balance | 19 ps or less | 7.7 ps | 5.6 ps | 17.0 ps | 14.4 ps |
| pump_source_lag | 5 ps or less | **7.96 ps, missed** | 4.53 ps | 2.89 ps | 3.17 ps |
| ring_settled | 0.1% or less | 0.067% | 0.056% | 0.074% | 0.052% |
| ring_time_step | 50 or more | 53.0 | 56.8 | 56.5 | 54.3 |

Two misses are new. At ss and -40 C the pump's source nodes lag by 7.96 ps at the zero-charge
skew, against the 5 ps of `pump_source_lag` (`pump-source-lag-cold` in `signoff/pending`). At ff,
125 C and 1.71 V four of the ten mismatch samples found no zero-charge skew at 1.15 V: the pump
bench tells its corner by the supply, so at 1.71 V it takes the code and the FB stage delay of
ss (21 and 335 ps), and the skews it sweeps (-246 to -6 ps) miss the zero crossing of those
samples (`pump-bench-crossing-code` in `signoff/pending`). The step-ratio and band-step misses are
those of the earlier runs.

## Passives against transistors

`make crossings-passives` runs the same benches at two more corners, each with the passives at the
other end from the transistors: ss transistors with low resistors and capacitors (1.71 V, 125 C)
and ff transistors with high ones (1.89 V, -40 C). Run on 2026-12-21 at commit `4c3aaaf` (the
counter after its keeper mend), two `signoff sim` runs one after the other with two cores each;
the logs are `build/crossing_ss_passives_low.log` and `build/crossing_ff_passives_high.log`. The
PFD and pump are their extracted layouts, every other block its schematic. `signoff sim` also ran
the row `divider_every_ratio_cold` there, at -40 C.

| Row | Limit | ss transistors, low passives | ff transistors, high passives |
|---|---|---|---|
| range_low | 500 MHz or less | 181.3 MHz | 170.7 MHz |
| range_high | 1000 MHz or more | 1219.6 MHz | 1665.3 MHz |
| band_overlap | 10% or more | 80.7% | 71.1% |
| spe_mismatch, worst of 10 samples | 80 ps or less | 22.5 ps | 13.0 ps |
| supply_step | 0.1% or less | 0.019% | 0.008% |
| preset_settled | 1 mV or less | 0.009 mV | 0.003 mV |
| pump_reference_track | 5% or less | 2.54% | 3.57% |
| pump_reference_step_ratio | 2% or less | **4.56%, missed** | 0.04% |
| outdrv_stop_high / _low | 4 or less | 2 / 1 | 2 / 1 |
| outdrv_no_runt | 0.5 or more | 0.96 | 1.00 |
| regulator_monotonic | 1 mV or less | 0 | 0 |
| regulator margins, ring on / off / precharge | 45 degrees or more | 52.8 / 49.5 / 50.4 | 60.1 / 52.5 / 52.7 |
| regulator_phase_3m25 | -5 degrees or better | -0.72 | -1.30 |
| divider_every_ratio | 0 | 0 | 0 |
| divider_every_ratio_cold (at -40 C) | 0 | 0 | 0 |
| band_step_min | 10% or more | 16.8% | 22.1% |
| band_step_max | 28% or less | 19.8% | 27.9% |
| pump_balance | 19 ps or less | 11.5 ps | 5.8 ps |
| ring_settled | 0.1% or less | 0.074% | 0.052% |
| ring_time_step | 50 or more | 56.5 | 54.3 |

One row misses. With ss transistors and low passives the preset step over I_LSB R falls from
2.879 at 27 C to 2.748 at 125 C (2.932 at -40 C), a drift of 4.56% against 2%: the step grows
from 33.0 to 40.3 mV while I_LSB R grows from 0.1834 to 0.2343 V. With high passives and ff
transistors the ratio holds within 0.05%. The cause has not been looked into, and the case stands
in `signoff/pending` (`step-ratio-passives-low`). The largest band step with ff transistors and
high passives, 27.9%, is within 0.2% of its limit.
