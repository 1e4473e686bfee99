# No calibration at ss for N = 20

At ss (1.71 V, 125 C) the loop bench stopped before its first loop run, because the emulated
calibration failed at N = 20. The preset ladder hangs from VDD, so its middle tap sits at
0.9046 V instead of 0.95 V, and there the fastest band (0) runs at about 830 MHz. The band search
counts 52 divider edges where 64 are wanted, 12 off against the 9 that it accepts, and calibration
leaves the pump off (loop bench, ss, run of 03:08 UTC: band 0 gives 888.6 MHz at 0.95 V and
1126.6 MHz at 1.15 V).

The fix belongs to the ring's range or to the tap ladder: either band 0 must reach 1 GHz with
margin at the lowest tap voltage of the ss corner, or the taps must not follow VDD. The loop bench
now prints `locked = 0` and `calibration_failed = 1` when calibration leaves code 0, instead of
stopping with an error, so that the lock row reads a failed lock rather than a missing figure.
