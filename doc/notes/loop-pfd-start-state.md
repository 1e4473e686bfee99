# PFD started in the wrong state in the settling run

In the settling run at tt the loop closes with the feedback 1 ns late, which asks for up current.
For the first six reference cycles after the pump was enabled the cycle mean of vctrl instead fell
from 1.0068 to 0.9021 V, the ring slowed, the skew ran out to 10.7 ns and the PFD slipped a cycle
before the loop recovered. Lock came 4.74 us after closing, and the model, which has no such start,
missed the settling run's phase error by 10 times the step (step_error_pct 1029, loop bench, tt,
schematic).

The cause is the order of the first edges, not the pump. The bench placed the first reference edge
20.25 ns into the run, while the behavioural divider's first feedback edge came at 1.25 ns. The
PFD saw the feedback first and raised DN, the reference edge 19 ns later reset it, and the next
feedback edge 1 ns after that raised DN again. From then on the PFD read the 1 ns lag as a 19 ns
lead and held DN for 95% of every cycle, so the pump sank its full current as soon as it was
enabled. Probing UP, DN and the pump's source nodes in a copy of the tt deck showed DN high at rest
and node b held low.

We now let the first reference edge come as early as 0.1 ns, so that with the feedback late it
precedes the first feedback edge and the PFD starts in the state that the phase error implies. The
same copy of the deck then pulled in without a slip (skew 999, 828, 779, 734 ps over the first
cycles after closing, vctrl rising). The run from the other side never had the problem, because
there the feedback edge leads.

The chip can meet the same hazard: the PFD runs before the pump is enabled, and its state at the
closing edge depends on which input came first. Clearing the PFD until the closing reference edge
would remove it. That change to the PFD is not made yet and stands in `signoff/pending`.

The first floor we chose, 0.2 ns, was not enough at ff, where the feedback's first edge comes at
1.19 ns (shorter divider latency): the reference 1 ns ahead of it fell under the floor, was moved a
cycle on, and the ff settling run slipped the same way (step_error_pct 1159, clean-clone run). With
the floor at 0.1 ns the ff run pulls in without a slip (24.7%, loop bench rerun at ff).
