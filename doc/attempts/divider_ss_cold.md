# divider_every_ratio at ss and -40 C

Limit: no value of M from 5 to 10 whose divider ratio differs from 2M at 1.6 GHz, here at the
crossing of process ss with -40 C (1.71 V). Every run is on the schematic.

| Attempt | What was changed | Run | Figure |
|---|---|---|---|
| 0 | Nothing (the failure reproduced) | `signoff sim signoff/pll.toml divider_ratio --corner ss --at temp=-40 --out build/signoff/div_cold` | ratio_errors = 6, every n_m printed as 1 (FB had no edge) |
| 1 | Low-side keepers MFxKN and MFTKN lengthened from L 0.5 to 1.0, still on q and tc | `ngspice -b run.sp` in a scratch copy of attempt 0's run folder, with the counter edited in its cells file | ratio_errors = 3 (n_m8, n_m9 and n_m10 gave 12, 14 and 16) |
| 2 | MFxKN and MFTKN back at L 0.5, their drains moved from q and tc to fn and fnt, below the stage-3 NMOS | as attempt 1 | ratio_errors = 0 |
| 2, schematic | The same change in the counter's schematic, netlisted by `make build/xschem/divcnt.spice` | `signoff sim signoff/pll.toml divider_ratio --corner ss --at temp=-40 --out build/signoff/div_cold_fix` | ratio_errors = 0, every n_m exactly 2M |

Attempt 2 was kept. It also gave ratio_errors = 0 at ff, 125 C and 1.71 V
(`--corner ff --at temp=125 --at vdd=1.71 --out build/signoff/div_ffhot_fix`) and at tt, ss and
ff (`--corner tt`, `--corner ss` and `--corner ff`, with `--out build/signoff/div_tt_fix`,
`div_ss_fix` and `div_ff_fix`). The cause and the fix are in the note "divcnt: stuck at ss and
-40 C".
