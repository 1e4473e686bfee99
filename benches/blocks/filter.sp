* filter: admittance at vctrl with everything that loads the node
.include supply_bias.inc
xload_ib_ls ib_ls ib_ls vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1

* logic inputs behind 50 ohm: pump enabled with its switches off, preset released
vup up_source 0 0
rup up_source up 50
vdn dn_source 0 0
rdn dn_source dn 50
vcode0 code0_source 0 0
rcode0 code0_source code0 50
vcode1 code1_source 0 0
rcode1 code1_source code1 50
vcode2 code2_source 0 0
rcode2 code2_source code2 50
vcode3 code3_source 0 0
rcode3 code3_source code3 50
vtap0 tap0_source 0 0
rtap0 tap0_source tap0 50
vtap1 tap1_source 0 0
rtap1 tap1_source tap1 50
vtap2 tap2_source 0 0
rtap2 tap2_source tap2 50
vstep0 step0_source 0 0
rstep0 step0_source step0 50
vstep1 step1_source 0 0
rstep1 step1_source step1 50
vpre pre_source 0 0
rpre pre_source pre 50
vpreset_en preset_en_source 0 0
rpreset_en preset_en_source preset_en 50
vcode4 code4_source 0 {vdd}
rcode4 code4_source code4 50
ven en_source 0 {vdd}
ren en_source en 50

* A 1 Gohm feed holds the DC point and is negligible at both frequencies
vfeed feed 0 {v_mid}
r_dc_feed feed vctrl 1e9
iprobe 0 vctrl dc 0 ac 1

* pump, filter, preset and regulator on vctrl
xcp vdd 0 up dn en code0 code1 code2 code3 code4 ib_cp vctrl cp
xlpf vctrl vc1 0 lpf
xpreset vdd 0 ib_pre tap0 tap1 tap2 step0 step1 preset_en vctrl vc1 preset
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
echo "vctrl_dc = $&v(vctrl)"

* admittance at the middle and the high frequency
ac lin 1 $f_mid $f_mid
let y = 1 / v(vctrl)
let g_mid = real(y)
let b_mid = imag(y)
echo "g_mid = $&g_mid"
echo "b_mid = $&b_mid"
ac lin 1 $f_high $f_high
let y = 1 / v(vctrl)
let g_high = real(y)
let b_high = imag(y)
echo "g_high = $&g_high"
echo "b_high = $&b_high"
.endc
