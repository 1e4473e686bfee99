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

## Fix

The band is now kept when its lock point lies within reach of the preset: the tap estimate,
offset = (64 - c) 256 / (c GAIN) taps, must round to a tap, that is lie within half a step of the
outer taps (2 x error <= c x GAIN at the nearest tap). With GAIN = 29 that keeps counts of 50 to
89, where the 9-count rule kept 55 to 73, so every band that was kept before is still kept. The
RTL and the emulation apply the same rule after the tap estimate, and a band forced through BAND
is always kept.

At ss the loop bench now calibrates band 0 with code 21 at tap 4 (0.997 V), and the loop locks
at 1.039 V with a static phase error of 5.97 ps and a spur of -36.9 dBc (loop bench, ss,
schematic). The model bench at ss gives no failed calibration. The settling run meets the lock
rule 5.94 us after closing, 0.46 us before its end, because it starts 42 mV below the lock point;
that stays a weak point (`ss-top-band` in `signoff/pending`), whose real fix is still a faster top
band at ss or taps that do not follow VDD.
