* supply: settled ring frequency shift for a 1% VDD step, and supply rejection of the regulator

.param band=3 vc=0.95 start=80n level=140n window=80n
.csparam start=80n
.csparam level=140n
.csparam window=80n

* supply behind 0.5 ohm: nominal, +1%, nominal, -1%, nominal, each step a 1 ns ramp
vsupply supply 0 dc {vdd} ac 0 pwl(
+ 0 {vdd} {start+level} {vdd}
+ {start+level+1n} {1.01*vdd} {start+2*level} {1.01*vdd}
+ {start+2*level+1n} {vdd} {start+3*level} {vdd}
+ {start+3*level+1n} {0.99*vdd} {start+4*level} {0.99*vdd}
+ {start+4*level+1n} {vdd})
rsupply supply vdd 0.5
xbias vdd 0 pd ib_cp ib_ldo ib_pre ib_ls bias
xcp_load ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xpre_load ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1

* control inputs behind 50 ohm
vpd pd_source 0 0
rpd pd_source pd 50
vpre pre_source 0 0
rpre pre_source pre 50
ven en_source 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_source en 50
vband0 band0_source 0 {vdd*(band-2*floor(band/2))}
rband0 band0_source band0 50
vband1 band1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
rband1 band1_source band1 50
vband2 band2_source 0 {vdd*floor(band/4)}
rband2 band2_source band2 50

* control voltage as the loop filter would hold it
vctrl_source ctrl_source 0 {vc}
rctrl ctrl_source vctrl 1k

* regulator, ring and level shifter
xldo vdd 0 vctrl ib_ldo pd pre vreg ldo
vring_meter vreg vreg_ring 0
xring vreg_ring 0 vdd en band0 band1 band2 ring_out ring
xlvshift vdd vreg_ring 0 ib_ls pd ring_out clk lvshift
cload clk 0 25f

* the ring's average load for the AC run, open during the transients
rring vreg 0 1e9

.include supply_measure.inc

.end
