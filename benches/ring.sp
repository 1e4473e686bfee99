* ring: oscillator range, band overlap and gain through regulator and level shifter

.param band=0
.param hold_start=180n hold_large=160n hold_small=150n
.param window=50n gap=60n
.param f_top_band7=600e6
.csparam hold_start={hold_start}
.csparam hold_large={hold_large}
.csparam hold_small={hold_small}
.csparam window={window}
.csparam gap={gap}
.csparam f_top_band7={f_top_band7}

* supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xbias vdd 0 pd ib_cp ib_ldo ib_pre ib_ls bias
xcp_load ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xpre_load ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1

* control inputs behind 50 ohm
vpd pd_source 0 0
rpd pd_source pd 50
vpre pre_source 0 0
rpre_in pre_source pre 50
ven en_source 0 pulse(0 {vdd} 1n 50p 50p 1 2)
ren en_source en 50
vband0 band0_source 0 {vdd*(band-2*floor(band/2))}
rband0 band0_source band0 50
vband1 band1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
rband1 band1_source band1 50
vband2 band2_source 0 {vdd*floor(band/4)}
rband2 band2_source band2 50

* control voltage as the loop filter would hold it
* Starting the ring is a load step on the regulator, so the first level is held
* longest. Every hold must exceed window plus gap, and the settling row says
* whether the holds still suffice after a change to the regulator.
vctrl_source ctrl_source 0 pwl(
+ 0 0.75 {hold_start} 0.75
+ {hold_start+1n} 0.90 {hold_start+hold_large} 0.90
+ {hold_start+hold_large+1n} 0.95 {hold_start+hold_large+hold_small} 0.95
+ {hold_start+hold_large+hold_small+1n} 1.00 {hold_start+hold_large+2*hold_small} 1.00
+ {hold_start+hold_large+2*hold_small+1n} 1.15 {hold_start+2*hold_large+2*hold_small} 1.15)
rctrl ctrl_source vctrl 1k

* regulator, ring and level shifter
xldo vdd 0 vctrl ib_ldo pd pre vreg ldo
xring vreg 0 vdd en band0 band1 band2 ring_out ring
xlvshift vdd vreg 0 ib_ls pd ring_out clk lvshift

* divide-by-two input, output driver clock input and wire
cload clk 0 25f

.include ring_measure.inc

.end
