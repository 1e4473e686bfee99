# Reference-domain paths of the first sequencer

The first sequencer decoded the synchronised Gray count, subtracted the window's start, took the
error from the target, compared it with the best band and chose the next step, all in one REF
cycle, and it computed each tap candidate's product, difference, magnitude and comparison in one
cycle too. Mapped by Yosys and ABC onto sky130_fd_sc_hd at ss, 100 C, 1.60 V and checked in
OpenSTA with ideal clocks and no wires (a scratch check, not the project's flow), the worst REF path
took 22.8 ns against the 20 ns period.

The decoded count now has its own register, a band count is judged on a cycle of its own after the
window (129 cycles a band), and each tap candidate takes two cycles, one for its error and one for
the comparison, with the candidate's offset loaded from a register. The same scratch check gives
12.3 ns for the worst REF path. The FB domain's 12-bit incrementer takes 2.9 ns, which holds up to
about 290 MHz before placement, so the flow has to time FB at the fastest divider output in use
(about 260 MHz, band 0 forced at N = 10 at ff).

Two slips made while restructuring were caught by the logic bench: the tap estimate left one cycle
before its last comparison, so the outer tap 4 was never chosen (cases `agreement_tt`, with GAIN 3
and 6), and a step list without the tracking step sent a locked loop to power-down through the
default branch (case `agreement_ff`).
