# despur-ringpll datasheet

despur-ringpll is a clock multiplier for SKY130 at 1.8 V. It takes a 50 MHz reference and
drives a 500 to 1000 MHz clock into a clock spine, with the ratio N set from 10 to 20 in even
steps. The ring oscillator runs from a regulator driven by the loop filter, so the ring sees little
of the chip's supply noise, and a dynamic PFD with a source-switched charge pump keeps the
reference spur low. The IP has two parts: the analog core `pll_core` and the start-up logic
`pll_logic` in SystemVerilog, which powers the core up, picks the ring's band and the pump code,
and watches lock and the reference.

```
 ref ──► pfd ──UP/DN──► cp ──► lpf ── vctrl ──► ldo ── vreg ──► ring ──► lvshift ──┬──► outdrv ──► spine stub
          ▲              ▲           ▲                            ▲ band[2:0]       │     ▲ ref
          │           code[4:0]   preset ◄── ladder taps, ±step                     │
          └────────────── fb ◄── divcnt (M = 5..10) ◄── div2 ◄──────────────────────┘
 bias ──► currents for cp, ldo, preset, lvshift          logic (ref domain): sequencer, lock detect, registers
```

The ring has eight bands (0 fastest, 7 slowest) that overlap, and the loop works inside a control
window of 0.75 to 1.15 V on vctrl. Before the loop is closed, the logic counts divider edges
against the reference to choose the band, presets vctrl to the nearest ladder tap, and measures
the ring's gain with a small step so that the pump code gives a loop bandwidth of about 2.5 MHz at
every N and corner.

## Pins

### Analog core

The core's control inputs are static levels from flops of `pll_logic` in the REF domain. The
band, M, the preset, `RING_EN` and `PD` may change only after `SEL` has been low for 4 REF cycles,
and `PD` may rise only after `OUT_EN` is low, because the output driver needs that long to hand
the output over to the reference. The logic keeps this order.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| `VDD`, `VSS` | supply | | 1.8 V supply (1.71 to 1.89 V) and ground |
| `REF` | in | REF | 50 MHz reference, full swing, with a 10 to 90% edge of 80 ps or less at the pin. Every bench here drives REF with 100 ps ramps, 80 ps from 10 to 90%. A slower edge moves the static phase error late |
| `PD` | in | REF | high turns bias, regulator, ring, pump and preset off and pulls vreg low |
| `CP_EN` | in | REF, and FB | pump enable, dropped by the watchdog (FB domain) one FB period after a missing REF edge |
| `CODE4` to `CODE0` | in | REF | pump current in units of about 0.83 uA at tt, 1 to 31 |
| `PRESET_EN` | in | REF | preset drives vctrl and C1 to the selected tap |
| `TAP2` to `TAP0` | in | REF | ladder tap 0 to 4, 0.85 to 1.05 V in 50 mV steps at 1.8 V (the ladder follows VDD) |
| `STEP0`, `STEP1` | in | REF | step current into the tap (`STEP0`, about +30 mV) or out of it (`STEP1`) for the gain count |
| `LDO_PRE` | in | REF | regulator precharge |
| `RING_EN` | in | REF | ring enable |
| `BAND2` to `BAND0` | in | REF | ring band, 0 fastest to 7 slowest |
| `M3` to `M0` | in | REF | counter ratio M from 5 to 10, N = 2M |
| `SEL` | in | REF | high puts the PLL clock on `OUT`, low puts `REF` there |
| `OUT_EN` | in | REF | low holds `OUT` low |
| `OUT` | out | PLL clock or REF | output clock into the spine |
| `FB` | out | FB | the divider's buffered copy for `pll_logic`, the output frequency over N; the PFD takes the divider's own output inside the core |

### Logic

| Port | Direction | Domain | Function |
|---|---|---|---|
| `ref_clk` | in | REF | reference clock, the same net as the core's `REF` |
| `rst_n` | in | asynchronous | reset, active low, released into each clock domain through two flops |
| `fb` | in | FB | the core's `FB`, clock of the edge counter and the reference watchdog |
| `reg_addr[2:0]`, `reg_wdata[7:0]`, `reg_we` | in | REF | register write, taken on a rising REF edge |
| `reg_rdata[7:0]` | out | REF | register at `reg_addr`, combinational |
| `pd`, `cp_en`, `code[4:0]`, `preset_en`, `tap[2:0]`, `step[1:0]`, `ldo_pre`, `ring_en`, `band[2:0]`, `m[3:0]`, `sel`, `out_en` | out | REF (`cp_en` also FB) | to the core pins of the same names, each from a flop except `cp_en` |

## Operation

### Start-up

After reset the output carries the reference and the core is powered down. The sequencer then
starts the core and closes the loop, in run and bypass mode alike.

| Step | What happens | REF cycles | Time at 50 MHz |
|---|---|---|---|
| Bias up | `PD` low | 64 | 1.28 us |
| Regulator precharge | `LDO_PRE`, `RING_EN`, preset at the middle tap (0.95 V) | 128 | 2.56 us |
| Band search | from band 7 down, 64 cycles to settle, a 64-cycle count and a cycle to judge each band, up to the first band that reaches the target | 129 a band, 1 to 8 bands | 2.6 to 20.6 us |
| Tap estimate | lock point from the count and GAIN, nearest tap chosen | 12 | 0.24 us |
| Gain count | preset at that tap, step sourced, then sunk, 64 + 256 cycles each | 640 | 12.8 us |
| Code | round(K / D) from the count difference D | 9 to 33 | 0.18 to 0.66 us |
| Close | preset released and pump enabled on one REF edge | 1 | 0.02 us |
| Lock detect | four 256-cycle windows in a row with 256 FB edges, within 1 | 1024 or more | 20.5 us or more |

The loop closes about 980 to 1910 cycles (20 to 38 us) after bias up starts, and lock is declared at
least 1024 cycles later, when `SEL` moves the PLL clock onto `OUT`. The loop itself settles in a
few microseconds (see the lock times below), so the lock detector sets the time to lock. The
lengths of every step as the logic bench ran them, typical and worst over its cases and corners,
are in "Start-up and mode timing".

When the band's lock point lies more than half a tap step beyond the outer taps, the
calibration fails. STATUS shows it, the pump stays off, vctrl is held at the middle tap and the
output stays on the reference until a restart.

### Modes

| Mode (CTRL[1:0]) | Output | Core |
|---|---|---|
| 0 run | the PLL clock once locked, otherwise the reference | calibrates and tracks |
| 1 reference bypass | the reference | calibrates and tracks as in run |
| 2 power-down | held low | off, vreg pulled low |

Every recalibration and every power-down first lowers `SEL` and waits 8 REF cycles for the
output to move to the reference. The output driver needs 1 of them with the ring running and
up to 2 with it stopped, and it moves to the PLL clock within the REF cycle in which `SEL` rises,
with no short pulse at either change. Power-down then lowers `OUT_EN`, waits 8 more cycles and
raises `PD`. Leaving power-down runs the whole start-up, in run or bypass. Leaving bypass puts
the PLL clock back only while lock holds.

A restart (the handover, then the band search) follows a write of 1 to CTRL's restart bit, an
accepted DIV write while the loop runs or after a failed calibration, a loss of lock or a stalled
divider with auto-relock set, and the return of a reference that the watchdog flagged as lost.
A restart is not taken during bias up and precharge, which always run their full length.

While the loop runs, a 256-cycle window more than 4 edges off clears lock and sets the sticky
loss-of-lock flag. With auto-relock the output moves to the reference and the loop recalibrates.
Without it the output moves to the reference and lock returns after four good windows. A window
with no FB edge at all, before or after lock, is a stalled divider. It sets the same flag and
restarts calibration with auto-relock. Without auto-relock it drops `CP_EN` until FB runs again,
so that UP does not drive vctrl to the rail. The watchdog drops `CP_EN` after one FB period
without a REF edge, so that vctrl is held on C1. After 16 such cycles it flags the reference as
lost, and the logic recalibrates when the reference returns. A shorter gap during a calibration
count (five FB cycles without a REF edge) makes the logic repeat that count and also sets the
reference-lost flag.

### Registers

Registers are 8 bits wide, written on a rising REF edge with `reg_we` high and read
combinationally. A refused write leaves the register unchanged and sets the refused flag.

| Address | Register | Bits | Reset | Notes |
|---|---|---|---|---|
| 0 | CTRL | [1:0] mode, [2] restart, [3] auto-relock, [7:4] sequencer step | mode 0, auto-relock 1 | mode 3 refused, restart reads 0, step read only |
| 1 | DIV | [3:0] M | 10 | 5 to 10 (N = 2M), any other byte refused |
| 2 | BAND | [7] override, [2:0] band | 0 | used from the next restart |
| 3 | CODE | [7] override, [4:0] code | 0 | override with code 0 refused, used from the next restart |
| 4 | GAIN | [7:0] ring gain per tap in 1/256 | 29 | 11.3% a tap |
| 5 | STATUS | [0] lock, [1] calibration done, [2] calibration failed, [3] code clamped, [4] loss of lock or stalled divider, [5] reference lost or gap in a count, [6] refused write, [7] busy | 0x80 | [6:4] sticky, cleared by writing 1; [4] not while the divider stays stalled |
| 6 | CAL | [7:5] band, [4:0] code found | 0 | read only, code 0 after a failure |
| 7 | | | 0 | reads 0 |

DIV, BAND, CODE and GAIN are latched when a band search starts, so a write never disturbs the
running loop. For example, writing DIV = 8 while locked at N = 20 clears lock on the same edge,
moves the output to the reference and relocks at N = 16. The sequencer steps in CTRL[7:4] are
0 off, 1 bias up, 2 precharge, 3 band settle, 4 band count, 5 band check, 6 tap estimate, 7 gain
settle, 8 gain count, 9 code, 10 track, 11 failed, 12 handover and 13 shutdown.

## Electrical characteristics

Every figure in this section comes from the clean-clone run of `.ci/run` at commit `b6e3144`
(`signoff run signoff/pll.toml` and `signoff run signoff/pfdcp.toml`), unless it says otherwise.
In that run the PFD and the pump are simulated as their extracted layouts (capacitance only) in
every bench that uses them, and every other block as its schematic (xschem leaf cells with
estimated wire loads), all in ngspice with the kit's models. The source column says which.

| Source | Meaning |
|---|---|
| schematic | the bench holds no PFD or pump, so every block in it is a schematic |
| extracted front end | PFD and pump extracted, every other block a schematic |
| model | the phase-domain model, fed by the model bench's block measurements at that corner (extracted front end) |
| extraction | the drawn cell alone, extracted |

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss | slow | 1.71 V | 125 C | high |
| ff | fast | 1.89 V | -40 C | low |

### Frequency range and loop

| Parameter | Conditions | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|---|
| Lowest output frequency | band 7, vctrl 0.75 V | 500 MHz or less | 172 MHz | 137 MHz | 231 MHz | ring, schematic |
| Highest output frequency | band 0, vctrl 1.15 V | 1000 MHz or more | 1451 MHz | 1126 MHz | 1834 MHz | ring, schematic |
| Smallest overlap of adjacent bands | share of the narrower band's span | 10% or more | 76.8% | 72.0% | 80.4% | ring, schematic |
| Band steps | adjacent bands at vctrl 0.95 V | 10 to 28% | 20.9 to 22.6% | 21.6 to 23.8% | 18.7 to 20.4% | band_steps, schematic |
| Loop bandwidth | open-loop unity-gain frequency, N = 10 to 20 after trim | 1.75 to 3.25 MHz | 2.40 to 2.57 MHz | 2.39 to 2.64 MHz | 2.43 to 2.54 MHz | model |
| Phase margin | smallest over N = 10 to 20 | 55 degrees or more | 65.2 | 63.6 | 65.0 | model |
| Pump code after trim | N = 10 to 20 | 1 to 31 | 15 to 18 | 13 to 21 | 17 to 19 | model |
| Lock voltage's distance inside the control window | smallest over N | 0 mV or more | 130 mV | 64 mV | 152 mV | model |
| Lock time | from 2 ns of phase error, vctrl at the lock voltage, until the skew stays within 100 ps | reported only | 0.62 us | 0.60 us | 0.60 us | model |
| Lock in the settling run | N = 20 from the preset tap with the feedback 1 ns late, until two 50-cycle means of the skew agree within 2 ps | | 4.50 us | 5.76 us | 3.64 us | loop, extracted front end with a behavioural oscillator |
| Lock on transistors | N = 20, settling run, then the whole core locked for six cycles and through a 300 ps reference step | locked | locked | locked | locked | loop, extracted front end |
| Model against the transistors | largest difference of the skew after a 300 ps reference step, share of the step | 20% or less | 2.35% | 7.00% | 2.86% | loop transistor run against the model |

The calibration picks band 0 and code 16 at tt, band 0 and code 21 at ss, and band 2 and code 19
at ff for N = 20, and the loop locks at vctrl 0.885, 1.039 and 0.957 V. The settling run takes
longer than the model's lock time because it starts up to 42 mV from the lock voltage, where the
charge on C1 decays with R C1 (0.5 us), and because its rule is far tighter than 100 ps.

### Clock quality and supply

| Parameter | Conditions | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|---|
| Static phase error in the loop | N = 20, untrimmed, REF with an 80 ps edge, mean skew over the last 50 cycles, default simulator tolerance (see below) | 50 ps or less | -0.58 ps | -16.5 ps | +15.2 ps | loop settling run, extracted front end with a behavioural oscillator |
| Zero-charge skew of PFD and pump | no mismatch, REF with an 80 ps edge, worst of vctrl 0.75, 0.95 and 1.15 V, FB from a copy of the divider's output stage, reltol 1e-5 | 19 ps or less | 2.14 ps | 18.8 ps | 16.0 ps | pump, extracted front end |
| Static phase error with mismatch | REF with an 80 ps edge, worst of 10 mismatch samples at the calibrated code (16, 21, 19), vctrl 0.75, 0.95 and 1.15 V | 80 ps or less | 22.3 ps | 44.2 ps | 32.5 ps | pump, extracted front end |
| Reference spur | 50 MHz offset, output at 1.0 GHz, locked | -33 dBc or less (stretch -35) | -64.7 dBc | -69.2 dBc | -64.3 dBc | loop transistor run's locked stretch, extracted front end |
| Random jitter (estimate) | integrated from 10 kHz to 25 MHz, worst N | 12 ps or less (stretch 9) | 7.30 ps (N = 16) | 9.84 ps (N = 14) | 6.05 ps (N = 18) | model |
| Random jitter at 1.0 GHz (estimate) | the same, N = 20 | | 6.89 ps | 6.78 ps | 5.48 ps | model |
| Frequency shift for a 1% supply step | settled, either direction | 0.1% or less | 0.015% | 0.035% | 0.005% | supply, schematic |
| Supply rejection, vreg over VDD | 1, 10 and 50 MHz, ring's average load in band 3 at 0.95 V | | -55, -38, -27 dB | -54, -35, -28 dB | -55, -42, -28 dB | supply, schematic |
| Power | locked at 1.0 GHz, every block, regulator included | 14 mW or less at tt | 5.04 mW | 4.99 mW | 5.86 mW | loop transistor run's locked stretch, extracted front end |

The jitter is an estimate. ngspice's transients are noiseless, so the model takes the noise of
the pump, the filter resistor, the regulator and a ring stage from `.noise`, turns the ring's
noise into phase noise with its impulse sensitivity function (measured with charge kicks), and
integrates the loop's output phase noise. Budget lines of 0.5 ps for the reference and 1.0 ps for
the divider and PFD are added in power. The spur is fitted to the phase of both output edges over
the transistor run's six-cycle locked stretch; the output's spectrum over the same stretch gives
-77.2, -69.4 and -60.7 dBc. The loop's settled skew moves by about 20 ps with the simulator's
tolerance (the tt transistor deck settles near -21 ps at reltol 1e-4), so the static phase error
of the loop is known to about 20 ps; the pump bench's zero-charge skew, at reltol 1e-5, is the
better figure for the PFD and pump alone.

### Drawn front end

The PFD and the pump are judged on their own as laid out (`signoff/pfdcp.toml`, which signed off
with PASS in the same run). Neither cell has a violation in Magic's full rules or the kit's KLayout
deck (antenna and density rules were not run), and netgen matches the layouts to their
schematics (28 devices and 6 ports in the PFD, 45 devices and 12 ports in the pump). The wiring
adds 53.4 fF in the PFD and 603 fF in the pump.

| Parameter | Conditions | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|---|
| Overlap of UP and DN | coincident REF and FB, PFD loaded by the pump | 250 ps or less | 160.0 ps | 197.1 ps | 135.0 ps | pfd_reset, extraction |
| UP-to-DN edge difference | the larger of the rise and the fall difference, coincident REF and FB | 5 ps or less | 1.85 ps | 2.32 ps | 1.51 ps | pfd_reset, extraction |
| Net charge a cycle | UP and DN overlapping 250 ps, code 16, worst of vctrl 0.75, 0.95 and 1.15 V | 0.5 fC or less | 0.208 fC | 0.173 fC | 0.262 fC | cp_charge, extraction with the bias cell's schematic |

### Logic

The logic bench runs the RTL in Icarus with cocotb around a plant built from the block tables of
tt, ss and ff. It ran 45 cases with no failed check, and no output was unknown after reset.

The flow bench takes the RTL through Yosys and the stock OpenROAD flow for sky130_fd_sc_hd and
times the routed block with the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty and a 5% derate. REF is timed at 20 ns and FB at 5 ns (200 MHz, band 0 at the window top
at ff over N = 10) with its high time of one counter clock (1.09 ns), and the two-flop
synchronisers' crossings are bounded by one FB period. The slow corner's worst setup path is the
FB domain's reset release into a falling-edge flop of the watchdog, which gets FB's high time.

| Parameter | Conditions | Limit | Value | Bench, source |
|---|---|---|---|---|
| Setup slack | slow corner, 5% derate | 0 ns or more | 0.334 ns | flow, routed logic |
| Hold slack | slow corner, 5% derate | 0 ns or more | 0.307 ns | flow, routed logic |
| Setup slack | fast corner, 5% derate | 0 ns or more | 0.701 ns | flow, routed logic |
| Hold slack | fast corner, 5% derate | 0 ns or more | 0.125 ns | flow, routed logic |
| Route violations | DRC and antenna after detailed routing | 0 | 0 | flow, routed logic |

## Area

| Part | Area | Source |
|---|---|---|
| Analog core, device area | 52 010 um2 | sum of W x L of every transistor, MIM capacitor and resistor in the model bench's netlists (extracted front end), so the drawn core will be larger |
| PFD layout | 249.6 um2 (25.6 x 9.75 um) | drawn |
| Pump layout | 3527 um2 (45.7 x 77.3 um) | drawn |
| Logic | 28 215 um2 of cells (2 667 placed cells, 396 flops after synthesis) on a 280 x 280 um die at 41% utilisation | flow bench, routed, run at b6e3144 |

## Plots

![Tuning curves at tt](plots/tuning_tt.png) ![Tuning curves at ss](plots/tuning_ss.png)
![Tuning curves at ff](plots/tuning_ff.png)

The tuning curves show every band's measured points and the monotone cubic through them that the
model uses. They are drawn by `make plots` from the block tables in `tests/cases/`, which the model
bench wrote at commit `c89f14d` (`make cases` in a fresh clone; the ring through its regulator and
level shifter, schematic; the PFD and pump extracted). They are the tables of the model bench in
the clean-clone run at the same commit, whose jitter figures they give again.

![Phase noise at tt](plots/phase_noise_tt.png)

The phase noise is the model's estimate at tt for N = 20 (band 0, code 16), drawn by `make plots`
from the tt block table in `tests/cases/` (commit `c89f14d`, extracted front end) with the band
search that keeps its stopping band, where the model gives 6.89 ps. Near 1 MHz the regulator and the filter
resistor set the noise, and below 100 kHz the pump does.

![Lock transient at tt](plots/lock_tt.png)

The lock transient is from the loop bench at tt in the clean-clone run at commit `c89f14d` (PFD
and pump extracted, every other block schematic): the settling run with the behavioural oscillator
and divider, then the whole core locked for six cycles and through a 300 ps reference step.
`make lock` draws it again from a new run.

![PFD layout](plots/pfd_layout.png) ![Pump layout](plots/cp_layout.png)

![Routed logic](plots/logic_routed.png)

The layouts are drawn from the GDS of `make layout` by `scripts/layout_png.py`, and the routed
logic from the flow's final database by `tclsh flow/picture.tcl` after `make flow`.

## Not met and open

Every row of the specification is met in the run at `b6e3144`, except the jitter stretch goal, which
gates nothing (`signoff/pending` holds every open item with its reason).

| Row | Limit | Best | Worst | State |
|---|---|---|---|---|
| Random jitter, stretch goal (estimate) | 9 ps or less | 6.05 ps (ff) | 9.84 ps (ss) | stretch goal missed at ss (model) |

The loop's static phase error moves by about 20 ps with the simulator's tolerance (the tt
transistor deck settles near -21 ps at reltol 1e-4 against about 0 ps at the default), so it is
known to about that much. The model agrees with the transistor core within 1.9 to 6.0% of a
300 ps phase step.

Runs outside CI with open cases:

| Run | State |
|---|---|
| Reference stopped in a transistor loop run (`make watchdog-cosim`) | at commit 9c5e0b6 the pump off 47.2, 44.8 and 46.6 ns after the last reference edge at tt, ss and ff (125 C, 1.71 V) with the reference stopped low (at ss also high), vctrl 8.5, 8.9 and 17.0 mV lower by the end and held within 0.034 mV/us; at ff at b97a3d5, 965 mV lower without the watchdog; with the reference back after 160 ns at tt the pump was on again 33.4 ns later, and the loop relocked 1.68 us after the return, within 0.2 mV of vctrl at the stop (run at 0cabcfc); the return at ss and ff is not run |
| Whole loop on transistors (`make lock-whole`) | at commit c89f14d locked at tt, ss and ff with -3.05, -17.71 and +11.29 ps, 2.5, 1.2 and 3.9 ps from the settling runs |
| Lock detector in a settling run (`make lock-cosim`) | locked after its four windows (20.48 us after closing) on the logic's FB copy at tt (commit b97a3d5), ss and ff (commit 6c8f92a) |

Not part of the IP yet: the layout of every block except the PFD and the pump, a top cell joining
`pll_core` and `pll_logic`, and clearing the PFD until the closing reference edge (the PFD runs
before the pump is enabled, so at closing it may hold the state of the opposite phase error).

Known weak points, from the schematic runs unless they say otherwise:

| Item | State |
|---|---|
| Top band at ss | band 0 runs at about 830 MHz at the middle tap (0.905 V at 1.71 V), so N = 20 starts from tap 4, 42 mV below its lock point, and the settling run meets the lock rule 5.76 us after closing, 0.64 us before its end |
| Ring gain in the whole core | held at the settling run's voltage, the whole core runs 0.75, 0.56 and 0.40% fast against the ring table at tt, ss and ff, with its gain 0.7 to 0.9% below the table's (loop bench held runs, extracted front end); the cause of the offset is not found |
| REF and FB edges | REF reaches the PFD with the edge of its pin (see Pins) and FB with the divider's 101 to 171 ps, so the zero-charge skew spans -18.8 ps (ss) to +16.0 ps (ff); matched buffers in front of the PFD are not built |
| Ring gain spread | the relative gain of the bands in use spans 1.30 to 2.52 per volt over corners and crossings |
| Band steps at the crossings | 15.4 to 32.2%, beyond the planned range at ss -40 C, and 27.9% with ff transistors and high passives |
| Pump source nodes at ss and -40 C | they lag by 7.96 ps at the zero-charge skew, against the 5 ps held at tt, ss and ff (crossing run at c89f14d) |
| Step over pump current | 4.2% spread (one sigma) over ten mismatch samples at tt, against a 3% budget; over temperature it drifts 2.55% at ff with 1.71 V and 4.56% with ss transistors and low passives, against 2% |
| Regulator current | about 1 mA at tt, against 0.5 mW in the power budget for regulator and bias |
| Regulator offset | -20 mV at ff, 125 C and 1.71 V, leaving 40 dB of DC supply rejection at the window top |
| Bias currents when cold | IB_LDO and IB_LS settle at 6.95 to 8.24 uA at -40 C, below the 9 uA their consumers were sized for |
| Gain count | count differences of 22 to 29 move the code 3.5 to 4.5% a count, against a 2% budget |
| Short reference gaps in calibration | a gap of up to 4 or 5 missing REF edges during a gain count is not seen and adds as many edges to that count, which can move the code by about 20%; in the band search such a gap can keep a band that counts 59 to 63, which locks up to 38 mV above the middle tap |
| Ring start | the ring frequency creeps 0.06 to 0.12% over 450 ns after a start while vreg is flat |
| Logic timing | FB is timed at 5 ns with its 1.09 ns high time (0.334 ns of setup slack at the slow corner in the run at b6e3144), and FB at about 260 MHz (band 0 forced, vctrl above the window) is not timed |
| Watchdog's fast check | it samples the REF count on FB's falling edge, one counter clock after REF's edge in lock, where the count steps; at the slow corner with N = 20 a sample may read the old count after one read the new, which gates the pump for one FB period |
