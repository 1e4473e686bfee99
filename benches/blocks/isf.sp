* ring impulse sensitivity: charge kicks into the ring's output, or the same run without them
.options klu
.include supply_bias.inc
xload_ib_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_pre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1

* control voltage and band held, ring enabled after 2 ns, all set below
vctrl ctrl_source 0 0
rctrl ctrl_source vctrl 1k
vb0 b0_source 0 0
rb0 b0_source b0 50
vb1 b1_source 0 0
rb1 b1_source b1 50
vb2 b2_source 0 0
rb2 b2_source b2 50
vpre pre_source 0 0
rpre pre_source pre 50
ven en_source 0 pwl(0 0)
ren en_source en 50

* regulator, ring, level shifter and divider input
xldo vdd 0 vctrl ib_ldo pd pre vreg ldo
xring vreg 0 vdd en b0 b1 b2 ring_out ring
xlvshift vdd vreg 0 ib_ls pd ring_out ck lvshift
xdiv2 vdd 0 ck half div2
cw_ckpll ck 0 8f

* bench charge kicks, none in the quiet run
i_kick_bench 0 ring_out pwl(0 0)
.save v(ck) v(ring_out) v(vreg) v(vdd) v(xbias.nb) v(xbias.pb) v(xbias.ns) v(xbias.x) v(xbias.xm)
+ v(xbias.ng) v(xbias.od) v(xbias.tl) v(xbias.sr) v(xbias.pr) v(xbias.nc) v(xbias.nr) v(xbias.xr)

.control
set num_threads=1

* Levels as the driver's text, which alter reads as the netlist reads a literal, where a .param
* value would reach the circuit one bit off for some levels
alter @vctrl[dc] = [ $ctrl_level ]
alter @vb0[dc] = [ $b0_level ]
alter @vb1[dc] = [ $b1_level ]
alter @vb2[dc] = [ $b2_level ]
alter @ven[pwl] = [ 0 0 2n 0 2.05n $vdd ]

* charge kicks from the driver's list
alter @i_kick_bench[pwl] = [ $kick_wave ]

* bias point
op
foreach node nb pb ns x xm ng od tl sr pr nc nr xr
  let bias = v(xbias.$node)
  echo "bias_$node = $&bias"
end
echo "bias_vdd = $&v(vdd)"

* ring from its start through every kick
set wr_singlescale
tran $tmax $tstop 0 $tmax
wrdata $waves v(ck) v(ring_out) v(vreg)
.endc
