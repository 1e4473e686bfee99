# Pump on-time read from a PFD that started set

The model's pump noise is weighted by the pump's on-time, which the latency deck takes as the
overlap of UP and DN from 4 to 14 ns, around REF and FB edges that come together at 5 ns. Once
the latency run was lengthened and the PFD's outputs got their three-inverter drivers, the
operating point at ff left the pump's PFD with UP and DN both high, and they stayed high until
the first edges reset them at 5.3 ns. The deck read 1.30 ns of on-time at ff against 0.16 ns
before, and the model's jitter estimate at ff rose from 6.10 to 8.39 ps, 6.16 ps of it from the
pump (clean-clone run at 85494a8).

Fix: the latency deck starts both of its PFDs reset, with their precharge nodes high, as the
loop and pump decks do. Rerun alone at ff, the deck then read 0.135 ns (scratch rerun of the
clean-clone run's deck). A unit test now checks that every block deck sets the start of every PFD
it holds.
