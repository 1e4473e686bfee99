# Loop bench lost its preset voltage

The first whole-loop run at tt started with vctrl at 0.914 V instead of the 0.997 V it was preset
to (deck `loop_edges.sp`, tt). With the ring stopped, the level shifter's self-biased input sits at
its own switching point, so the divider's clock was at mid-rail. The operating point then failed
gmin and source stepping, and ngspice's pseudo-transient fallback does not hold `.ic` values.
Holding the core in power-down during the operating point mended tt and ss, but at ff the
operating point still failed and vctrl started at 0.776 V (deck `loop_edges.sp`, ff).

The loop bench now skips the operating point (`uic`). Only vctrl, C1's top plate and the PFD's
precharge nodes have initial values, and the core is held in power-down for the first 50 ns, which
brings every other node to its power-down state, as the sequencer's bias step does. The ring is
enabled at 70 ns. The regulator then needs 400 to 600 ns to come up, because its compensation node
slews on the 20 uA tail, so the pump is enabled only after 800 ns. The bench now also fails when
vctrl is more than 10 mV from its preset just before the pump is enabled. Start-up coupling moves
it by about 5 mV at ff (scratch deck `ffuic.sp`).
