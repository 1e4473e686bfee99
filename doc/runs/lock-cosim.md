# Lock detector co-simulation runs

In this run the RTL lock detector watches a real settling run. `make lock-cosim CORNER=tt` runs
`tclsh benches/lock_cosim.tcl` under `signoff sim` as a command bench, so the run gets the
corner's models and the extracted PFD and pump. The bench measures the blocks at its corner in
its own run folder, as the loop bench does (`benches/corner_blocks.tcl`), lets the emulated
calibration choose band and code at N = 20,
and runs the loop bench's settling deck: bias, PFD, pump, filter and preset on transistors (PFD
and pump from their Magic extraction, capacitance only, the rest schematic), with the regulator,
ring and divider behavioural and fitted to the measured blocks. The loop closes from the preset
tap with the feedback 1 ns late, as in the loop bench's first settling run, but the run goes on
for 1300 reference cycles after closing instead of 320.

The product's `pll_edge_counter` and `pll_lock_detect`, compiled unchanged by Icarus with
`pll_pkg`, run inside ngspice through d_cosim (`simulation="ivlng"`). REF and the logic's copy of
FB (FBL, from the copy of divcnt's output stage) reach them through
adc_bridge models with their threshold at VDD/2, and `locked` and `lost` come back through
dac_bridge models, so they are saved with the analog waveforms. The bridges load no node, so the
settling circuit is the loop bench's. The deck is the loop bench's settling deck up to its
`.save` line, followed by the lines of `benches/lock_cosim.sp`.

## Wrapper

`benches/cosim/lock_top.sv` only connects ports. It has a timescale of 1 ps, which Icarus needs
for d_cosim.

| Port | Direction | Driven by |
|---|---|---|
| ref_clk | input | REF through an adc_bridge |
| fb | input | FB through an adc_bridge |
| rst_n | input | a deck source, released 2.5 reference cycles after the start (about 50 ns) |
| enable | input | a deck source, raised at closing, 0.25 ns after a REF edge |
| locked | output | to a dac_bridge, saved as `v(locked)` |
| lost | output | to a dac_bridge, saved as `v(lost)` |

The wrapper differs from `pll_logic` in two ways, and holds no other logic. One reset input
drives both the REF and the FB domain, where `pll_logic` has a reset synchroniser for each. The
detector's enable comes from the deck instead of the sequencer's `lock_enable`. The enable rises
between REF edges, so the detector sees it at the first REF edge after closing, as it would see
`lock_enable` one cycle after the sequencer enters tracking. The reset is released long before
closing, because a detector enabled within three REF cycles of reset reads a first window short
by the edge counter's pipeline (254 instead of 256 in a trial with ideal clocks) and locks one
window later.

## Figures

| Figure | Meaning |
|---|---|
| cosim_locked | 1 when `locked` rose once after closing, never fell, and `lost` never pulsed |
| lock_raised_us | time from closing to the rise of `locked` |
| lock_windows_before | windows the detector closed up to and including the one that raised `locked` (4 is the fewest) |
| lock_rises, lock_falls, lock_lost_pulses | edges of `locked` and pulses of `lost` in the whole run |
| windows_complete | detector windows that end inside the run |
| window_fb_edges_min, _max | FB rising edges in each of those windows, counted on the waveform |
| settling_* | the loop bench's settling figures on the same run, judged over its last 100 cycles |
| blocks_wall_s, cosim_wall_s, cosim_time_points | wall time of the block measurements and of the settling run, and its time points |

The bench exits non-zero when `cosim_locked` is 0, and when a waveform is missing or garbled.

## Runs

The 1300-cycle runs below were made with the counter after its keeper mend (note "divcnt: stuck
at ss and -40 C"), as their netlists show. The netlists of the 1150-cycle runs were not kept, so
which counter they had is not known. Every run is of N = 20 from the preset tap that calibration chose, with the feedback 1 ns late, on
the schematics with the PFD and pump extracted. Wall times are of one core, beside one other run
of this bench and other jobs on the machine.

| Run | Corner | Band, code | Result | Lock figures | Settling figures | Wall time | Time points |
|---|---|---|---|---|---|---|---|
| 1150 cycles after closing | tt | 1, 21 | locked | raised 20.482 us after closing, after 4 windows; 4 windows of 256 FB edges; no fall, no `lost` | 3.285 ps (signed -3.285), loop bench's lock rule met 3.80 us after closing | 340 s blocks, 1071 s settling, 1424 s in all | 203,543 |
| same | ss | 0, 21 | locked | raised 20.482 us after closing, after 4 windows; 4 windows of 256 FB edges; no fall, no `lost` | 12.397 ps (signed -12.397), lock rule met 5.94 us after closing | 275 s blocks, 991 s settling, 1281 s in all | 190,771 |
| 1300 cycles after closing (this bench) | tt | 1, 21 | locked | raised 20.482 us after closing, after 4 windows; 5 windows of 256 FB edges; no fall, no `lost` | 3.361 ps (signed -3.361), lock rule met 3.82 us after closing | 357 s blocks, 1131 s settling, 1506 s in all | 230,300 |
| same | ss | 0, 21 | locked | raised 20.482 us after closing, after 4 windows; 5 windows of 256 FB edges; no fall, no `lost` | 12.427 ps (signed -12.427), lock rule met 5.94 us after closing | 284 s blocks, 1042 s settling, 1341 s in all | 215,730 |
| 1300 cycles, `make lock-cosim CORNER=tt` at commit `73296f0`, blocks read from the model bench of the same corner | tt | 1, 21 | locked | raised 20.482 us after closing, after 4 windows; 5 windows of 256 FB edges; no fall, no `lost` | 3.361 ps (signed -3.361), lock rule met 3.82 us after closing | 329 s waiting for the blocks, 1213 s settling | 230,300 |
| 1300 cycles, `make lock-cosim CORNER=tt` in a fresh clone under `/work/rel/relA` at commit `c89f14d`, started 23:21 UTC | tt | 0, 16 | failed: the RTL never ran | no rise of `locked`; 5 windows of 256 FB edges on the waveform | 0.674 ps (signed -0.674), lock rule met 4.50 us after closing | 286 s blocks, 1225 s settling | 229,354 |
| the same under `/work/rel/relE` at commit `4ed10fa` (FBL brought out as a port) | tt | 0, 16 | failed the same way | as above | as above | 28 min for the command | 229,354 |
| the same under `/work/rel/relG` at commit `b97a3d5` (the image named from the run folder) | tt | 0, 16 | locked | raised 20.482 us after closing, after 4 windows; 5 windows of 256 FB edges; no fall, no `lost` | 0.758 ps (signed -0.758), lock rule met 4.50 us after closing | 263 s blocks, 1245 s settling; 25.5 min and 22.2 CPU-minutes for the command | 229,204 |
| `make lock-cosim CORNER=ss` in a fresh clone under `/work/rel/lockss` with an empty HOME at commit `6c8f92a`, started 15:26 UTC beside three other simulations | ss | 0, 21 | locked | raised 20.482 us after closing, after 4 windows; 5 windows of 256 FB edges; no fall, no `lost` | 17.032 ps (signed -17.032), lock rule met 5.78 us after closing | 262 s blocks, 1063 s settling; 22.4 min and 22.3 CPU-minutes for the command | 221,957 |
| `make lock-cosim CORNER=ff` under `/work/rel/lockff`, the same commit and start | ff | 2, 19 | locked | raised 20.482 us after closing, after 4 windows; 5 windows of 256 FB edges; no fall, no `lost` | 14.925 ps (signed +14.925), lock rule met 3.60 us after closing | 365 s blocks, 1178 s settling; 26.0 min and 25.9 CPU-minutes for the command | 244,609 |

In the two failed runs ngspice had lowercased the folder of the RTL image, found no image, and run
the co-simulator with no inputs or outputs after a warning only (note "Co-simulation image lost
in a folder with capitals"). The bench failed them because `locked` never rose. The run at
`b97a3d5` is the first with the logic's FB copy and the symmetric PFD. At `6c8f92a` ss and ff ran
with them and locked as tt did, each on the earliest window the rule allows. Their static phase
errors (17.0 ps at ss, +14.9 ps at ff) are those of the zero-charge skew at the corner, which the
pump bench puts at -18.8 ps (ss) and +16.0 ps (ff) (`ref-fb-edge-match` in `signoff/pending`).

The runs of 1150 cycles end 126 cycles after lock, before the detector checks any window while
locked, so in them `locked` could not have fallen. The bench now runs 1300 cycles, to 20 cycles
past the end of the fifth window, which the locked detector checks for loss of lock. At both
corners that window held 256 FB edges and `locked` stayed high.

Lock comes at the earliest the rule allows. The loop holds 256 FB edges in every window from
closing on, because the 1 ns start never slips a cycle. `locked` rises 2.05 ns after the REF edge
that closes the fourth window (tt, 1150 cycles), which is the delay that the bridges add. The static
phase errors agree with the loop bench's figures in the clean-clone run at `2c96da3` (3.33 ps at
tt, 12.3 ps at ss), which are taken 320 cycles after closing.

## What the run does not show

- The sequencer, the reset synchronisers and the watchdog are not in the run, so the hand-over
  from calibration to tracking and the enable's timing are the deck's, not the RTL's.
- The ring and divider are behavioural and ngspice's transient is noiseless, so FB has no jitter
  and the divider cannot drop or add an edge. Every window counted exactly 256, so the tolerance
  of 1 was never used.
- No loss of lock happens, so `lost` and the unlock tolerance are not exercised here. The logic
  bench's stalled-divider cases cover them.
- The adc_bridge adds up to a time step of delay to each edge. The count is immune to it, but
  the time of `locked` carries it.
- Only N = 20 and one start are run at each corner.
