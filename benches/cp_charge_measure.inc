* Stimulus, filter hold and charge meter for the cp_charge bench. The including deck supplies the
* parameter vdd, the pump between up, dn and vctrl, and the loop filter from vctrl to vc1.

* UP and DN pulse together for 250 ps at half swing in every cycle. After the lead and measured
* cycles, UP pulses alone and, two cycles later, DN alone; each is given two cycles so that the
* filter has let go of it. The stop sources take the trains away, so a pump whose output is
* missing or reversed is caught.
.param tref=20n tdelay=5n tedge=100p overlap=250p
.param lead=4 count=4
.param vhold=0.95
.param tup={tdelay+(lead+count)*tref} tdn={tup+2*tref}
.csparam tref={tref}
.csparam tdelay={tdelay}
.csparam lead={lead}
.csparam count={count}

vup up_train up_stop pulse(0 {vdd} {tdelay} {tedge} {tedge} {overlap-tedge} {tref})
vup_stop up_stop 0 pulse(0 {-vdd} {tup+tref} {tedge} {tedge} {overlap-tedge} {tref})
rup up_train up 50
vdn dn_train dn_stop pulse(0 {vdd} {tdelay} {tedge} {tedge} {overlap-tedge} {tref})
vdn_stop dn_stop dn_alone pulse(0 {-vdd} {tup} {tedge} {tedge} {overlap-tedge} {tref})
vdn_alone dn_alone 0 pulse(0 {vdd} {tdn} {tedge} {tedge} {overlap-tedge} 1)
rdn dn_train dn 50

* The source holds the far side of the filter resistor, where C1 sits. Above a few MHz C1 is a
* short, so the pump sees the filter's own impedance (C2 beside R1).
vhold vc1 0 {vhold}

* charge meter: the hold current integrated on 1 pF, so 1 mV is 1 fC
fmeter 0 charge vhold 1
cmeter charge 0 1p
rmeter charge 0 1e12
.ic v(charge)=0

.control
set num_threads=1
* each window starts 2.5 ns ahead of its cycle's pulses
let start = tdelay - 2.5n
let t_end = start + (lead + count + 4) * tref
let t_step = tref / 2000
let t_max = tref / 100
set worst = 0
set failed = 0

foreach level 075 095 115
  let level_v = $level / 100
  alterparam vhold=$&level_v
  reset
  tran $&t_step $&t_end 0 $&t_max

  let t_first = start + lead * tref
  let t_last = t_first + count * tref
  let t_dn = t_last + 2 * tref
  meas tran q_first find v(charge) at=$&t_first
  meas tran q_last find v(charge) at=$&t_last
  meas tran q_dn find v(charge) at=$&t_dn
  meas tran q_end find v(charge) at=$&t_end
  let net_fc = (q_last - q_first) / count * 1000
  let up_fc = (q_dn - q_last) * 1000
  let dn_fc = (q_end - q_dn) * 1000
  echo "net_{$level}_fc = $&net_fc"
  echo "up_{$level}_fc = $&up_fc"
  echo "dn_{$level}_fc = $&dn_fc"

* UP alone must add charge and DN alone take it away, each at least a quarter of a nominal pulse
  if up_fc < 1
    echo "cp_charge: UP alone gave $&up_fc fC at $&level_v V"
    set failed = 1
  end
  if dn_fc > -1
    echo "cp_charge: DN alone gave $&dn_fc fC at $&level_v V"
    set failed = 1
  end
  let worst_now = max(abs(net_fc), $worst)
  set worst = "$&worst_now"
end

if $failed = 1
  echo "cp_charge: no net charge figure, the pump output is missing or reversed"
else
  echo "charge_fc = $worst"
end
.endc
