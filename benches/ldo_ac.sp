* ldo_ac: regulator loop gain and VCTRL to VREG response, ring running and ring off

.param vmid=0.95 band=3

* Each regulator has its own supply and bias, so the three small-signal runs do not couple.

* ring running: bias, regulator, ring and level shifter, band 3 at V_MID
vsupply_on supply_on 0 {vdd}
rsupply_on supply_on vdd_on 0.5
xbias_on vdd_on 0 0 ib_cp_on ib_ldo_on ib_pre_on ib_ls_on bias
xcp_load_on ib_cp_on ib_cp_on vdd_on vdd_on sky130_fd_pr__pfet_01v8 w=1 l=1
xpre_load_on ib_pre_on ib_pre_on vdd_on vdd_on sky130_fd_pr__pfet_01v8 w=1 l=1
vpre_on pre_on_source 0 0
rpre_on pre_on_source pre_on 50
ven en_source 0 pwl(0 0 2n 0 2.05n {vdd})
ren en_source en 50
vband0 band0_source 0 {vdd*(band-2*floor(band/2))}
rband0 band0_source band0 50
vband1 band1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
rband1 band1_source band1 50
vband2 band2_source 0 {vdd*floor(band/4)}
rband2 band2_source band2 50
vctrl_on ctrl_on_source 0 dc {vmid} ac 0
rctrl_on ctrl_on_source vctrl_on 1k
xldo_on vdd_on 0 vctrl_on ib_ldo_on 0 pre_on vreg_on ldo
vring_meter vreg_on vreg_ring 0
xring vreg_ring 0 vdd_on en band0 band1 band2 ring_out ring
xlvshift vdd_on vreg_ring 0 ib_ls_on 0 ring_out clk lvshift
cload clk 0 25f
rring vreg_on 0 1e9
ifb_on 0 xldo_on.fb dc 0 ac 0
ireg_on 0 vreg_on dc 0 ac 0

* ring off, PRE low: only the regulator's own load
vsupply_off supply_off 0 {vdd}
rsupply_off supply_off vdd_off 0.5
xbias_off vdd_off 0 0 ib_cp_off ib_ldo_off ib_pre_off ib_ls_off bias
xcp_load_off ib_cp_off ib_cp_off vdd_off vdd_off sky130_fd_pr__pfet_01v8 w=1 l=1
xpre_load_off ib_pre_off ib_pre_off vdd_off vdd_off sky130_fd_pr__pfet_01v8 w=1 l=1
xls_load_off ib_ls_off ib_ls_off vdd_off vdd_off sky130_fd_pr__pfet_01v8 w=1 l=1
vpre_off pre_off_source 0 0
rpre_off pre_off_source pre_off 50
vctrl_off ctrl_off_source 0 dc {vmid} ac 0
rctrl_off ctrl_off_source vctrl_off 1k
xldo_off vdd_off 0 vctrl_off ib_ldo_off 0 pre_off vreg_off ldo
ifb_off 0 xldo_off.fb dc 0 ac 0
ireg_off 0 vreg_off dc 0 ac 0

* ring off, PRE high: the precharge state
vsupply_pre supply_pre 0 {vdd}
rsupply_pre supply_pre vdd_pre 0.5
xbias_pre vdd_pre 0 0 ib_cp_pre ib_ldo_pre ib_pre_pre ib_ls_pre bias
xcp_load_pre ib_cp_pre ib_cp_pre vdd_pre vdd_pre sky130_fd_pr__pfet_01v8 w=1 l=1
xpre_load_pre ib_pre_pre ib_pre_pre vdd_pre vdd_pre sky130_fd_pr__pfet_01v8 w=1 l=1
xls_load_pre ib_ls_pre ib_ls_pre vdd_pre vdd_pre sky130_fd_pr__pfet_01v8 w=1 l=1
vpre_pre pre_pre_source 0 {vdd}
rpre_pre pre_pre_source pre_pre 50
vctrl_pre ctrl_pre_source 0 dc {vmid} ac 0
rctrl_pre ctrl_pre_source vctrl_pre 1k
xldo_pre vdd_pre 0 vctrl_pre ib_ldo_pre 0 pre_pre vreg_pre ldo
ifb_pre 0 xldo_pre.fb dc 0 ac 0
ireg_pre 0 vreg_pre dc 0 ac 0

.include ldo_ac_measure.inc

.end
