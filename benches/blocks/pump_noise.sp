* pump output current noise, UP and DN both on, output held
.include supply_bias.inc
xload_ib_ldo ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_pre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_ls ib_ls ib_ls vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1

* logic inputs behind 50 ohm
vcode0 code0_source 0 {vdd*(code-2*floor(code/2))}
rcode0 code0_source code0 50
vcode1 code1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
rcode1 code1_source code1 50
vcode2 code2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
rcode2 code2_source code2 50
vcode3 code3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
rcode3 code3_source code3 50
vcode4 code4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
rcode4 code4_source code4 50
ven en_source 0 {vdd}
ren en_source en 50
vup up_source 0 {vdd}
rup up_source up 50
vdn dn_source 0 {vdd}
rdn dn_source dn 50

* pump, output held; the current is read through a bench source of 1 ohm, so that its density
* in V2/Hz is the current's in A2/Hz
xcp vdd 0 up dn en code0 code1 code2 code3 code4 ib_cp out cp
vhold out 0 {v_mid}
h_sense_bench sense 0 vhold 1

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

* Noise without KLU, which breaks .noise in ngspice; every noise deck uses the same grid
set wr_singlescale
noise v(sense) v_noise_reference dec 5 1e3 1e9
setplot noise1
let density = onoise_spectrum * onoise_spectrum
wrdata $waves density
.endc
