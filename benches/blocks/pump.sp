* pump currents: UP or DN held on, the output held by a source, every code
.csparam logic_high={vdd}
.include supply_bias.inc
xload_ib_ldo ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_pre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xload_ib_ls ib_ls ib_ls vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1

* logic inputs behind 50 ohm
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
ven en_source 0 {vdd}
ren en_source en 50

* pump, output held
vhold out 0 {vout_from}
xcp vdd 0 up dn en code0 code1 code2 code3 code4 ib_cp out cp

.control
set num_threads=1

* bias point
op
foreach node nb pb ns x xm ng od tl sr pr nc nr xr
  let bias = v(xbias.$node)
  echo "bias_$node = $&bias"
end
echo "bias_vdd = $&v(vdd)"

* every code, UP and then DN, one DC sweep over the output levels
foreach code $codes
  foreach bit 0 1 2 3 4
    let level = logic_high * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vcode$bit dc = level
  end

  alter vup dc = logic_high
  alter vdn dc = 0
  dc vhold $vout_from $vout_to $vout_step
  let index = 0
  while index < length(i(vhold))
    let value = 1 * i(vhold)[$&index]
    echo "up_c{$code}_v{$&index} = $&value"
    let index = index + 1
  end

  alter vdn dc = logic_high
  alter vup dc = 0
  dc vhold $vout_from $vout_to $vout_step
  let index = 0
  while index < length(i(vhold))
    let value = -1 * i(vhold)[$&index]
    echo "down_c{$code}_v{$&index} = $&value"
    let index = index + 1
  end
end
.endc
