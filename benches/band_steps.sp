* band_steps: frequency step between adjacent bands at V_MID, through regulator and level shifter

* Band 7 runs first and gets the ring's start; every later band gets hold_band after its
* change. The frequency is counted over whole cycles in the last window of each hold, and again
* one gap earlier for the drift. The time step gives 25 points a cycle at 1.6 GHz, above band 0
* at V_MID at every corner (1.43 GHz at ff in the ring bench).
.param hold_start=200n hold_band=80n window=30n gap=35n tmax=25p
.csparam hold_start={hold_start}
.csparam hold_band={hold_band}
.csparam window={window}
.csparam gap={gap}
.csparam tmax={tmax}

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* control inputs behind 50 ohm
vpd pd_source 0 0
rpd pd_source pd 50
vpre pre_source 0 0
rpre pre_source pre 50
ven en_source 0 pulse(0 {vdd} 1n 50p 50p 1 2)
ren en_source en 50

* bands 7, 6, ... 0: band b holds from hold_start + (6 - b) hold_band, band 7 from 0
vband0 band0_source 0 pwl(0 {vdd}
+ {hold_start} {vdd} {hold_start+100p} 0
+ {hold_start+hold_band} 0 {hold_start+hold_band+100p} {vdd}
+ {hold_start+2*hold_band} {vdd} {hold_start+2*hold_band+100p} 0
+ {hold_start+3*hold_band} 0 {hold_start+3*hold_band+100p} {vdd}
+ {hold_start+4*hold_band} {vdd} {hold_start+4*hold_band+100p} 0
+ {hold_start+5*hold_band} 0 {hold_start+5*hold_band+100p} {vdd}
+ {hold_start+6*hold_band} {vdd} {hold_start+6*hold_band+100p} 0)
rband0 band0_source band0 50
vband1 band1_source 0 pwl(0 {vdd}
+ {hold_start+hold_band} {vdd} {hold_start+hold_band+100p} 0
+ {hold_start+3*hold_band} 0 {hold_start+3*hold_band+100p} {vdd}
+ {hold_start+5*hold_band} {vdd} {hold_start+5*hold_band+100p} 0)
rband1 band1_source band1 50
vband2 band2_source 0 pwl(0 {vdd}
+ {hold_start+3*hold_band} {vdd} {hold_start+3*hold_band+100p} 0)
rband2 band2_source band2 50

* control voltage at V_MID
vctrl_source ctrl_source 0 0.95
rctrl ctrl_source vctrl 1k

* bias, regulator, ring and level shifter into the divider's load
.include ring_chain.inc

.include band_steps_measure.inc

.end
