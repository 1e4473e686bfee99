# ISF kick stopped the transient

The model bench takes the ring's impulse sensitivity from 30 charge kicks into the ring's output
node, a triangular current pulse from a bench source, with a quiet run of the same deck beside
it. The first version used pulses 10 ps wide with a maximum step of 12 ps. Both runs stopped at
the first kick with "Timestep too small" (time step 1.25e-23 s), with and without KLU, even in
the quiet run, where the pulse height is zero and only its breakpoints remain (scratch run at tt,
band 3, vctrl 0.95 V). The same deck without the kick source ran through.

With the pulse widened to 20 ps the runs finish, and the breakpoint times are now written with
nine digits. A 20 ps pulse is still short against the ring's transitions of about 400 ps, so the
kick acts as an impulse.
