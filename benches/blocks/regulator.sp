* regulator: vctrl to vreg response, the running ring as its average load
.include supply_bias.inc
xload_ib_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_pre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_ls ib_ls ib_ls vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
vctrl ctrl_source 0 dc {v_mid} ac 1
rctrl ctrl_source vctrl 1k
vpre pre_source 0 0
rpre pre_source pre 50
xldo vdd 0 vctrl ib_ldo pd pre vreg ldo

* ring as its average load
r_ring_equivalent vreg 0 {ring_resistance}
c_ring_equivalent vreg 0 {ring_capacitance}

.control
set num_threads=1

* bias point
op
foreach node nb pb ns x xm ng od tl sr pr nc nr xr
  let bias = v(xbias.$node)
  echo "bias_$node = $&bias"
end
echo "bias_vdd = $&v(vdd)"
set wr_singlescale
echo "vreg_dc = $&v(vreg)"

* response
ac dec 10 100k 500meg
let gain = mag(v(vreg) / v(vctrl))
let phase = 180 / pi * cph(v(vreg) / v(vctrl))
wrdata $waves gain phase
.endc
