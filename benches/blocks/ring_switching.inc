* Ring with EN high at its DC point, where every stage sits at its switching point, with the
* bias, the regulator and the band and control voltage held
.include supply_bias.inc
xload_ib_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_pre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_ls ib_ls ib_ls vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
vctrl ctrl_source 0 {ctrl_level}
rctrl ctrl_source vctrl 1k
vb0 b0_source 0 {vdd*(band-2*floor(band/2))}
rb0 b0_source b0 50
vb1 b1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
rb1 b1_source b1 50
vb2 b2_source 0 {vdd*(floor(band/4)-2*floor(band/8))}
rb2 b2_source b2 50
ven en_source 0 {vdd}
ren en_source en 50
vpre pre_source 0 0
rpre pre_source pre 50
xldo vdd 0 vctrl ib_ldo pd pre vreg ldo
xring vreg 0 vdd en b0 b1 b2 ring_out ring
