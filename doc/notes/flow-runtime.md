# Run time of the logic's flow

The first complete run of pll_logic through the stock flow (core utilisation 30%, placement density
0.55, one thread) took 16 minutes with other simulations sharing the machine. Global routing took
239 s and detailed routing 617 s, and every other step together less than a minute. Synthesis gives
2,689 cells, 406 of them flops.

Most of the time went to the detailed router's pin access. The flow's scripts run it before global
routing and at the start of detailed routing, and once more when the antenna repair after routing
inserts a diode and routes again. Each pass took 2 to 3.5 minutes on one thread. Stacks sampled from
a pass put about half of it in the row patterns, which grow with the number of placed cells, and a
third in the access points of each distinct master. The routing itself took about 5 minutes from
some 1,100 violations at the first iteration. Every run with three access points a pin (below) ended
its routing with one antenna violation, each time on a short net (in one run the net into the D pin
of `u_sequencer.sel`) that the check after global routing had not reported. The flow's own repair
cleared it with a diode, and that repair is what cost the third pin access.

We tried these, each a scratch run from synthesis to the final report (not committed):

| Change | Threads | Result |
|---|---|---|
| Library cut to about 60 masters (DONT_USE on the complex gates and the _0 sizes), utilisation 45% | 1 | 106 distinct instances instead of 200 and 7% more cells; pin access no shorter, 15.6 minutes in all |
| ABC's area script | 1 | 3,206 cells after synthesis instead of 2,689; stopped there |
| Utilisation 35% and placement density 0.40, so that the cells spread over the core | 1 | routing 3.8 minutes instead of 4.9, 13.9 minutes in all |
| The same, with antenna repair at a 30% ratio margin after global routing | 1 | the violation after routing came all the same; 13.6 minutes |
| Utilisation 35% and density 0.40 on two threads | 2 | 8.1 minutes, the same layout as with one thread (the flow's database checksums agree at every step) |
| Then detailed routing with one access point a pin (`-min_access_points 1`) in place of three | 2 | 5.0 minutes: pin access 25 s instead of 61, routing 84 s instead of 139, no antenna violation after routing |

Pin access alone on the placed database with one thread took 49 s with one access point a pin
against 134 s with three, the two running side by side.

The flow keeps utilisation 35%, density 0.40 and one access point a pin in detailed routing, and
runs on two threads. Pin access before global routing still asks for three, because the flow's
script gives that step no arguments, and it is now the longest single step (78 s of the 92 s of
global routing with two threads, in the bench's run). The flow bench then took 312 s with two
threads and 498 s with one, with the same layout and figures. Should a later change bring back an
antenna violation after routing, the flow's repair still clears it, at the cost of one more pin
access and routing pass.
