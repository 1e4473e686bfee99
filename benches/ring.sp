* ring: oscillator range, band overlap and gain through regulator and level shifter

.param band=0
.param hold_start=180n hold_level=160n
.param window=50n gap=60n
.param f_top_band7=600e6
.csparam hold_start={hold_start}
.csparam hold_level={hold_level}
.csparam window={window}
.csparam gap={gap}
.csparam f_top_band7={f_top_band7}

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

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
+ {hold_start+1n} 0.95 {hold_start+hold_level} 0.95
+ {hold_start+hold_level+1n} 1.15 {hold_start+2*hold_level} 1.15)
rctrl ctrl_source vctrl 1k

* bias, regulator, ring and level shifter into the divider's load
.include ring_chain.inc

.include ring_measure.inc

.end
