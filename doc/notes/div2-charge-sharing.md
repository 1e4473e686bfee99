# div2: lost state at 100 MHz

The first balanced version shared one clocked PMOS at the top of stage 1 between both halves. In the scratch run `work/div/tb_div2.sp` at ss (1.71 V, 125 C, 100 MHz input) the divider output toggled every clock cycle instead of every second one. While CK was high, the shared node fed charge through the data PMOS whose gate had just gone low, so the idle x node rose to about 0.7 V and slowly discharged y.

Each half now has its own clocked PMOS, placed next to x (MPC, MPCB). The node above it can still charge, but it can no longer reach x while CK is high. The same run then divides correctly at 50 and 100 MHz at ss, and at 100 MHz at tt and ff.
