# FB edge at the PFD slowed by the logic's clock input

The settling run and the pump bench used to drive FB with a 100 ps ramp behind 50 ohm, while in
the core FB comes from divcnt's output inverter. Both now drive FB through a copy of that stage
(`benches/fb_stage.inc`), with the loads that the net carries on the chip. With the logic's clock
input on the same net (a clkbuf_4 pin and about 80 um of route, 10 fF), the FB edge at the PFD was
190 ps from 10 to 90% at tt against 125 ps without it (a small deck of the stage driving the
PFD's schematic, tt), and the settling run settled at -29.1 ps of static phase error (loop bench
at tt, band 0, code 16, PFD and pump extracted) against +6.13 ps with the ramp in the clean-clone
run at 802a235. The zero-charge point of the PFD and pump moves
with the difference between the REF and FB edges, so a load on FB that the PFD does not need
costs static phase error.

Fix: divcnt now gives the logic its own buffered copy, FBL, taken from the load node ld through
two inverters (W 0.84/0.42, then 1.68/0.84). FB goes to the PFD alone, and its edge is 125 ps
again. pll_core's FB pin carries FBL; the PFD's input is the internal net fbpfd, which the loop
decks probe for the skew. The divider_ratio bench loads FB with the PFD and FBL with the logic.
