# Block decks that did not reproduce

A rerun of the loop bench's own ring deck read band 0 at 0.75 V 2.5% fast (740.1 against
721.7 MHz, tt), with the bias core at another point (xbias.nb 0.871 against 0.852 V). We first
took this for the bias settling elsewhere after gmin stepping fails. The cause is the simulator
mode instead. The sign-off's start-up file sets `ngbehavior=hsa`, and a deck run alone in ngspice without
it evaluates the kit's instance expressions differently. The same ring deck without that line
gives 740.07 MHz and nb 0.8714 V, and its dynamic gmin stepping then completes. With the line,
dynamic gmin stepping fails, true gmin stepping completes, and the deck gives 721.66 MHz, which is
the committed table's value. The mode moves every device, not only the bias (the ring's load
current rises from 185.8 to 188.7 uA at the same vreg). A `pre_set ngbehavior=hsa` line in the
deck does not help, because ngspice reads the mode before the deck.

With the mode set, the bias point does not depend on the operating point search. Every block deck
was cut to its operating point and run with gmin stepping, with source stepping only and with
`noopiter`, each with and without a nodeset of the bias, at the corner's temperature and at the
other end of the range (scratch decks of the deck check, 66 runs a corner). The largest spread of
any bias node among the searches that converged is given below.

| Corner | Other temperature | Largest bias node spread |
|---|---|---|
| tt, 27 C, 1.8 V | 125 C | 0.59 mV (NG, regulator deck) |
| ss, 27 C, 1.8 V | 125 C | 0.04 mV (NC, preset deck) |
| ff, 27 C, 1.8 V | -40 C | 0.12 mV (TL, pump deck) |
| ss, -40 C, 1.71 V | 125 C | 0.26 mV (NG, preset deck) |
| ff, 125 C, 1.71 V | -40 C | 0.18 mV (NC, preset deck) |

Where source stepping alone fails, ngspice ends with its transient operating point, and that one
left the start-up node X at 10.0 instead of 1.8 mV (latency deck, ss, -40 C, 1.71 V). None of the
decks reaches that fallback with the default search, but it shows that a DC search can land
beside the real point.

## Fix

Every generated deck now runs one thread and starts its bias from the bias cell's own start-up.
For each temperature the bias alone is held in power-down for 100 ns, released, and run for 1 us
with `uic`, and its DC point is solved from a nodeset at the end of that run. Every deck sets its
bias nodes to that point, prints its own bias point after an op, and fails unless every node lies
within 1 mV of the start. The nodes that hang from VDD (PB, XM, PR) are compared as their drop
from VDD, because a deck's load current lowers VDD behind the bench's 0.5 ohm (PB moved 0.8 mV
with it in the preset deck at tt, 125 C). Compared that way, the largest offset of any deck at
any of the five corners above is 0.35 mV (TL, ring noise deck, ff, 125 C). A block run whose log
does not name the HSPICE mode fails.

The ring group of band 0 at 0.75 and 0.95 V, run twice in separate ngspice processes with the kit's
tt models, gives 721.66 and 1122.26 MHz both times.

## Latency deck

The latency deck had the same kind of fault in its divider. The counter starts in whatever state
the DC point leaves it, and that state moves with the search. At tt with the schematic cells the
first FB edge came at 31.6 ns without the bias nodeset and at 19.6 ns with it, so the 30 ns run
failed with no feedback edge in the first case. From a count below 2 the counter takes 17 counts
of 2 ns to reach its loop, so the run now lasts 50 ns. Both starts then give a divider delay of
567.0 to 567.3 ps.

## Resolution of the slow bands

The model bench at tt with these decks gives the committed ring table exactly for bands 0 to 3,
while bands 4 to 7 moved by up to 0.12% (band 6 at 1.15 V, 484.56 to 483.99 MHz), although their
bias point changed by microvolts only. Band 6 alone moved by up to 0.03% when the maximum time
step went from 47.2 to 47.0 ps, and by up to 0.14% when it was halved (scratch decks, tt). The
slow bands' figures therefore carry about 0.1% from the time step of the third ring group, while
a rerun of the same deck gives the same table to the last digit.
