# Settling run stalled on the regulator fit

The behavioural regulator of the settling run first used the model's rational fit of the measured
vctrl-to-vreg response, an XSPICE `s_xfer` of three zeros and four poles. That fit spans the whole
table, up to 500 MHz, and puts a pole pair at 340 MHz and a zero pair in the right half-plane near
1.3 GHz. ngspice then took steps of 1e-14 s and the first 120 ns of the run did not finish in
400 s (loop bench, tt, and scratch deck `real_d.sp`). The same deck with a single pole ran 300 ns in
6 s.

The settling run now fits the table only up to 50 MHz, twenty times the loop bandwidth, with at
most two zeros and two poles, and takes the lowest order within 1% of the DC gain. At tt that is a
pole pair at 34 MHz (Q about 0.6), a zero at 27.6 MHz and a right-half-plane zero at 220 MHz, 0.45%
from the table, and 300 ns ran in 6.6 s (scratch deck `real_h.sp`). The model keeps its own fit over
the whole table; the two differ only above 50 MHz, where the loop gain is far below one.
