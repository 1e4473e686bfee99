# Watchdog too slow to hold vctrl

The first watchdog run on transistors ("Watchdog run on transistors", ff, 125 C, 1.71 V, extracted
PFD and pump) never disabled the pump. With the reference stopped, the FB periods grew from 20 ns
to 95, 261 and 542 ns, only 16 FB edges came in 1.5 us, and vctrl fell from 1.085 to 0.142 V. The
logic bench had passed, because its plant gives the 19 FB edges that the watchdog needs soon
enough.

The cause is the order of events after the stop. The PFD raises DN on the first FB edge that finds
no REF edge and holds it. The DN current drops vctrl by I_cp R (about 0.26 V at code 19) at once
and then discharges C1, so the ring slows from the first period on. The watchdog counted 16 quiet
FB cycles plus three for its synchroniser before it gated the pump, and those 19 cycles took ever
longer as FB slowed. At this corner FB all but stopped before the count was reached. Note that a
watchdog clocked by FB can never act once FB has stopped, so a longer count only makes it worse.

We added a fast check to `pll_watchdog` that gates the pump after one FB period without a REF
edge. It samples the REF domain's existing Gray count on the falling edge of FB and compares it on
the next rising edge, and `ref_missed` joins the pump gate in `pll_logic`. The 16-cycle check is
kept for flagging the lost reference and restarting calibration. The design and its behaviour
during acquisition are in "Start-up logic and registers" (section Reference watchdog).

The logic bench's plant cleared its PFD phase whenever `cp_en` was low. With the fast gate this
turned every gated FB period of a fast ring into UP current, and case `divider_stalled_no_relock`
no longer locked once the divider ran again. The core's CP_EN reaches only the pump, so the plant
now keeps the phase while the core is powered and the preset is off. The case then locked after
1444 cycles, as before the gate, with the gate acting 120 times during that pull-in.

## Runs

| Run | Made from | Result |
|---|---|---|
| `signoff sim signoff/pll.toml logic` | RTL and plant, 29 cases | 0 failures, `watchdog_failures` 0, `reset_unknown` 0. Pump off 28.6 ns after the first missing edge and back 15.1 ns after the reference's return (`reference_lost_short`), `lost_fb` 19 cycles after the stop (`reference_lost_relock`) |
| The same bench with `watchdog-wrong-clock.patch` | RTL and plant | 10 failed checks, all in the reference-lost cases |
| `make flow` | routed logic | setup slack 0.080 ns slow and 1.587 ns fast, hold slack 0.284 ns slow and 0.103 ns fast, 0 route violations |
| `WATCHDOG_CASES=low make watchdog-cosim` | RTL in Icarus on the transistor core, ff, 125 C, 1.71 V, extracted PFD and pump, other blocks schematic | pump off 46.9 ns after the last REF edge (2 FB edges, 26.9 ns after the first missing one), `lost_fb` after 19 FB edges (396 ns), vctrl -17.3 mV by the end, droop 0.030 mV/us over 1.35 us of hold |

The new half-cycle path, from the falling-edge sample to the rising-edge flops that compare it,
is the slow corner's worst setup path. It meets the 5 ns FB clock with 0.080 ns to spare (before
the change the worst was 1.406 ns). That clock is timed for band 0 at the window top during the
band search. While the loop tracks, FB runs at 100 MHz or less and the path has more than 2.5 ns
in hand.

The first form compared the falling-edge sample with its predecessor on the rising edge, a
half-period path through a 4-bit comparison. With a later change of the sequencer the flow's slow
corner gave it -0.03 ns of setup slack (clean-clone run at 802a235). The comparison now happens on
the falling edge itself and the rising edge only reads its flop, with the same cycle timing: 0.64
ns of slack in a flow bench run after the change.
