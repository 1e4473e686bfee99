# Transistor run restarted in power-down

The ten-cycle transistor run starts from the node voltages that the lead-in writes at its end
(`wrnodev`), so that the regulator and ring do not start again. In the first try the restart deck
kept the lead-in's power-down pulse (50 ns) and ring enable (70 ns), so the core went down again:
the output stopped from 0 to 150 ns and the first feedback edge came at 151 ns, seven reference
cycles late, and the figures were meaningless (scratch run `dev.sim.loopdev`, tt). A restart now
holds power-down low and the ring enabled from zero, and takes every node voltage except those that
sources drive and vctrl and C1, which it sets itself.

The same run showed how long the lead-in has to be. With the regulator of today the output
frequency is within 0.01% of its final value 130 ns after the ring is enabled (200 ns into the
run) and stays there to 600 ns, and C1 moves by less than 0.01 mV with the pump off (lead-in of
`dev.sim.loopdev`, tt, band 2 at 0.9495 V). The lead-in is therefore 14.6 reference cycles
(292 ns), and its frequency is taken over the last two.

A reference edge that arrives after a restart can pair with the wrong feedback edge, because the
PFD may hold a stale UP or DN from the lead-in. The restart therefore sends one extra reference
edge 3 ns after the first feedback edge, which clears the PFD, and places the next one at the
chosen skew ahead of the second feedback edge, where the pump is enabled.

## Start voltage of the ten cycles

The ten cycles first started at the lead-in's C1 voltage moved by its frequency error over the
table's gain (1512 MHz/V at 1.006 V, band 1). At tt the whole core ran 1.94% fast at 1.0084 V,
where the ring table predicts 0.36%, and the step of -12.8 mV left it 0.24% slow: the skew grew by
50 ps a cycle to 548 ps, and the run missed the 0.1% period limit (loop bench, tt). A second
lead-in now continues from the first at the corrected voltage, and the two give the core's own
gain by their secant, which sets the start of the ten cycles. With a second lead-in of 5 cycles
the secant read 2244 MHz/V, and the ten cycles passed the count, period (0.064%) and sign checks,
but started 271 ps off and still corrected 145 ps at their end, so the spur came out at -32.7 dBc
(scratch run `dev.sim.loopdev`, tt). The second lead-in is now 8 cycles, so that the regulator has
six cycles to settle before the frequency is taken. Note that the core's gain and offset differ
from the ring table's by far more than the table's 0.1% settling, so the settling run's oscillator
is not quite the core's.
