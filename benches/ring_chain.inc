* Bias, regulator, ring and level shifter from vdd, pd, pre, en, band0 to band2 and vctrl to clk,
* the level shifter's output, loaded as the divide-by-two input, output driver clock input and wire

* bias, with the pump and preset references into diode loads
xbias vdd 0 pd ib_cp ib_ldo ib_pre ib_ls bias
xcp_load ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xpre_load ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1

* regulator, ring and level shifter
xldo vdd 0 vctrl ib_ldo pd pre vreg ldo
xring vreg 0 vdd en band0 band1 band2 ring_out ring
xlvshift vdd vreg 0 ib_ls pd ring_out clk lvshift
cload clk 0 25f
