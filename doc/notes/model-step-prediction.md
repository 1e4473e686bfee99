# Model step prediction off by 10%

The model's first step prediction solved the continuous loop G(s), with the half-period sampling
delay and the latency taken by a sixth-order Pade approximant. We checked it against the
behavioural loop at N = 20 (a scratch copy of `benches/loop_behavioural.sp`: XSPICE PFD, ideal
pump, Kvco 1.5 GHz/V), started at the lock voltage with the feedback edges held away from the PFD
until 10 ns, so that the loop saw a clean 1.93 ns phase step. Over the first 2 us the prediction
was off by 10.4% of the step, and by 8.2% with C1 started 10 mV high. The same model without the
sampling delay was off by 5.0% and 4.8%.

The half-period delay stands for the sampler's phase lag near the crossover, which the phase
margin must carry. A charge pump, though, delivers a short pulse at each edge and holds nothing
over the period, so the settling after a step follows the sampled loop more closely than either
continuous form.

The step prediction and the lock time now use the sampled loop: each edge's charge lands on vctrl
as an impulse one latency after the edge, and the loop runs open between edges. On the same two
behavioural runs it is off by 2.1% and 3.2%. Bandwidth and phase margin still come from G(s) with
the half-period delay.
