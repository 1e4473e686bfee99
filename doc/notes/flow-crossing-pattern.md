# An SDC pattern that named no synchroniser

The watchdog's flag is acknowledged from REF to FB through `ack_sync`, and only its first stage may
take the crossing's bound. The first SDC picked that flop with `u_watchdog.ack_sync?0?*/D`, to keep
the brackets of the bus index out of the pattern. In OpenSTA's patterns `?` does not stand for a bus
bracket, so the pattern named nothing. OpenSTA took that as a warning (STA-0363, pin not found) and
timed the acknowledge as an ordinary REF to FB path against the 5 ns FB period (synthesised netlist
at ss, 100 C, 1.60 V, a scratch check before the first flow run). It met that timing, so no slack
showed the slip.

The SDC now names the flop as `u_watchdog.ack_sync[0]*/D` inside braces, which OpenSTA matches
literally. The flow script reads each corner's timing log after routing and fails on any warning
that cites a line of the SDC, so a constraint that names nothing stops the flow bench.
