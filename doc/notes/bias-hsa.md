# Bias current depends on the ngspice compatibility mode

The sign-off runs ngspice with `ngbehavior=hsa`. Our first scratch decks ran without it and gave 10.3 uA per output at tt, while the same netlist under the sign-off settings gave 9.1 uA (deck `bb.sp`, tt). The device and resistor values alone did not change, so the difference comes from how the mode evaluates the kit's instance expressions in the beta multiplier.

R1 was shortened from L 38 to L 36 to bring tt back to 10.1 uA. Every scratch deck now runs with a local `.spiceinit` that copies the sign-off lines, and new decks should do the same.
