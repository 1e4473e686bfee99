* ring table: frequency, vreg and vreg load of a group of bands across the control window
.options klu
.include supply_bias.inc
xload_ib_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_pre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1

* control voltage as the loop filter would hold it, band and enable, all from the schedule
vctrl ctrl_source 0 pwl(0 0)
rctrl ctrl_source vctrl 1k
vb0 b0_source 0 pwl(0 0)
rb0 b0_source b0 50
vb1 b1_source 0 pwl(0 0)
rb1 b1_source b1 50
vb2 b2_source 0 pwl(0 0)
rb2 b2_source b2 50
ven en_source 0 pwl(0 0)
ren en_source en 50
vpre pre_source 0 0
rpre pre_source pre 50

* regulator, ring, level shifter and divider input
xldo vdd 0 vctrl ib_ldo pd pre vreg ldo
xring vreg 0 vdd en b0 b1 b2 ring_out ring
xlvshift vdd vreg 0 ib_ls pd ring_out ck lvshift
xdiv2 vdd 0 ck half div2
cw_ckpll ck 0 8f
.probe i(xring,1) i(xlvshift,2)
.save v(ck) v(vreg) v(vdd) v(xbias.nb) v(xbias.pb) v(xbias.ns) v(xbias.x) v(xbias.xm) v(xbias.ng)
+ v(xbias.od) v(xbias.tl) v(xbias.sr) v(xbias.pr) v(xbias.nc) v(xbias.nr) v(xbias.xr)

.control
set num_threads=1

* Schedule: the window up in one band and down in the next, one hold a point. The driver writes
* the waves, because it reads each point's window from the same schedule.
alter @vctrl[pwl] = [ $ctrl_wave ]
alter @vb0[pwl] = [ $b0_wave ]
alter @vb1[pwl] = [ $b1_wave ]
alter @vb2[pwl] = [ $b2_wave ]
alter @ven[pwl] = [ $en_wave ]

* bias point
op
foreach node nb pb ns x xm ng od tl sr pr nc nr xr
  let bias = v(xbias.$node)
  echo "bias_$node = $&bias"
end
echo "bias_vdd = $&v(vdd)"

* whole schedule
set wr_singlescale
tran $tmax $tstop 0 $tmax
wrdata $waves v(ck) v(vreg) i(xring:vreg) i(xlvshift:vreg)
.endc
