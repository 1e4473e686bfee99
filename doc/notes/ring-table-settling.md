# Ring table read low

The loop bench first measured the ring table with a fresh ring start for every point and read the
frequency 10 to 40 cycles later. Starting the ring is a load step of about 0.5 mA on the regulator,
whose output recovers only after 300 to 400 ns, so the table read about 6% low. The predicted lock
voltage at tt was 0.977 V, while the loop locked at 0.948 V (loop bench, tt), and the preset then
started the loop 49 mV from lock instead of 20 mV. That run was still 3.4 ps from settled after
5 us.

The ring table is now one run for every band at V_MID and one run across the taps. The ring starts
once, the first point is held 600 ns, and every later point 150 ns, with the frequency taken over
16 cycles at the end of each point. The same table at tt then predicts 0.948 V.
