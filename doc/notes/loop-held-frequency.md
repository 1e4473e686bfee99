# Core frequency read while the output still carried the reference

The transistor run's start was set from lead-ins whose frequency was taken from OUT over their
last two reference cycles. OUT carries REF until the output select has switched to the ring, and
after a start from power-down that happens about 13 reference cycles in, inside the window of a
14.6-cycle lead-in. A held run with two levels 15 mV apart read the core at +1.3% against the
ring table and its gain at 1203 MHz/V against the table's 1932, and the transistor run started
from there was 0.41% off in frequency, so its stretch was refused (loop bench at tt, band 0).
The first divider edge after power-down also comes only at about 256 ns, so the first level held
only two feedback cycles.

Fix: the held run takes the frequency from the feedback edges (N over the mean FB period) and
holds its first level six cycles past the 14.6-cycle start. The same core then read +0.75% and
1913.7 MHz/V against the table's 1932.1, and the ready run at the interpolated voltage was within
0.009% of N f_ref (scratch run at tt on the committed table). The large secant gains that the
lead-ins gave before (2014 to 2870 MHz/V) probably came from the same window.
