# Loop measurements read from the wrong edges and levels

The first loop figures took the spur from the output's rising edges alone. The review of the first
loop found that the falling edges carry 1.5 times the rising edges' 50 MHz modulation, so the
sideband of the output itself was 2 to 2.5 dB higher than the figure (FFT of the output of the
first tt run). The static phase error used
the midpoint of each waveform's extremes as its threshold, which an overshoot of the reference
moved to 0.907 V, and the figure moved from -18 to -4 ps between thresholds of 0.6 and 1.2 V.
Neither was caught, because the tests still passed with the spur taken at 2 F_ref, with REF and
FB swapped, with power or phase error averaged over the whole run and with falling edges.

The spur is now fitted to both edge sets at once, each with its own offset and a common period
and tone, which gives the tone in the phase of the output's fundamental. The transistor run also
prints the larger sideband of the output's spectrum as a second figure. Every edge is taken at
half of its signal's own supply (VDD/2 for REF, FB and OUT).

The spectrum first read 2.1 dB low on a test clock with a known tone. It resampled the output at
64 points an output period, and linear interpolation of 20 ps edges at 15.6 ps spacing moved the
edges toward the grid. At 256 points a period it agrees with the edge fit within 0.1 dB.

The tests now hold known answers for each of those cases: a 100 MHz tone beside the 50 MHz one,
a feedback edge late and early, a supply current that changes at the window's start, a skew that
settles only in the last 100 cycles, clocks with unequal duty cycles, and a reference with slow
edges and one overshoot to 2.6 V. Applied one at a time to a copy of the code, each mutation fails
at least one test, except taking the output's falling edges for its period, which gives the same
period when both edges share it.
