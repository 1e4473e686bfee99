# Watchdog run on transistors

When the reference stops, the PFD raises DN at the next feedback edge and keeps it, because no
reference edge comes to reset it. The reference watchdog is meant to stop the pump before that DN
drags vctrl down (DR-7). `pll_watchdog` runs on FB. It raises `ref_missed` after one feedback
period with no reference edge and `lost_fb` after 16, and `pll_logic` gates the pump with
`cp_en = cp_en_sequencer && !lost_fb && !ref_missed` ("Start-up logic and registers", section
Reference watchdog). The first run below was made before `ref_missed` existed, when the gate was
`cp_en_sequencer && !lost_fb`. The logic bench checks the watchdog in RTL alone. This run puts
the same RTL on the transistor core, so that the pump, the PFD and the ring answer the RTL, and
the RTL's clock is the core's own FB. It runs at tt and ss at their own settings, and at ff at
125 C and 1.71 V, the corner where the held vctrl droops fastest (RV-7 gives 1.4 mV/us there at
code 16).

## What runs

| Part | How it is simulated |
|---|---|
| Watchdog | `pll_watchdog` and two `pll_reset_sync`, unchanged, wired as in `pll_logic` by the wrapper `benches/cosim/watchdog_top.sv`, compiled by Icarus (`iverilog -g2012`) and run inside ngspice by `d_cosim` (`simulation="ivlng"`) |
| Pump gate | `cp_en = cp_en_sequencer && !lost_fb && !ref_missed` in the wrapper, a copy of the last line of `pll_logic` |
| Sequencer enable | a source in the deck that rises 0.3 ns after the first reference edge of the restart, standing in for the sequencer, because `pll_logic` itself would calibrate for thousands of reference cycles first |
| Analog | `pll_core` and the spine stub on transistors, from the core deck of the loop bench (`loop_core_deck` in `benches/loop.tcl`), the PFD and the pump from their extracted layouts (capacitance only) and every other block from its schematic |
| Bridges | `adc_bridge` at VDD/2 on REF, FB, the reset and the sequencer enable; `dac_bridge` from 0 to VDD with 100 ps edges from `cp_en` to the core's CP_EN; the `d_cosim` output delay is its default of 1 ns |

Icarus starts every flop at X and every input port at 0, so the deck holds the reset input high,
pulses it low from 0.3 to 0.7 ns and releases it before the first feedback edge. The watchdog's
synchronisers then leave reset on their second clock edge, as on the chip. The reference count only
starts with the second closed reference edge, so in this run the fast check would find the count
still in the first feedback periods. It arms on the first change of the count after reset, and
the closed cycles before the stop are therefore not gated.

The run has three steps, all at N = 20:

1. Band and code come from `python3 -m pllmodel.calibration` on the committed block table of the
   run's corner (`tests/cases/blocks_tt.json`, `blocks_ss.json` or `blocks_ff.json`). The start
   voltage is where that band of the table's ring section nearest the run's temperature gives
   1 GHz. This gives band 0, code 16 and 0.8859 V at tt (27 C section), and band 0, code 21 and
   1.0395 V at ss (125 C section). The ff table was measured at 1.89 V and -40 C and gives band 2
   and code 19, and its 125 C section puts the start at 1.0884 V. This is the case of R2-1,
   calibrated at the cold end and run at the hot one, and it puts vctrl near the top of the
   window, where RV-7's reverse conduction is largest. Calibrated on the table's 125 C sections,
   the logic would choose band 1 and code 17 at 0.965 V.
2. A 14.6-cycle lead-in with the pump off starts the core at that voltage (`loop_lead`). When its
   output is 0.5% or more off 1 GHz, a second lead-in of 8 cycles moves C1 by the table's gain.
3. A restart from the last lead-in's node voltages: one reference edge clears the PFD, four
   reference edges follow with the loop closed from the first of them, and after the fourth the
   reference stays low (case `low`) or high (case `high`). The run goes on for 1.5 us after the
   last reference edge. A third case, `unguarded`, keeps the pump enabled and only probes the
   RTL's output, to show what the watchdog prevents. It is left out when the guarded case never
   disabled the pump, because it would then repeat that run.

In the case `return` the reference stops low as in `low`, and its next rising edge comes 8
periods (160 ns) after the last one, on the old 20 ns grid, so 7 edges are missing. By then the
fast gate has turned the pump off, and `lost_fb` is still 11 feedback edges away. The reference
then runs on for 150 cycles (3 us), and the loop must relock within them. We call the loop
relocked from the first reference edge of 32 in a row whose nearest feedback edge at the PFD's
input (`xcore.fbpfd`) is within 50 ps of it, when the mean vctrl over those 32 cycles is also
within 10 mV of vctrl at the stop. The relock time runs from the first returned edge to the
first edge of that stretch. The phase error is the time from a reference edge to the nearest
feedback edge, positive when FB is late. The core's FB output, which clocks the watchdog, lags
the PFD's input by 170.7 ps at tt, so it cannot serve for the phase error.

Without the fast gate the watchdog needs 19 feedback edges after the last reference edge before
the pump turns off: 16 quiet cycles, and three for the Gray count to pass the synchroniser and be
seen as unchanged. With it, the pump turns off on the second feedback edge after the last
reference edge, and `lost_fb` still rises after 19.

## Command

```
make watchdog-cosim CORNER=tt
```

which writes `build/cosim/watchdog.toml` (the loop's configuration and one command bench, `tclsh
benches/watchdog_cosim.tcl`, with every leaf cell) and runs

```
signoff sim build/cosim/watchdog.toml watchdog_cosim --corner tt --out build/signoff/watchdog_tt
```

`CORNER` is tt, ss or ff. Without it the target runs ff at 125 C and 1.71 V, as it always did
(`--corner ff --at temp=125 --at vdd=1.71`). The bench reads the block table of the run's corner,
or the table given as its argument. `WATCHDOG_CASES` picks the cases (default `low unguarded high
return`) and `WATCHDOG_OUT` the run folder (default `build/signoff/watchdog_CORNER`), whose path
must be in lower case (note "Co-simulation
image lost in a folder with capitals"). The bench exits non-zero when a guarded case never
disables the pump, when the hold after the pump is disabled is shorter than 300 ns, when
`lost_fb` never rises after the reference stops in a guarded case, or when a waveform is missing
or cannot be read. The last of these conditions, and the figures `lost_fb_ns` and
`fb_cycles_to_lost`, came with the fast gate. The case `return` fails when the pump is not
disabled in the gap, is enabled again before the reference comes back or never, when `lost_fb`
rises, or when the loop does not relock within the 150 cycles. Its figures are printed as
`return_NAME`.

## Runs

### ff, 125 C, 1.71 V, started 11:38 UTC

The cells, core decks and RTL were those of commit `4c3aaaf`. One core, beside other jobs on this
machine (load about 7 on 8 cores). Extracted PFD and pump, every other block schematic.

The lead-in came out 0.714% fast at 1.0917 V, and the second lead-in 0.024% slow at 1.0848 V. The
restart started there.

| Figure | low | high |
|---|---|---|
| pump disabled by the RTL | no | no |
| feedback edges in the 1.5 us after the last reference edge | 16 | 18 |
| last feedback edge after the last reference edge | 1402 ns | 1464 ns |
| last feedback period | 542 ns | 137 ns |
| vctrl at the last reference edge | 1.0848 V | 1.0848 V |
| vctrl at the end | 0.1420 V | 0.4418 V |
| vctrl change from the stop to the end (`vctrl_change_mv`) | -943 mV | -643 mV |
| lowest vctrl | 0.1407 V | 0.1852 V |
| droop over the hold (`vctrl_droop_mv_per_us`) | none, no hold | none, no hold |
| wall time, time points | 1444 s, 95,363 | 1612 s, 97,557 |

The feedback period before the stop was 20.0 ns in both cases. The unguarded case was left out,
because the guarded one never disabled the pump. The `low` run is therefore also the run without
the watchdog, since the pump saw the same enable in both. The lead-ins took 200 s (15,164 points)
and 135 s (8,601 points), and the whole bench 57 minutes. It exited with 1, as it must when the
pump is never disabled.

In the `low` case the DN current (25 uA at code 19 in the table's 125 C pump section) first drops
vctrl by about 0.26 V across the filter resistor and then discharges C1 at about 0.64 mV/ns. The
ring slows at once, and every feedback period is longer than the one before it (24.8 ns, 29.9 ns,
31.0 ns and so on). The 14th edge comes 95 ns after the 13th, at vctrl 0.46 V, the 15th 261 ns
later and the 16th 542 ns after that, at 1.49 us. The watchdog saw 16 of the 19 edges it needs, so
`lost_fb` never rose and the pump stayed on. vctrl sat on C1's voltage (0.372 V) from about 1.26 to
1.49 us, so the pump's DN was off for that stretch and came back with the next feedback edge. The
run does not show why, because the PFD's inner nodes were not saved.

With the reference held high, the run follows the `low` case to within a millivolt up to 1.2 us,
with the same 15 feedback edges up to 943 ns. DN lets go at 1.20 us, 50 ns earlier than in the
`low` case, and from then on every feedback edge gives an UP pulse (vctrl steps above C1 at 1.27,
1.41 and 1.55 us). C1 climbs back from 0.40 to 0.44 V, the feedback period shortens to 137 ns, and
18 edges come in the 1.5 us, still one short of the 19 that the watchdog needs.

### ff, 125 C, 1.71 V, with the fast gate, started 12:46 UTC

The cells and core decks were those of commit `d863747`, with the fast gate in `pll_watchdog` and
the wrapper's gate line as above. Case `low` only (`WATCHDOG_CASES=low make watchdog-cosim`). One
core, beside other jobs on this machine. Extracted PFD and pump, every other block schematic.

The lead-ins came out as in the run above (0.714% fast at 1.0917 V, then 0.024% slow at 1.0848 V),
and the restart started there. The bench exited with 0.

| Figure | low |
|---|---|
| pump disabled by the RTL | yes |
| pump disabled after the last reference edge (`pump_disabled_ns`) | 46.85 ns |
| feedback edges up to the disable (`fb_cycles_to_disable`) | 2 |
| `lost_fb` raised after the last reference edge (`lost_fb_ns`) | 396.2 ns |
| feedback edges up to `lost_fb` (`fb_cycles_to_lost`) | 19 |
| feedback edges in the 1.5 us after the last reference edge | 73 |
| feedback period before the stop, and at the end | 19.995 ns, 20.375 ns |
| vctrl at the last reference edge | 1.0848 V |
| vctrl at the end | 1.0674 V |
| vctrl change from the stop to the end (`vctrl_change_mv`) | -17.3 mV |
| lowest vctrl (the DN current across the filter resistor) | 0.8077 V |
| hold after the disable, less 100 ns of settling | 1353 ns |
| droop over the hold (`vctrl_droop_mv_per_us`, `vc1_droop_mv_per_us`) | 0.030 mV/us, 0.030 mV/us |
| wall time, time points | 2259 s, 143,165 |

The lead-ins took 367 s in all. The bench printed every figure above except `lost_fb_ns` and
`fb_cycles_to_lost`, which the bench gained while this run was going. They were taken afterwards
from the run's saved waveform (`watchdog_low.txt`) with the bench's own `watchdog_figures`, which
gave every other figure of the table again unchanged.

The feedback edges after the last reference edge came at 19.98 ns, 44.79 ns and 68.22 ns. The
first of them met no reference edge, so DN rose there. The ring slowed at once and the next period
was 24.8 ns. On the edge at 44.79 ns the RTL found no change in the reference count and `cp_en`
fell 2.06 ns later (the bridges and the d_cosim output delay), so DN drove the pump for 26.9 ns.
C1 fell from 1.0848 to 1.0715 V in that time, about 0.5 mV/ns, and vctrl, which was 0.26 V below
C1 while DN flowed, then shared its charge with C1 and settled at 1.0675 V within 100 ns. From
then on the ring ran with a period 1.9% longer than before the stop, so the watchdog kept its
clock, and `lost_fb` rose on the 19th feedback edge, as in the logic bench. No unguarded or `high`
case was run.

### ff, 125 C, 1.71 V, with the restructured check and the FB copy, started 00:44 UTC

`make watchdog-cosim` in a fresh clone under `/work/rel/relH` at commit `b97a3d5`: the fast check
as restructured for timing, divcnt's FB copy for the logic, the symmetric PFD. One core, beside
other jobs. Extracted PFD and pump, every other block schematic. The lead-in came out 0.361% fast
at 1.0888 V in 198 s, and the restart started there. An earlier run of the same command under
`/work/rel/relD` (commit `1af6aac`) lost its RTL image to ngspice's lowercasing of the path, so
its pump enable never reached the core and the bench reported that the pump was not enabled
before the reference stopped (note "Co-simulation image lost in a folder with capitals").

| Figure | low | high | unguarded |
|---|---|---|---|
| pump disabled by the RTL | yes | yes | the pump keeps its request |
| pump disabled after the last reference edge (`pump_disabled_ns`) | 46.63 ns | 46.64 ns | |
| feedback edges up to the disable (`fb_cycles_to_disable`) | 2 | 2 | |
| `lost_fb` raised after the last reference edge (`lost_fb_ns`) | 394.7 ns | 394.7 ns | |
| feedback edges up to `lost_fb` (`fb_cycles_to_lost`) | 19 | 19 | |
| feedback edges in the 1.5 us after the last reference edge | 73 | 73 | 16 |
| feedback period before the stop, and at the end | 19.934 ns, 20.293 ns | 19.934 ns, 20.293 ns | 19.934 ns, 473 ns |
| vctrl at the last reference edge | 1.0881 V | 1.0881 V | 1.0881 V |
| vctrl at the end | 1.0711 V | 1.0711 V | 0.1228 V |
| vctrl change from the stop to the end (`vctrl_change_mv`) | -17.0 mV | -17.0 mV | -965 mV |
| lowest vctrl | 0.8114 V | 0.8114 V | 0.1217 V |
| hold after the disable, less 100 ns of settling | 1353 ns | 1353 ns | |
| droop over the hold (`vctrl_droop_mv_per_us`, `vc1_droop_mv_per_us`) | 0.034 mV/us, 0.033 mV/us | 0.034 mV/us, 0.033 mV/us | |
| wall time, time points | 2558 s, 143,238 | 2505 s, 143,364 | 1037 s, 95,827 |

The bench exited with 0 after 1 h 45 min (87 CPU-minutes). The restructured check disables the
pump on the same feedback edge as the fast gate did, and vctrl ends within 0.3 mV of that run.
With the reference stopped high the run is the same to a few picoseconds and tens of microvolts.
Without the watchdog the held DN pulls vctrl down by 965 mV and the ring slows until 16 feedback
edges have come in the 1.5 us, so the watchdog saves 948 mV. Other corners and the reference's
return with its relock have not run on transistors.

### tt, ss and ff (125 C, 1.71 V), reference stopped low, started 14:38 UTC

`WATCHDOG_CASES=low make watchdog-cosim CORNER=C WATCHDOG_OUT=build/signoff/watchdog_C_low` for C
= tt, ss and ff, started within 16 s of each other at commit `9c5e0b6`, which holds the RTL with
the registered falling-edge samples (`gray_fall` against `gray_last`). The three ran side by side,
one core each, beside other jobs on this machine. Extracted PFD and pump, every other block
schematic. Every run exited with 0.

| Figure | tt | ss | ff, 125 C, 1.71 V |
|---|---|---|---|
| band, code, start voltage | 0, 16, 0.8859 V | 0, 21, 1.0395 V | 2, 19, 1.0884 V |
| lead-in off N f_ref, and after the second lead-in | +0.980%, +0.034% at 0.8810 V | +0.641%, +0.061% at 1.0347 V | +0.361% at 1.0888 V, none needed |
| pump disabled after the last reference edge (`pump_disabled_ns`) | 47.23 ns | 44.76 ns | 46.64 ns |
| feedback edges up to the disable (`fb_cycles_to_disable`) | 3 | 3 | 2 |
| `lost_fb` raised after the last reference edge (`lost_fb_ns`) | 376.4 ns | 373.1 ns | 394.7 ns |
| feedback edges up to `lost_fb` (`fb_cycles_to_lost`) | 19 | 19 | 19 |
| feedback edges in the 1.5 us after the last reference edge | 74 | 74 | 73 |
| feedback period before the stop, and at the end | 19.990 ns, 20.330 ns | 19.983 ns, 20.205 ns | 19.935 ns, 20.294 ns |
| vctrl at the last reference edge | 0.8809 V | 1.0346 V | 1.0881 V |
| vctrl at the end | 0.8724 V | 1.0257 V | 1.0711 V |
| vctrl change from the stop to the end (`vctrl_change_mv`) | -8.5 mV | -8.9 mV | -17.0 mV |
| lowest vctrl | 0.7163 V | 0.7985 V | 0.8114 V |
| hold after the disable, less 100 ns of settling | 1353 ns | 1355 ns | 1353 ns |
| droop over the hold (`vctrl_droop_mv_per_us`, `vc1_droop_mv_per_us`) | 0.0007 mV/us, under 0.0001 mV/us | 0.0038 mV/us, 0.0034 mV/us | 0.034 mV/us, 0.033 mV/us |
| lead-ins, restart (wall time, time points) | 249 s; 1675 s, 148,949 | 218 s; 1504 s, 140,022 | 194 s; 1582 s, 141,349 |
| whole make target (wall) | 32.3 min | 28.9 min | 29.8 min |

At tt and ss the core's FB output was 145 ps and 179 ps behind REF at the stop, so the feedback
edge of the last closed cycle came just after the last reference edge and is counted in
`fb_cycles_to_disable`. At ff it came 35 ps before it. The FB output lags the PFD's own FB input
(170.7 ps at tt, see the return run below), so these are not the PFD's phase errors. In all three runs the pump was turned off
on the second feedback edge that met no reference edge, 2.05 ns after it (45.18 ns after the stop
at tt, 42.70 ns at ss, 44.58 ns at ff, read from the runs' waveforms `watchdog_low.txt`). The ff
run gives the figures of the run at `b97a3d5` to within 0.01 ns and 0.01 mV, so the registered
samples act on the same cycle as the check before them. The slow check raised `lost_fb` on the
19th feedback edge at every corner. Over the hold vctrl stayed within 0.04 mV/us of flat, far
below RV-7's 1.4 mV/us.

### tt, reference away for 8 periods and back, started 14:54 UTC

`WATCHDOG_CASES=return make watchdog-cosim CORNER=tt WATCHDOG_OUT=build/signoff/watchdog_tt_return`
at commit `e65d076`, beside the three runs above and then the ss run of the case `high`, one core,
with other jobs on this machine. Extracted PFD and pump, every other block schematic. The lead-ins
came out as in the tt run above (+0.980%, then +0.034% at 0.8810 V, 246 s). The bench exited with
1 after 68.6 minutes, because its relock rule was never met. That was a fault of the bench at
this commit, which read the phase error at the core's FB output and not at the PFD.

| Figure | return |
|---|---|
| gap from the last reference edge to the first returned one (`gap_ns`) | 160 ns |
| pump disabled after the last reference edge (`pump_disabled_ns`) | 47.23 ns |
| pump enabled again after the first returned edge (`pump_reenabled_ns`) | 33.39 ns |
| pump gated again after that (`pump_gated_after_return`) | never |
| `lost_fb` stayed low (`lost_fb_low`) | yes |
| vctrl at the stop, and its change over the gap (`vctrl_gap_change_mv`) | 0.8809 V, -8.5 mV |
| vctrl at the end, 3 us after the return | 0.8807 V |
| phase error at the first returned edge, read at FB (`phase_error_first_ps`) | -9317 ps |
| mean phase error over the last 32 cycles, read at FB (`phase_error_end_ps`) | +172.7 ps |
| relock by the rule, read at FB (`relocked`) | no |
| restart (wall time, time points) | 3860 s, 311,129 |

The pump went off on the same feedback edge as in the `low` run at tt. The first reference edge
came back 9.3 ns after a feedback edge, so the PFD saw FB early by almost half a period. The
falling-edge sample after the first FB edge of the return saw the new count, and the pump was
enabled on the next rising edge of FB, 31.3 ns after the return, through the same 2.05 ns of
bridges as before. The loop then pulled FB later (vctrl down to 0.771 V under DN), the phase
error crossed zero at the 8th returned edge, overshot to +1.57 ns at the 15th and then decayed
with the slow tail. C1 ended 0.3 mV below its value at the stop.

The error read at FB settled at +170 ps, not near zero. A scratch run of the first 130 ns of the
same deck (`ngspice -b` at 16:03 UTC on a copy of the run's `watchdog_return.sp` with the stop at
130 ns and `v(fb)` and `v(xcore.fbpfd)` saved, with the run's start-up file, 2.6 minutes, not
kept) showed FB 170.7 ps behind the PFD's input on every one of its 7 edges, within 0.3 ps. With
that offset taken off every FB edge of the run's waveform, the bench's own
`watchdog_phase_errors` and `watchdog_relock` give a first phase error of -9487 ps at the PFD, a
relock from the returned edge 84 periods after the first (1680 ns after the return, mean vctrl
0.8807 V over its 32 cycles) and a mean error of +2.0 ps over the last 32 cycles. These figures assume the offset stayed the same over the run.
The bench was corrected at commit `c5e1e1e` to read `xcore.fbpfd` and save it, and ran again at
`0cabcfc` (next section).

### tt, reference away for 8 periods and back, corrected bench, started 16:10 UTC

`WATCHDOG_CASES=return make watchdog-cosim CORNER=tt` in a fresh clone under `/work/rel/relret`
with an empty HOME at commit `0cabcfc`, the phase error read at the PFD's FB input. One core,
beside two clean-clone runs of `.ci/run` one after the other, which loaded every core. Extracted
PFD and pump, every other block schematic. The lead-ins came out as before (+0.980%, then +0.034%
at 0.8810 V, 297 and 122 s). The bench exited with 0 after 93.9 minutes (80.6 CPU-minutes).

| Figure | return |
|---|---|
| gap from the last reference edge to the first returned one (`gap_ns`) | 160 ns |
| pump disabled after the last reference edge (`pump_disabled_ns`) | 47.23 ns |
| pump enabled again after the first returned edge (`pump_reenabled_ns`) | 33.39 ns |
| pump gated again after that (`pump_gated_after_return`) | never |
| `lost_fb` stayed low (`lost_fb_low`) | yes |
| vctrl at the stop, and its change over the gap (`vctrl_gap_change_mv`) | 0.8809 V, -8.5 mV |
| phase error at the first returned edge, at the PFD (`phase_error_first_ps`) | -9487 ps |
| relocked by the rule (`relocked`) | yes, 84 reference cycles (1680 ns) after the return |
| mean vctrl over the 32 cycles of the relock (`vctrl_relock_v`) | 0.8807 V |
| mean phase error over the last 32 cycles (`phase_error_end_ps`) | +2.07 ps |
| vctrl at the end, 3 us after the return | 0.8807 V |
| restart (wall time, time points) | 5190 s, 311,129 |

The run gives every figure that the re-read of the run at `e65d076` gave, now from the bench
itself: the first returned edge found FB 9.5 ns early at the PFD, the pump came back 33.4 ns
after that edge, and the loop met the relock rule 1.68 us after the return, within 0.2 mV of
vctrl at the stop.

### ss, reference stopped high, started 15:18 UTC

`WATCHDOG_CASES=high make watchdog-cosim CORNER=ss WATCHDOG_OUT=build/signoff/watchdog_ss_high` at
commit `e65d076`, whose changes since `9c5e0b6` add the case `return` and leave the other cases'
decks as they were. One core, beside the tt run of the case `return` and other jobs. Extracted PFD
and pump, every other block schematic. The lead-ins came out as in the ss run above (+0.641%, then
+0.061% at 1.0347 V, 266 s), and the bench exited with 0 after 36.2 minutes.

The run follows the `low` run at ss to 0.01 ns and 0.01 mV: the pump was disabled 44.77 ns after
the last reference edge (`fb_cycles_to_disable` 3, as explained above), `lost_fb` rose after
373.1 ns on the 19th feedback edge, 74 feedback edges came in the 1.5 us, vctrl went from 1.0346
to 1.0257 V (-8.9 mV, lowest 0.7985 V), and it drooped by 0.0039 mV/us (C1 0.0034 mV/us) over
1355 ns of hold. The restart took 1895 s for 140,006 time points.

### Scratch run at ff, -40 C, 1.89 V

Before the hot run the same restart was run from a short Tcl driver that called the procedures of
`benches/watchdog_cosim.tcl` outside `signoff sim` at the loop bench's own ff corner, from the
last lead-in of the clean-clone CI run at commit `3a67503` (band 2, code 19, 0.9543 V, -0.018%
off), with that run's header and cell netlist. It gave the same picture: 14 feedback edges after
the last reference edge, periods growing from 20 ns to 203 ns, the last edge at 773 ns after the
stop with vctrl at 0.46 V, then no feedback edge at all, no `lost_fb`, and vctrl falling from
0.9542 V to 0.1668 V (-787 mV) by the end of the 1.5 us. It took 1530 s of one core for 101,838
time points.

## Against RV-7 and DR-7

DR-7 asks that the pump be disabled while the reference is gone, so that vctrl is held. Without
the fast gate it was not, at ff, 125 C and 1.71 V with the reference stopped low or high: the held
DN slowed the ring faster than the watchdog counts, the feedback clock all but stopped after 15
edges, and vctrl fell by 0.94 V in 1.5 us (0.64 V with the reference high, where UP pulses lifted
it again after 1.2 us). The same happened at ff, -40 C and 1.89 V. By that run's C1 slope of
0.64 mV/ns, even a watchdog that acted after the nominal 19 edges of 20 ns would have come too
late, because the DN current alone would take about 0.24 V off C1 in those 380 ns.

With the fast gate the pump is off 26.9 ns after the first missing reference edge, vctrl ends
17.3 mV below its value at the stop, and the ring keeps 98% of its frequency. Over the hold vctrl
droops by 0.030 mV/us, well under RV-7's 1.4 mV/us, which was computed for code 16 at the window
top (1.15 V), where the pump's reverse conduction is largest. Here vctrl sits at 1.067 V with code
19, so the two figures are not of the same point.

With the registered falling-edge samples (runs of 14:38 and 15:18 UTC) the pump goes off on the
second feedback edge without a reference edge at tt, ss and ff, 44.8 to 47.2 ns after the last
reference edge, and vctrl ends 8.5 mV (tt), 8.9 mV (ss) and 17.0 mV (ff, 125 C, 1.71 V) low, with
the reference stopped low and, at ss, high. Over the hold the droop is 0.0007, 0.0038 and
0.034 mV/us. When the reference came back after 160 ns at tt, the pump was enabled again 33.4 ns
after the first returned edge and `lost_fb` stayed low, and the loop relocked 1.68 us after the
return (run of 16:10 UTC at `0cabcfc`; the first run's relock rule failed on the phase error read
at the core's FB output).

## What the runs do not show

- The return at ss and ff.
- The unguarded case at tt and ss, and the reference stopped high at tt and ff with the present
  RTL (the high case at ff ran at `b97a3d5`).
- The lock detector's loss of lock, `lost_ref` and the restart that it starts: only the watchdog
  and the pump gate run in Icarus, and the sequencer's enable is a source in the deck.
- `pll_logic` as a whole, and with it the gap detector and the stall gate.
- Other bands, codes and ratios than those named above, and ff at its own -40 C and 1.89 V with
  the watchdog (only the scratch run before the fast gate).
- The PFD's inner nodes, so the reason why DN let go at 1.20 and 1.26 us in the first run is open.
