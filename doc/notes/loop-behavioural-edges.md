# Behavioural feedback edges off their phase

The first settling run made its feedback edges with a B-source, a `tanh` of the sine of the
integrated oscillator phase, behind 50 ohm. ngspice places no time point on such an edge, so the
edges crossed VDD/2 up to 10 ps away from the phase they stood for with a 100 ps step limit, and
up to 30 ps with 400 ps (scratch decks `s_100p_35.sp` and `s_400p_70.sp`, tt, 1.4 us). The lock
rule allows 2 ps between two 50-cycle means, so the run could not be judged.

The oscillator is now an XSPICE `d_osc` whose output feeds `d_fdiv` and a `dac_bridge`. Digital
events are time points of the analog solution, so every feedback edge lands where the phase puts
it. Note that `d_osc` takes the frequency at each output transition, so its phase lags the control
by about half an output period. Against an exact integral of the same control waveform that is
0.5 ns at 1 GHz, or 1.1 ps a reference cycle during a 20 MHz ramp over 200 ns (scratch deck
`dosc_test.sp`). With the divider folded into the oscillator at 50 MHz the lag grew to 10 ns, worth
9 degrees at 2.5 MHz (scratch deck `dosc50.sp`), so the oscillator runs at the output frequency
and the divider stays a model of its own, with the measured divider latency as its delay.

The ring's table is sampled every 2.5 mV from the same monotone cubic that the model uses, with
the lock voltage added as a point of its own, so the oscillator runs at exactly N f_ref while it
is held there before closing.
