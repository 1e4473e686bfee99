# outdrv: reference enable stuck high

In the first schematic of outdrv the output carried only REF, with SEL high from the start (scratch deck `work/outdrv/s1.sp`, tt). The reference enable never cleared, so the PLL request was never granted.

The cause was a net name used twice. The internal node of the clear gate's NMOS stack and the slave node of the reference flop were both labelled `rs1`, so the stack pulled the slave node to about 0.2 V and the latch could not be written. The clear gate's stack nodes are now `cl1` and `cl2`.

While looking for this we also made the four keeper inverters of the two flops weak (W 0.42, L 1), so that a pass gate always wins against a keeper during the short clock overlap. With both changes the deck selects CKPLL normally.
