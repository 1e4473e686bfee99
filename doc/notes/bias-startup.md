# Bias start-up stuck at a low current

In the first cut of the bias cell the start-up sense device MS3 was W 1 L 1 and the pull-up on node X was a single pfet of W 0.42 L 8. In the DC check at ff (scratch deck `p_ff.sp`, work folder of the bias cell) the reference settled at 2.3 uA with X at 1.46 V, so the kick device MS4 never turned off and held the core at a false operating point.

The pull-up is now two W 0.42 L 8 devices in series (about 1 uA) and MS3 is W 4 L 1, which can sink about 40 uA once the core runs. X then sits below 5 mV at every corner and the outputs read 10.0 to 10.5 uA. Note that a single pfet of L 20 cannot be used for the pull-up, because the ss model stops with a negative Pclm at that length.
