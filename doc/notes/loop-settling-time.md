# Loop run length

The plan ran the loop for 4 us after the pump is enabled. The behavioural loop
(`make behavioural`, N = 20, 20 mV preset error, 2 ns phase error) still drifted 3.2 ps between the
last two 50-cycle means after 4 us, against the 2 ps that lock allows. The slow tail of a type-II
loop decays with R C1 (0.5 us here), and a preset error on C1 feeds it. The run is now 5 us after
the pump is enabled, after which the same deck drifts 0.35 ps.
