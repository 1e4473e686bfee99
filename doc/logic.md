# Start-up logic and registers

The logic brings the analog core from power-down to lock, keeps watch over the lock and the
reference, and holds the registers. It is synthesisable SystemVerilog in `rtl/`, one module a
file, clocked by the reference (REF, 50 MHz) with an active-low asynchronous reset that is
released through two flops. Its outputs are the control inputs of `pll_core`, and it reads the
divider output FB. Every number it shares with the decks and the model (cycle counts, tolerances,
taps, band and code limits, K) comes from `design/constants.tsv` through the generated package
`pll_pkg`.

| Module | Contents |
|---|---|
| `pll_logic` | top: reset synchronisers for both clocks, the blocks below, and the pump gate |
| `pll_sequencer` | start-up, band search, tap estimate, gain count, close, modes and restarts |
| `pll_edge_counter` | 12-bit Gray counter on FB, read through two flops in the REF domain |
| `pll_lock_detect` | lock, loss-of-lock and divider-stall detector on 256-cycle windows |
| `pll_watchdog` | reference watchdog and fast pump gate in the FB domain |
| `pll_gap_detect` | flag for short reference gaps, from the FB domain, for the calibration counts |
| `pll_registers` | register block |
| `pll_reset_sync` | reset synchroniser |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `ref_clk` | in | reference clock (REF) |
| `rst_n` | in | asynchronous reset, active low |
| `fb` | in | divider output (FB), clock of the edge counter, the watchdog and the gap detector |
| `reg_addr[2:0]`, `reg_wdata[7:0]`, `reg_we` | in | register write, taken on a rising REF edge |
| `reg_rdata[7:0]` | out | register at `reg_addr`, combinational |
| `pd`, `cp_en`, `code[4:0]`, `preset_en`, `tap[2:0]`, `step[1:0]`, `ldo_pre`, `ring_en`, `band[2:0]`, `m[3:0]`, `sel`, `out_en` | out | the `pll_core` inputs of the same names |

`step[0]` sources the preset's step current into the tap and `step[1]` sinks it. `tap` is the
ladder tap 0 to 4 (0.85 to 1.05 V at 1.8 V), and `sel` high puts the PLL clock on the output.
Every control output is a flop except `cp_en`, which is the sequencer's enable gated by the
watchdog.

## Start-up sequence

From reset the output carries the reference (`sel` low, `out_en` high) and the core is powered
down. The sequencer then runs these steps, each timed in REF cycles.

| Step | Controls | REF cycles |
|---|---|---|
| Bias up | `pd` low | 64 |
| Regulator precharge | `ldo_pre`, `ring_en`, preset at the middle tap (V_MID) | 128 |
| Band search | preset at V_MID; each band from 7 (slowest) down to 0 gets 64 cycles to settle, a 64-cycle count and a cycle to judge it | 129 a band, 1 to 8 bands |
| Tap estimate | the products, then two cycles for each candidate tap | 12 |
| Gain count | preset at the chosen tap, step sourced, then sunk; 64 cycles to settle and a 256-cycle count each | 640 |
| Code | round(K / D) by repeated subtraction, at least 9 cycles (see Reference gaps) | 9 to 33 |
| Close | preset released and pump enabled with the code, on one REF edge | 1 |
| Lock detect | four 256-cycle windows in a row with 256 edges, within 1 | 1024 or more |

So a start-up takes about 980 to 1910 cycles (20 to 38 us) to close, and lock is declared at
least 1024 cycles later. When lock is declared, `sel` goes high on the next edge.

The edge counter sits on FB, so its count is of divider edges and does not depend on N: at lock a
window of W reference cycles holds W edges. The Gray count passes two synchroniser flops and is
decoded into a binary register, and a count is the difference of two readings of that register,
so it covers the W cycles that end three cycles before the second reading.

### Band search

For each band the count at V_MID is compared with the target of 64. The search stops at the
first band whose count reaches 64, or at band 0, and the band where it stops is the one that is
used, even when the band before it counted nearer the target. Whether it is kept is decided by
the tap estimate below: the band is kept when its lock point lies within the taps or half a step
beyond the outer ones, and otherwise calibration fails. A band forced through BAND is always
kept.

Because the band that is used runs at or above the target at V_MID, its lock point lies at or
below V_MID (only band 0 can lock above it). A ring calibrated cold slows down when it warms, and
its lock voltage rises, so the lock point needs the room in the upper half of the control window.
At N = 20 at tt, for example, band 1 counts 58 and band 0 counts 71 (the emulation on the tt
block table of commit `bca318b`, extracted front end). Band 1 is nearer the target, but band 0 is
used and locks below V_MID. The search first used the visited band nearest the target, and at ff
and N = 16 that rule chose band 4 at -40 C, whose lock point at 125 C reached 1.166 V (model
bench on the block tables of commit `967aaa3`).

The search first accepted a band within 9 counts of the target (half the largest band step plus
two counts, about 14%). At ss with 1.71 V the middle tap, which follows VDD, sits at 0.905 V,
where band 0 counts 52 at N = 20; that band locks at about 1.04 V, inside the control window, but
12 counts failed the calibration. The estimate judges what matters, whether the lock point is
within reach of the preset, and with GAIN = 29 it keeps counts from 50 to 89.

### Tap estimate

The band's count c at V_MID and the GAIN register give the lock point in taps above V_MID:

    offset = (64 - c) * 256 / (c * GAIN)

GAIN is the ring's frequency change per tap step (50 mV) in 1/256 of its frequency. Its reset
value of 29 is 11.3% a tap, from the gain of 2.25 GHz/V near 1 GHz that the loop bench found at
tt (schematic). The sequencer tries the taps from the middle outward (2, 1, 3, 0, 4) and keeps a
later one only when its error |numerator - offset x denominator| is strictly smaller, so the
result is the nearest tap, a tie going toward V_MID. For example, c = 60 with GAIN = 29 gives an
offset of 0.59, so tap 3 (1.00 V). The count is saturated at 255 for the estimate, which only a
forced band can reach, and there every GAIN already points below V_MID.

### Gain count and code

At the chosen tap the step current moves vctrl by about +-30 mV, and the two 256-cycle counts give
the difference D. The pump code that puts the unity-gain frequency at f_c is

    I_cp = 2 pi f_c (1 + C2/C1) N / (R K_v)

and the count difference is D = 256 K_v (V_source - V_sink) / (N f_ref). Eliminating K_v / N,

    code = K / D,   K = 2 pi f_c (1 + C2/C1) * 256 * (V_source - V_sink) / (R * I_LSB * f_ref)

With f_c = 2.5 MHz, C2/C1 = 0.67/40, a step of 59.9 mV in all (tap 3, tt), R = 12.4 kohm,
I_LSB = 0.830 uA and f_ref = 50 MHz (pump_reference and preset_settle benches, schematic, tt),
K = 475.9, so `gain_constant` is 475. Because the step current and the pump's unit current come
from the same reference in the bias cell and the ladder is the filter's res_high_po, the spread
of the resistor, the reference current and the ring gain cancel in the code.

The code is round(K / D) = floor((2K + D) / 2D). A result above 31, or a difference of zero or
less, gives 31, a result below 1 gives 1, and either sets the clamped flag. For example, D = 33
gives code 14, and D = 15 gives 31.7, which is clamped to 31.

### Failed calibration

When the estimate for the band lies more than half a tap step beyond the outer taps
(2 x error > c x GAIN at the nearest tap), calibration fails: STATUS shows it,
the pump stays off, the preset holds vctrl at V_MID, and the output stays on the reference. The
sequencer waits there for a restart, a DIV write or a mode change.

## Lock and loss of lock

While the loop runs, every 256-cycle window is checked. Lock is declared after four windows in a
row with 256 edges within 1. Once locked, a window off by more than 4 (a stalled divider counts
0) clears lock and sets the sticky loss-of-lock flag. With auto-relock set, the sequencer then
moves the output to the reference and restarts from the band search. With auto-relock clear, the
output moves to the reference and the loop keeps running, and lock (and the PLL clock) returns
after four good windows.

A whole window with no FB edge means that the divider has stalled, whether lock was declared or
not. The PFD then holds UP, and vctrl would run to the rail. If the ring has become too fast for
the divider, the stall holds itself, because UP only makes the ring faster. The detector raises
`stalled` at the end of that window and keeps it until the next FB edge reaches the counter. It
also sets the loss-of-lock flag (STATUS[4]), which cannot be cleared while the stall lasts. With
auto-relock set, the sequencer restarts from the band search, where the preset brings the ring
back to V_MID, and a divider that still gives no edge fails the calibration there. With
auto-relock clear, the pump enable goes low and vctrl is held on C1 until FB runs again, and then
the loop pulls in from the held voltage. A stall that begins in the middle of a window is seen at
the end of the next one, one to two windows after it begins (412 and 500 cycles in the logic
bench's stall cases).

## Reference watchdog

When the reference stops, the PFD raises DN at the next FB edge and holds it, because no REF edge
comes to reset it. The DN current slows the ring at once, so the watchdog must stop the pump
within about one FB period, before FB itself slows down. It runs on FB, so it keeps working when
the reference is gone, and it has two checks on the same count: a fast one that gates the pump,
and a slow one that flags the loss and restarts calibration.

The REF domain keeps a 4-bit Gray count of its own edges. The fast check samples that count on
the falling edge of FB and compares it on the next rising edge with the sample taken one FB period
before. When the two are equal, no REF edge came in that period, and `ref_missed` is raised on the
same rising edge. It drops again on the first rising edge after a REF edge has been seen.
For example, with REF edges at 0 and 20 ns and none at 40 ns, and FB falling at 2, 22 and 42 ns,
the samples at 22 and 42 ns are equal and `ref_missed` rises with the FB edge at 60 ns, one FB
period after the missing edge.

Both operands of the comparison are registers, the sample and the one before it, so the
comparison always reads the count that the sample took. Note that in lock FB's falling edge comes
one counter clock (40 ns / N) after REF's rising edge, where the count steps, so `gray_fall` is a
synchroniser flop and may read the old or the new count. A sample that reads the new count in one
period and the old count in the next makes two equal samples and gates the pump for one FB period
(`watchdog-sample-point` in `signoff/pending`). An earlier form compared the live count with the
last sample, and with the slow corner's routed delays the comparison read the old count while the
sample took the new one, so the pump was held off through lock (note "Watchdog's fast check on a
live count"). The
check arms on the first change of the count after reset, so that it never acts before the REF
domain has started to count.

The slow check passes the count through two flops on FB. When 16 FB cycles pass with no change,
`lost_fb` is raised. The flag is passed to the REF domain, which sets the sticky reference-lost
flag and restarts calibration when the reference returns. `lost_fb` clears only after the REF
domain has acknowledged it, so a short loss is never missed. The restart presets vctrl again, so
the droop of the held vctrl while the reference is away does not matter. A Gray count is used
rather than a toggle because a toggle sampled by a divider near half the reference rate can look
still for many cycles (see the note on watchdog aliasing).

The pump enable is

    cp_en = cp_en_sequencer && !lost_fb && !ref_missed

The gate is applied at the output rather than by bringing the sequencer's enable into the FB
domain. The sequencer's enable is low from the band search to the close, so `ref_missed` can only
reach the pump while the loop is closed. During the band search and the gain count FB can run up
to three times faster than REF (band 0 at N = 10), and `ref_missed` then toggles with nothing to
act on. A synchronised enable would add a third REF to FB crossing and would keep the gate off
for two FB cycles after every close, without changing what the pump sees at any other time.

A loss shorter than 16 FB cycles is covered by `ref_missed` alone. The pump comes back within two
FB periods of the first returning REF edge, nothing is flagged, and the loop pulls in again from
the held vctrl. Lock is lost if the window in progress ends more than 4 edges off. Note that
`ref_missed` needs FB edges to change. With the pump held the ring keeps its frequency, so FB
keeps running, but if FB had stopped first, only the lock detector would act. After a longer loss
`lost_fb` keeps the pump off once `ref_missed` has dropped, until the acknowledge from the REF
domain clears it a few cycles into the restart's handover. The pump then runs for the rest of the
handover, and the band search's preset takes over vctrl.

### The fast gate during acquisition

The window between two falling FB edges is empty of REF edges only when the lead of FB over REF
grows past half a period. A ring that is too slow makes windows with two REF edges, so the gate
never takes UP current away. A ring that is too fast trips the gate once for each whole period of
lead that it gains, that is once per cycle slip, and removes one FB period of DN from each slip
cycle. The pull-in of a fast ring is slowed by about its relative frequency error (a few percent
from the preset tap), and acquisition still ends in lock. The settling run closes with FB 1 ns
late, pulls in without a slip and never comes near half a period of lead, so there the gate does
not act (see "Lock detector co-simulation runs"). In the logic bench's start-up cases the gate
acted once between the close and lock at ss with N = 20 and at ff with N = 10, and never in the
other seven, and every case locked 1024 cycles after the close, as before the gate. When the
divider runs again after a stall with auto-relock off, the ring starts far too fast from the vctrl
that was pumped up before the stall was seen, and the gate acted 119 times before lock, which came
1446 cycles after the divider ran again.

## Reference gaps during calibration

A reference gap that ends before the watchdog's 16 FB cycles still stops the sequencer's timers,
while the edge counter keeps counting FB. A count taken across the gap then comes out high by
about the FB cycles that the gap held. At N = 20 and tt, 12 missing REF edges in the sunk gain
count gave code 26 instead of 16, 8 in the sourced count gave code 13, and 8 in band 1's count
kept band 1 instead of band 0. STATUS showed done and then lock each time (note "Reference gaps
in the calibration counts").

`pll_gap_detect` catches such gaps on FB. It takes the watchdog's `ref_edge`, which is high when
the synchronised REF count has moved since the last FB edge, and counts the FB cycles since the
last one. FB runs at most 3.67 times as fast as REF (band 0 at the top of the control window at
ff, 1835 MHz, with N = 10), so the synchronised count moves at least once in every four FB cycles,
and at most three FB cycles in a row see no move. A synchroniser flop that resolves late can add
one, so four quiet FB cycles can occur while the reference runs, and five in a row
(`gap_cycles`) set a sticky flag. The same
threshold holds for FB up to four times REF (200 MHz), the FB clock that the flow times. The flag
crosses to the REF domain through two flops and is cleared once the REF domain's copy has come
back through two flops on FB, as the watchdog does with `lost_fb`.

The sequencer acts on the rising edge of the flag during a band or gain count and in the 8 cycles
after each count ends. It goes back to that count's settle step, with the band, tap and step of
that count, counts again and sets the reference-lost flag (STATUS[5]). The 8 cycles after the
count matter because the count covers the FB edges up to three cycles before its end, and the flag
of a gap that ends there can take three FB periods to rise and two REF cycles to cross. Eight
cycles cover FB down to about 0.4 of REF. The close waits for the 8 cycles after the sunk count,
so the code step takes at least 9 cycles. At any other time the flag is dropped. In particular a
short loss in lock is left to the fast gate and the lock detector, as described above.

Whether a gap is caught depends on the rate r of FB against REF during the count. A gap of g
missing REF edges puts (g + 1) r FB periods between the REF edges on either side of it. The gap is
always caught when (g + 1) r is 6 or more and never when it is below 5, and between the two it
depends on where the FB edges fall. A gap long enough for 16 FB cycles is also flagged by the
watchdog, which restarts calibration.

| Count at N = 20, tt | r | Always caught | Never caught |
|---|---|---|---|
| sunk gain count | 0.965 | 6 or more missing edges | 4 or fewer |
| sourced gain count | 1.08 | 5 or more | 3 or fewer |
| band 1 (count 58) | 0.91 | 6 or more | 4 or fewer |
| band 7 (count 18) | 0.28 | 21 or more | 16 or fewer |

A gap that is not caught adds g r edges to the count, fewer than 6 - r. In a slow band this does not
matter, because the count stays far below the target of 64, and the same holds for a flag that comes
more than 8 cycles late from a count with r below 0.4 (a count below 26). A band that counts 59 to
63 can reach the target and be kept instead of the next faster band. Its lock point then lies at
most 8.5% in frequency above V_MID, about 0.75 of a tap or 38 mV, so the loop still locks inside the
taps, but with that much less room above the lock point for a ring that calibrates cold and runs
hot. In a gain count FB runs within about 10% of REF, so a gap of up to 4 or 5 missing edges can be
missed and adds up to 5 edges to one count. That moves D by as much and the code by up to about 5/D,
20% at D = 25. This is an open item (`calibration-short-gap`).

Note that FB above four times REF during a count would raise the flag without a gap and repeat
the count without end. The block tables reach 3.57 times REF at most (band 0 forced at ff,
N = 10, at the sourced tap 4).

## Modes and restarts

| Mode (CTRL[1:0]) | Output | Core |
|---|---|---|
| 0 run | the PLL clock once locked, else the reference | calibrates and tracks |
| 1 reference bypass | the reference | calibrates and tracks as in run |
| 2 power-down | gated low | off, vreg pulled low by the regulator |

Every recalibration and every power-down first lowers `sel` and waits 8 REF cycles, twice the 4
cycles that the output driver needs to move to the reference. Power-down then lowers `out_en`,
waits another 8 cycles, and turns off the pump, preset, ring, regulator and bias together (`pd`
high). Leaving power-down runs the whole start-up from bias up, in run or bypass. Leaving bypass
puts the PLL clock back only while lock holds.

A restart (the handover, then the band search) starts on any of these:

- CTRL restart written as 1;
- any accepted DIV write while the loop is tracking or after a failed calibration;
- loss of lock, or a lock window with no FB edge, with auto-relock set;
- the reference returning after the watchdog flagged it.

A restart during bias up or precharge is not needed and is ignored, because the band search that
follows latches the registers anyway. This holds for every source above, so precharge always runs
its full 128 cycles. A restart written to CTRL then is dropped, and a reference that the watchdog
flagged and that returns during precharge sets STATUS[5] without a restart. A gap flag during a
count does not restart but repeats that count (see Reference gaps during calibration).

## Registers

Registers are 8 bits, written on a rising REF edge with `reg_we` high and read combinationally.

| Address | Register | Bits | Reset | Notes |
|---|---|---|---|---|
| 0 | CTRL | [1:0] mode, [2] restart, [3] auto-relock, [7:4] sequencer step | mode 0, auto-relock 1 | mode 3 refused; restart reads 0; step read only |
| 1 | DIV | [3:0] M | 10 | 5 to 10 (N = 2M); any other byte refused |
| 2 | BAND | [7] override, [2:0] band | 0 | |
| 3 | CODE | [7] override, [4:0] code | 0 | override with code 0 refused |
| 4 | GAIN | [7:0] ring gain per tap, 1/256 | 29 | |
| 5 | STATUS | [0] lock, [1] calibration done, [2] calibration failed, [3] code clamped, [4] loss of lock or stalled divider, [5] reference lost or gap in a count, [6] refused write, [7] busy | 0x80 | [6:4] sticky, cleared by writing 1 |
| 6 | CAL | [7:5] band, [4:0] code found | 0 | read only; code 0 after a failure |
| 7 | | | 0 | reads 0 |

A refused write leaves the whole register as it was and sets the refused flag. Bits that no field
holds are ignored on a write and read 0. DIV, BAND, CODE and GAIN are latched when a band search
starts, so a write never changes the running loop. A write made during bias up or precharge is
used by that start-up. A DIV write while the loop is
tracking starts a restart on the same edge, which also clears lock, so software that waits for
lock after changing M never sees the old lock. A DIV write during calibration is held until the
calibration closes, and the restart follows at once, before any lock can be declared. BAND and
CODE writes wait for a restart. With the band override set, only that band is counted and it is
taken whatever its count. With the code override set, the gain count still runs and CAL shows
the code it found, but the pump gets the forced code.

STATUS[4] is set by a loss of lock and by a lock window without an FB edge, and a write of 1
cannot clear it while the divider stays stalled. STATUS[5] is set when the watchdog flags a lost
reference and when a reference gap makes the sequencer repeat a count.

The sequencer steps in CTRL[7:4] are 0 off, 1 bias up, 2 precharge, 3 band settle, 4 band count,
5 band check, 6 tap estimate, 7 gain settle, 8 gain count, 9 code, 10 track, 11 failed,
12 handover and 13 shutdown. Busy is set in every step except off, track and failed.

## Verification

The calibration is emulated step by step in `model/pllmodel/calibration.py` (`emulate(blocks,
ratio, gain_nominal)`, or `python3 -m pllmodel.calibration BLOCKS.json N` from the command line),
which the model uses for its bandwidth rows. Its unit tests in `tests/test_calibration.py` work the
synthetic table's steps out in the test itself.

The logic bench (`make logic`, bench `logic`) runs the reset test and then the cases below with
cocotb on Icarus, around a plant that reads the block tables of tt, ss and ff in `tests/cases/`.
They are written by `make cases`, which runs the model bench at each corner, and
`tclsh scripts/cases.tcl --copy CORNER` copies the table of the last model run without a new one. The plant turns band, preset tap and step, M and
the pump into FB edges from the table's frequency, with a per-cycle phase-domain loop (pump charge
from the code and the phase error into R, C1 and C2) once the pump is enabled. FB is high for one
counter clock (2/N of its period), as divcnt makes it. The plant drives each edge of FB early by the
routed netlist's lead for that edge: the delay from a REF edge at the port to the watchdog's
samples clocked by that edge, less FB's clock latency to them, at the flow corner that the table's
corner takes (slow for tt and ss, fast for ff). The zero-delay RTL then samples the REF count as
the routed one would. The leads come from the flow's crossing reports (`make flow`, then
`make delays`, which writes `tests/cases/logic_delays.json` with the commit of the flow run). From
the run at `501e586` they are 1.422 ns (rising edge) and 1.463 ns (falling edge) at the slow corner
and 0.497 and 0.514 ns at the fast one. It sets the
divider's phase to zero three cycles before each count window, so every window holds
floor(cycles x f / (N f_ref)) edges, the count that `emulate` takes. On every REF edge it checks
the mode rules: `sel` high only with the loop running, and no band, M, preset, ring or bias change
until `sel` has been low for 4 cycles, and `pd` only after `out_en` is low.

| Case | What it checks |
|---|---|
| startup, each table at N = 10, 14, 20 | lock, band, tap, code and clamped flag equal `emulate`, bands counted, vctrl in the window, output on the PLL clock; at tt N = 20 the step lengths |
| agreement, each table | band, tap and code equal `emulate` at N = 12, 16 and 18, and with GAIN 3 and 6, which reach the outer taps |
| calibration_fails_slow, _fast | target above band 0 (N = 20) and below band 7 (N = 10): failed in STATUS, pump off, vctrl at V_MID, output on the reference |
| code_clamps | a flat ring: code 31 and the clamped flag, as `emulate` |
| reference_lost_relock, _no_relock | reference stopped for 10 us: pump off within 1.5 reference periods of the first missing edge and never back while it is away, `lost_fb` after 16 to 20 FB cycles, vctrl held, flag set, recalibration and lock on its return |
| reference_lost_short | no pump gating in 300 locked cycles, then the reference stopped for 6 cycles: pump off within 1.5 reference periods, vctrl held, pump back within two periods of the return, nothing flagged, lock again |
| divider_stalled_relock, _no_relock | loss of lock within two windows, output to the reference; with auto-relock a failed recalibration, then lock after a restart; without, the pump gated within two windows and held off with vctrl still, STATUS[4] set, no recalibration, lock again once the divider runs |
| divider_stalled_before_lock | a stall 100 cycles after the close with auto-relock off: pump gated within two windows, vctrl held, STATUS[4] set, lock once the divider runs |
| divider_overspeed_before_lock | 100 cycles after the close at N = 10, a 30-cycle stall pushes the ring above a divider that stops over 650 MHz: with auto-relock a restart within two windows, lock, band and code equal `emulate`, STATUS[4] set |
| restart_in_precharge | CTRL restart written 8 cycles into precharge: precharge of 128 cycles, no handover, lock at the emulated band and code |
| reference_gap_band_count, _sourced_count, _sunk_count | at N = 20 on the tt table, the reference stopped for 8 cycles in band 1's count, 8 in the sourced and 12 in the sunk gain count: that count repeated, band and code equal `emulate`, STATUS done and reference lost, lock |
| reference_gap_sunk_count_end | 5 cycles missing, ending three cycles before the sunk count ends: the flag arrives during the code step and the count is repeated from there, with the checks above |
| div_written_locked | lock cleared and output moved on the edge of the write, relock at the new N; illegal M refused, old value kept, no restart |
| div_written_calibrating | a DIV write during the gain count: no lock seen at the old M |
| overrides | BAND and CODE held until a restart, then the forced band and code, then back to the calibrated ones |
| bypass | bypass entered and left while locked, and a start-up in bypass |
| power_down | the power-down order, nothing running in power-down, then power-down to bypass to run |
| power_down_in_handover | power-down written during a restart's handover: straight to power-down, no recalibration |
| lock_rule | the divider held at exact rates: 258 edges a window never lock, 257 lock after four windows, 260 keep lock, 251 lose it |
| gain_curvature | a ring whose gain varies more than 15% across the window (DR-10): lock and `emulate` agree |
| registers | reset values, read-back, refused mode and code, read-only CAL |

The bench prints `failures` (checks that missed, each also listed with its reason on the error
output), `cases` and `reset_unknown`, the number of outputs that are X or Z after a reset with
every input driven in a plain Icarus testbench. The planted fault `watchdog-wrong-clock.patch`
clocks the watchdog's slow check from the reference. The fast gate still stops the pump, and the
reference-lost cases catch the flag that never comes. The gap cases miss as well, because the gap
detector reads the same synchronised count.
