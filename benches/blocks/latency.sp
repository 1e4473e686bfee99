* latency of divider, PFD and pump, and the PFD's reset overlap
.options klu
.include supply_bias.inc
xload_ib_ldo ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_pre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_ls ib_ls ib_ls vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1

* 1 GHz clock with ring-like edges, divider at M = 10
vck ck_source 0 pulse(0 0 1n 60p 60p 440p 1n)
rck ck_source ck 50
vm0 m0_source 0 0
rm0 m0_source m0 50
vm1 m1_source 0 0
rm1 m1_source m1 50
vm2 m2_source 0 0
rm2 m2_source m2 50
vm3 m3_source 0 0
rm3 m3_source m3 50

* divider, loaded by a PFD input and by the wire to the logic's clock input
xdiv2 vdd 0 ck half div2
xdivcnt vdd 0 half m0 m1 m2 m3 fb_divider fbl_divider divcnt
xpfd_load vdd 0 0 fb_divider up_load dn_load pfd
cw_fblogic fbl_divider 0 10f

* REF and FB from sources, set below
vref ref_source 0 pwl(0 0)
rref ref_source ref 50
vfb fb_source 0 pwl(0 0)
rfb fb_source fb 50
ven en_source 0 0
ren en_source en 50
vcode0 code0_source 0 0
rcode0 code0_source code0 50
vcode1 code1_source 0 0
rcode1 code1_source code1 50
vcode2 code2_source 0 0
rcode2 code2_source code2 50
vcode3 code3_source 0 0
rcode3 code3_source code3 50
vcode4 code4_source 0 0
rcode4 code4_source code4 50

* PFD and pump, output held
xpfd vdd 0 ref fb up dn pfd
xcp vdd 0 up dn en code0 code1 code2 code3 code4 ib_cp out cp
vhold out 0 0

* Both PFDs start reset, from the .ic line of the top file. Left to the operating point, the
* pump's PFD came up with UP and DN both high at ff and held them until the first edges, which
* read as 1.3 ns of overlap.

.control
set num_threads=1

* Levels as the driver's text, which alter reads as the netlist reads a literal. A .param value
* would reach the circuit one bit off for some levels, and the pump delay moved by 6e-5 with it.
alter @vck[pulse] = [ 0 $vdd 1n 60p 60p 440p 1n ]
alter @vm1[dc] = [ $vdd ]
alter @vm3[dc] = [ $vdd ]
alter @ven[dc] = [ $vdd ]
alter @vcode4[dc] = [ $vdd ]
alter @vhold[dc] = [ $v_mid ]

* REF and FB aligned first, for the reset overlap, then FB 2 ns ahead, so that the down current
* settles before the reset and its half-height crossing is clear
alter @vref[pwl] = [ 0 0 5n 0 5.1n $vdd 15n $vdd 15.1n 0 27n 0 27.1n $vdd 37n $vdd 37.1n 0 ]
alter @vfb[pwl] = [ 0 0 5n 0 5.1n $vdd 15n $vdd 15.1n 0 25n 0 25.1n $vdd 35n $vdd 35.1n 0 ]

* bias point
op
foreach node nb pb ns x xm ng od tl sr pr nc nr xr
  let bias = v(xbias.$node)
  echo "bias_$node = $&bias"
end
echo "bias_vdd = $&v(vdd)"

* The counter starts in whatever state the DC point leaves it, which moves with the search (a
* first FB edge at 19.6 or 31.6 ns at tt), and from a count below 2 it takes 17 counts of 2 ns
* to reach its loop. The run therefore lasts 50 ns, and the delay is taken at the last FB edge.
set wr_singlescale
tran 5p 50n 0 5p
wrdata $waves v(ck) v(half) v(fb_divider) v(fb) v(up) v(dn) i(vhold)
.endc
