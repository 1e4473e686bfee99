# Loop bench lost its preset voltage

The first whole-loop run at tt started with vctrl at 0.914 V instead of the 0.997 V it was preset
to (deck `loop_edges.sp`, tt). With the ring stopped, the level shifter's self-biased input sits at
its own switching point, so the divider's clock was at mid-rail. The operating point then failed
gmin and source stepping, and ngspice's pseudo-transient fallback does not hold `.ic` values.

The loop bench now starts the core in power-down, as the sequencer does. The level shifter output
is held low, the operating point converges directly and keeps the preset on vctrl and C1. PD falls
at 2 ns and the ring is enabled at 20 ns. The regulator then needs about 600 ns to come up, because
its compensation node slews on the 20 uA tail, so the pump is enabled only after 800 ns.
