# Reference gaps in the calibration counts

The sequencer times each count in REF cycles and reads the FB edge counter at its start and end.
When the reference stops for a few cycles during a count, the sequencer's timer stops with it,
but the ring keeps running and the counter keeps counting FB. The count then comes out high by
about the FB cycles that the gap held. The watchdog flags a lost reference only after 16 FB
cycles, so a shorter gap went through with nothing flagged.

We ran the gap cases of the logic bench at N = 20 on the tt table against the RTL before the fix
(`python3 tests/logic/run_bench.py build/logic_pre --only 'reference_gap|restart_in_precharge|divider_'`
at commit `b644319`). The emulation gives band 0 and code 16.

| Case | Gap | Band | Code | STATUS |
|---|---|---|---|---|
| `reference_gap_band_count` | 8 missing REF edges in band 1's count | 1 | 19 | 0x03 |
| `reference_gap_sourced_count` | 8 in the sourced gain count | 0 | 13 | 0x03 |
| `reference_gap_sunk_count` | 12 in the sunk gain count | 0 | 26 | 0x03 |
| `reference_gap_sunk_count_end` | 5, ending three cycles before the sunk count ends | 0 | 19 | 0x03 |

Every case then locked at the wrong band or code, with lock and done in STATUS and no
reference-lost flag.

The new module `pll_gap_detect` counts FB cycles without a REF edge, using the watchdog's
synchronised REF count, and raises a sticky flag after five in a row, one more than FB can run
between two REF edges at its fastest. The flag crosses to REF with an acknowledge. On the flag's
rising edge during a count, or in the 8 cycles after one, the sequencer goes back to that count's
settle step and counts again, and it sets STATUS reference lost. The design, and the short gaps
that it still misses, are in "Start-up logic and registers" (section Reference gaps during
calibration).

After the fix (`make logic` at commit `ca52d0d`) the bench ran 36 cases with no failed check,
`watchdog_failures` 0 and `reset_unknown` 0. Each gap case repeated exactly one count, ended at
band 0 and code 16 and set reference lost. In `reference_gap_sunk_count_end` the flag reached the
sequencer during the code step, which went back to the sunk count. The logic bench on a copy of the
same tree with `watchdog-wrong-clock.patch` applied gave 26 failed checks, 10 of them in the
reference-lost cases, and the gap cases failed as before the fix, because the gap detector reads
the watchdog's count.

The flag and its acknowledge are constrained in the SDC like the watchdog's flag. `make flow` and
`signoff sim signoff/pll.toml flow` at commit `850da3d` met every flow row, with 0.676 ns of setup
slack and 0.234 ns of hold slack at the slow corner, 1.820 and 0.104 ns at the fast corner, no
route violation and 2671 cells.
