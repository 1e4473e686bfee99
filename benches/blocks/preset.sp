* preset: each tap alone, then with the step current sourced and sunk, into the filter
.csparam logic_high={vdd}
.include supply_bias.inc
xload_ib_ls ib_ls ib_ls vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1

* logic inputs behind 50 ohm: pump disabled, preset enabled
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
vcode4 code4_source 0 0
rcode4 code4_source code4 50
vcp_en cp_en_source 0 0
rcp_en cp_en_source cp_en 50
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
vpreset_en preset_en_source 0 {vdd}
rpreset_en preset_en_source preset_en 50

* pump, filter, preset and regulator on vctrl
xcp vdd 0 up dn cp_en code0 code1 code2 code3 code4 ib_cp vctrl cp
xlpf vctrl vc1 0 lpf
xpreset vdd 0 ib_pre tap0 tap1 tap2 step0 step1 preset_en vctrl vc1 preset
xldo vdd 0 vctrl ib_ldo pd pre vreg ldo

.control
set num_threads=1

* bias point
op
foreach node nb pb ns x xm ng od tl sr pr nc nr xr
  let bias = v(xbias.$node)
  echo "bias_$node = $&bias"
end
echo "bias_vdd = $&v(vdd)"

* taps 0 to 4, each from its own operating point
foreach tap 0 1 2 3 4
  foreach bit 0 1 2
    let level = logic_high * (floor($tap / 2^$bit) - 2 * floor($tap / 2^($bit + 1)))
    alter vtap$bit dc = level
  end
  alter vstep0 dc = 0
  alter vstep1 dc = 0
  op
  echo "tap_$tap = $&v(vctrl)"
  alter vstep0 dc = logic_high
  alter vstep1 dc = 0
  op
  echo "source_$tap = $&v(vctrl)"
  alter vstep0 dc = 0
  alter vstep1 dc = logic_high
  op
  echo "sink_$tap = $&v(vctrl)"
end
.endc
