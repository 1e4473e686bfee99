# outdrv: two flops on the PLL side of the output select

Each side of the output select had one falling-edge flop, whose slave latch gates that side's
clock. The PLL side's request (SEL, EN and RINGON high and the reference enable clear) comes from
the REF domain and can move at any phase of ck. A sample caught mid-swing on a falling ck edge
therefore had only the low half of the period, 0.5 ns at 1 GHz, to settle before ck rose and the
PLL gate opened on it (design review RV-23). The reference side has 10 ns for the same step and
keeps its one flop.

## Change

The PLL side now samples its request through a synchroniser flop, and the enable flop samples the
synchroniser's output `sync`. The new flop is drawn like the enable flop, with transmission-gate
master and slave, a NAND with rstn in the master, a NOR with rst in the slave and weak keepers
(W 0.42, L 1) that lose to the pass gates. `sync` drives only the enable flop's master, so a
metastable sample now has a whole PLL period, less the enable flop's setup, to settle. We did not
measure the latches' resolution time constant, so no failure rate is given here.

rst clears both PLL flops. If it cleared only the enable flop, a synchroniser still holding a
request when the ring stops would hand it on at the first falling edge after the ring restarts,
even with the reference enable set.

ck now drives 14 gates instead of 10, and the estimated wire loads of ck and ckn grew by 1 fF
each. The clock buffers keep their sizes, and the edges at the stub's far end moved by less than
1 ps. CKPLL still sees only the first buffer, so the level shifter's load is unchanged.

## Handover

SEL moves just after a REF rise. When it rises, the reference enable clears on the next REF fall,
and the PLL enable sets on the second or third falling ck edge after that instead of the first or
second, still inside the REF cycle in which SEL rose. When it falls with the ring running, the PLL
enable clears within three PLL periods (6 ns at 500 MHz), before that REF fall, so REF is back on
OUT one REF cycle after SEL. A SEL edge just before a REF fall would cost one more REF cycle, as
in the stop bench's case with ck stuck high. With the ring stopped, rst clears both flops
directly, so the stop cases take the same cycles as before. Every case stays within the 4 REF
cycles of the rows outdrv_stop_high and outdrv_stop_low, and so within the sequencer's wait of 8.

| Handover | One flop | Two flops |
|---|---|---|
| SEL rising to the first PLL edge at OUT, ck at 1 GHz | 11.1 to 12.3 ns | 12.1 to 13.3 ns |
| SEL rising to the first PLL edge at OUT, ck at 500 MHz | 13.1 to 13.3 ns | 15.1 to 15.3 ns |
| SEL falling to REF at OUT, ck running at 1 GHz or 500 MHz | 1 REF cycle | 1 REF cycle |
| SEL and RINGON falling, ck stopped high / low | 2 / 1 REF cycles | 2 / 1 REF cycles |

## Runs

The stop bench ran as `signoff sim signoff/pll.toml outdrv_stop --corner C` at `d405ed7` (one
flop) and at `6187444` (two flops), schematic. Every row was met in both.

| Corner | Cycles high / low, before | Shortest pulse, before | Rise / fall (ps), before | Cycles high / low, after | Shortest pulse, after | Rise / fall (ps), after |
|---|---|---|---|---|---|---|
| tt | 2 / 1 | 0.980 | 52.2 / 44.6 | 2 / 1 | 0.989 | 52.1 / 44.7 |
| ss | 2 / 1 | 0.957 | 66.0 / 59.8 | 2 / 1 | 0.962 | 66.5 / 60.2 |
| ff | 2 / 1 | 0.998 | 42.2 / 33.7 | 2 / 1 | 0.987 | 41.3 / 34.2 |

The handover bench keeps ck running, at 1 GHz in one driver and 500 MHz in another, and moves SEL
up at 41.3 ns and down at 101.3 ns, 0.3 ns after a REF rise. It ran as
`make outdrv-handover CORNER=C` at `6187444`. The one-flop figures come from the same deck run on
the outdrv netlist of `d405ed7`. No pulse at OUT was shorter than 0.95 of its clock's half period.

| Corner | First PLL edge, 1 GHz / 500 MHz, before (ns) | REF cycles, before | Shortest pulse, before | First PLL edge, 1 GHz / 500 MHz, after (ns) | REF cycles, after | Shortest pulse, after |
|---|---|---|---|---|---|---|
| tt | 11.17 / 13.17 | 1 / 1 | 0.973 | 12.20 / 15.20 | 1 / 1 | 0.983 |
| ss | 12.29 / 13.29 | 1 / 1 | 0.953 | 13.34 / 15.34 | 1 / 1 | 0.957 |
| ff | 11.08 / 13.08 | 1 / 1 | 0.997 | 12.10 / 15.10 | 1 / 1 | 0.987 |
