# Divider at the ring's top frequency

Band 0 reaches 1835 MHz at ff at the top of the control window (ring bench, clean-clone run at
c89f14d), above the 1.6 GHz at which `divider_every_ratio` runs. The same bench was run with its
input at 1.95 GHz, 6% above that, on the tree of commit 1af6aac (schematic of the kit inverter,
div2 and divcnt, FB loaded as in the core), one after another from 23:25 UTC:

| Command | Corner | Ratio errors, M = 5 to 10 |
|---|---|---|
| `signoff sim signoff/pll.toml divider_ratio --corner ff --at fin=1.95e9` | ff | 0 |
| `signoff sim signoff/pll.toml divider_ratio --corner tt --at fin=1.95e9` | tt | 0 |
| `signoff sim signoff/pll.toml divider_ratio --corner ss --at fin=1.95e9` | ss, and ss at -40 C | 0 |
| the ff run with `--at tstep=5e-12` in place of the bench's 20 ps step | ff | 0 |

Every M gave FB edges at 2M input periods with either time step. The row
`divider_every_ratio_top` now runs the bench at 1.95 GHz at ff in CI.
