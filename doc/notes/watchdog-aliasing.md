# Watchdog aliasing near half the reference rate

The first reference watchdog sampled a flop that toggled on every REF edge, through two flops on
FB. With the ff table at N = 20 the band search starts in band 7, where FB runs at 0.49 of the
reference, so FB's period was within 2% of the toggle's period and the sampled toggle stood still
for tens of FB cycles. The watchdog flagged a lost reference about every 60 cycles and the band
search restarted for ever (logic bench, case `startup_ff_n20`, RTL with the provisional ff table).
Any divider period close to a whole number of toggle periods does the same.

The reference domain now keeps a 4-bit Gray count of its edges, and the watchdog counts FB cycles
in which the synchronised count does not change. The count's period is 16 REF cycles, longer than
any FB period in use (at most about 6 REF cycles: the ring bench's lowest frequency at ss,
168 MHz, divided by 20), so every FB sample sees it move as long as the reference runs. The same case now locks, and the reference-lost cases still
see the pump disabled 16 to 20 FB cycles after the reference stops.
