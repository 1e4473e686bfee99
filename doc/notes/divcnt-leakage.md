# divcnt: dynamic nodes leaking at slow clocks

With plain 9-transistor TSPC flops, the counter miscounted with CK at 50 MHz at ss (1.71 V, 125 C). In the scratch run `work/div/tb_cnt_low.sp` (div2 and divcnt, 100 MHz input, M = 7) the FB period came out as 12.9 input periods instead of 14. With a 10 ns clock phase, subthreshold leakage at 125 C discharges the precharged stage-2 node and the stage-3 output while they are held only by charge.

Each flop now has a PMOS on the stage-2 node, gated by its own output (L 0.3), and a weak inverter (L 0.5) back from the output inverter onto the stage-3 node. The same run then gives 14. The keepers slow the counter a little. In the scratch runs of `work/div/tb_cnt.sp` at ss it still divides correctly with CK at 0.9 GHz, but fails with CK at 1.2 GHz.
