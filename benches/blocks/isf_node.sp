* ring output node capacitance, ring stopped with EN low and the node high
.include supply_bias.inc
xload_ib_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_pre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1

* control voltage and band held
vctrl ctrl_source 0 {ctrl_level}
rctrl ctrl_source vctrl 1k
vb0 b0_source 0 {vdd*(band-2*floor(band/2))}
rb0 b0_source b0 50
vb1 b1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
rb1 b1_source b1 50
vb2 b2_source 0 {vdd*(floor(band/4)-2*floor(band/8))}
rb2 b2_source b2 50
ven en_source 0 0
ren en_source en 50
vpre pre_source 0 0
rpre pre_source pre 50

* regulator, ring, level shifter and divider input
xldo vdd 0 vctrl ib_ldo pd pre vreg ldo
xring vreg 0 vdd en b0 b1 b2 ring_out ring
xlvshift vdd vreg 0 ib_ls pd ring_out ck lvshift
xdiv2 vdd 0 ck half div2
cw_ckpll ck 0 8f
iprobe 0 ring_out dc 0 ac 1

.control
set num_threads=1

* bias point
op
foreach node nb pb ns x xm ng od tl sr pr nc nr xr
  let bias = v(xbias.$node)
  echo "bias_$node = $&bias"
end
echo "bias_vdd = $&v(vdd)"

* capacitance from the admittance at 100 MHz
ac lin 1 100meg 100meg
let node_c = imag(1 / v(ring_out)) / (2 * pi * 100e6)
echo "node_c = $&node_c"
.endc
