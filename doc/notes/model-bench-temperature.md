# Temperature of the other-end decks

The model bench measures the ring, pump, filter and preset a second time at the other end of
the temperature range: -40 C at ss (whose corner is 125 C), and 125 C at ff (-40 C) and at tt.
Its decks include signoff's header, which sets the corner's temperature with its own `.temp`
line, so a `.options temp` line would be overridden or ignored depending on the order.

We put a second `.temp` line right after the header's include, and ngspice takes the last one.
In a scratch deck at tt with `.temp 125` after the header, the log read "Doing analysis at TEMP
= 125.000000 and TNOM = 27.000000". Because a silently ignored temperature would give a second
table equal to the first, the bench checks every log: each "Doing analysis at TEMP" line must
show the temperature that the deck asked for (the corner's, or the one after the header), and
a log with no such line fails the bench as well.
