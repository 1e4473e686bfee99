* Skew sweep, filter hold and zero-charge measurement for the pump bench. The including deck
* supplies vdd (through vsrc), the detector and pump between ref, fb and vctrl, and the pump's
* source nodes as xcp.a and xcp.b.

* FB runs slower than REF by one skew step a cycle, so the skew walks from skew_first in steps
* of skew_step. The lead cycle is not measured.
.param tref=20n tdref=5n tedge=100p
.param skew_step=20p skew_first=-120p
.param vhold=0.95

* REF and FB
vref ref_src 0 pulse(0 {vdd} {tdref} {tedge} {tedge} {tref/2-tedge} {tref})
rref ref_src ref 50
vfb fb_src 0 pulse(0 {vdd} {tdref+skew_first} {tedge} {tedge} {tref/2-tedge} {tref+skew_step})
rfb fb_src fb 50

* vctrl held through 100 ohm
vhold hold 0 {vhold}
rhold hold vctrl 100

* charge meter: the hold current integrated on 1 pF, so 1 mV is 1 fC. It starts at zero so that
* the hold's static current does not park it at kilovolts.
fmeter 0 charge vhold 1
cmeter charge 0 1p
rmeter charge 0 1e12
.ic v(charge)=0

.control
set num_threads=1
let cycles = 12
let lead = 1
let tref = 20n
let tdref = 5n
let step = 20p
let first = -120p
let points = cycles - lead
let skews = first + step*(lead + vector(points))
let skew_low_ps = skews[0] * 1e12
let skew_high_ps = skews[points-1] * 1e12
set worst = 0
set worst_edge = 0
set failed = 0

foreach level 075 095 115
  let level_v = $level / 100
  alterparam vhold=$&level_v
  reset
  tran 1p 250n 0 200p

* net charge each cycle, from 5 ns before the REF edge
  let q = vector(points)
  let k = 0
  while k < points
    let t1 = tdref + (k + lead)*tref - 5n
    let t2 = t1 + tref
    meas tran q1 find v(charge) at=$&t1
    meas tran q2 find v(charge) at=$&t2
    let q[k] = (q2 - q1) * 1p
    let k = k + 1
  end
  print skews q

* zero crossing, interpolated between the cycles on either side
  let crossings = 0
  let k = 0
  while k < points - 1
    if q[k] * q[k+1] <= 0
      if q[k] <> q[k+1]
        let zero = skews[k] - q[k] * (skews[k+1] - skews[k]) / (q[k+1] - q[k])
        let crossings = crossings + 1
      end
    end
    let k = k + 1
  end
  let slope = (q[points-1] - q[0]) / (skews[points-1] - skews[0])
  if crossings = 1
    if slope > 0
      let zero_ps = zero * 1e12
      echo "spe_{$level}_ps = $&zero_ps"
      let worst_now = max(abs(zero_ps), $worst)
      set worst = "$&worst_now"
    else
      echo "pump: net charge falls as FB lags at $&level_v V"
      set failed = 1
    end
  else
    echo "pump: $&crossings zero crossings at $&level_v V between $&skew_low_ps and $&skew_high_ps ps"
    set failed = 1
  end

* source nodes at zero skew: a rises and b falls at turn-on, and the reverse at turn-off
  let t0 = tdref - first/step*tref - 1n
  let mid = mean(v(vsrc)) / 2
  meas tran a_on when v(xcp.a)=$&mid rise=1 from=$&t0
  meas tran b_on when v(xcp.b)=$&mid fall=1 from=$&t0
  meas tran a_off when v(xcp.a)=$&mid fall=1 from=$&t0
  meas tran b_off when v(xcp.b)=$&mid rise=1 from=$&t0
  let ab_on_ps = (b_on - a_on) * 1e12
  let ab_off_ps = (b_off - a_off) * 1e12
  echo "ab_on_{$level}_ps = $&ab_on_ps"
  echo "ab_off_{$level}_ps = $&ab_off_ps"
  let edge_now = ab_on_ps
  if abs(ab_off_ps) > abs(ab_on_ps)
    let edge_now = ab_off_ps
  end
  if abs(edge_now) > abs($worst_edge)
    set worst_edge = "$&edge_now"
  end
end

echo "ab_skew_ps = $worst_edge"
if $failed = 1
  echo "pump: no zero-charge skew at every level"
else
  echo "spe_ps = $worst"
end
.endc
