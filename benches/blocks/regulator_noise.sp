* regulator output noise, vctrl quiet, the running ring as its average load
.include supply_bias.inc
xload_ib_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_pre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_ls ib_ls ib_ls vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
vctrl ctrl_source 0 {v_mid}
rctrl ctrl_source vctrl 1k
vpre pre_source 0 0
rpre pre_source pre 50
xldo vdd 0 vctrl ib_ldo pd pre vreg ldo

* ring as its average load
r_ring_equivalent vreg 0 {ring_resistance}
c_ring_equivalent vreg 0 {ring_capacitance}

* gain reference of .noise, connected to nothing else
v_noise_reference noise_reference 0 dc 0 ac 1
r_noise_reference noise_reference 0 1e3

.control
set num_threads=1

* bias point
op
foreach node nb pb ns x xm ng od tl sr pr nc nr xr
  let bias = v(xbias.$node)
  echo "bias_$node = $&bias"
end
echo "bias_vdd = $&v(vdd)"

* noise on the grid of the other noise decks, without KLU
set wr_singlescale
noise v(vreg) v_noise_reference dec 5 1e3 1e9
setplot noise1
let density = onoise_spectrum * onoise_spectrum
wrdata $waves density
.endc
