* Skew sweep, filter hold and zero-charge measurement for the pump bench. The including deck
* supplies vdd (through vsrc), the detector and pump between ref, fb and vctrl, the subcircuit
* fb_stage with its delay fb_stage_delay, and the pump's source nodes as xcp.a and xcp.b.

* FB runs slower than REF by one skew step a cycle, so the skew walks from skew_first in steps
* of skew_step. The lead cycle is not measured.
.param tref=20n tdref=5n tedge=100p fb_high=2n
.param skew_step=20p skew_first=-140p
.param vhold=0.95

* REF: a 100 ps ramp (80 ps from 10 to 90 %) behind 50 ohm, as in the loop's transistor deck
vref ref_src 0 pulse(0 {vdd} {tdref} {tedge} {tedge} {tref/2-tedge} {tref})
rref ref_src ref 50

* FB from the divider's output stage, high for one counter clock (40 ns / N at N = 20). TC is
* driven ahead by the stage's delay at the corner, so that the sweep is centred at the PFD, and
* every skew is taken between the 50 % points of REF and FB at the PFD's inputs.
vtc tc_src 0 pulse(0 {vdd} {tdref+skew_first-fb_stage_delay} {tedge} {tedge} {fb_high-tedge} {tref+skew_step})
rtc tc_src tc 50
xfb vdd 0 tc fb fbl fb_stage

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
let cycles = 14
let lead = 1
let tref = 20n
let tdref = 5n
let points = cycles - lead
set worst = 0
set worst_lag = 0
set failed = 0

foreach level 075 095 115
  let level_v = $level / 100
  alterparam vhold=$&level_v
  reset
  tran 1p 285n 0 200p
  let mid = mean(v(vsrc)) / 2

* Source-node edges are timed where the source devices start to conduct: node a within 10 % of
* VDD, node b within 10 % of ground. The 50 % points of a and b say little about the currents.
  let near_vdd = 0.9 * mean(v(vsrc))
  let near_vss = 0.1 * mean(v(vsrc))

* each cycle from 5 ns before the REF edge: net charge and skew at the PFD. A failed measure
* keeps its old value, so each edge starts at zero and must land after t1.
  let skews = vector(points)
  let q = vector(points)
  set missing = 0
  let k = 0
  while k < points
    let t1 = tdref + (k + lead)*tref - 5n
    let t2 = t1 + tref
    meas tran q1 find v(charge) at=$&t1
    meas tran q2 find v(charge) at=$&t2
    let ref_edge = 0
    let fb_edge = 0
    meas tran ref_edge when v(ref)=$&mid rise=1 from=$&t1
    meas tran fb_edge when v(fb)=$&mid rise=1 from=$&t1
    if ref_edge < t1 | fb_edge < t1
      echo "pump: an edge of REF or FB is missing in cycle $&k at $&level_v V"
      set missing = 1
    end
    let q[k] = (q2 - q1) * 1p
    let skews[k] = fb_edge - ref_edge
    let k = k + 1
  end
  let skew_low_ps = skews[0] * 1e12
  let skew_high_ps = skews[points-1] * 1e12
  print skews q

* zero crossing, interpolated between the cycles on either side
  let crossings = 0
  let below = 0
  let k = 0
  while k < points - 1
    if q[k] * q[k+1] <= 0
      if q[k] <> q[k+1]
        let share = q[k] / (q[k] - q[k+1])
        let zero = skews[k] + share * (skews[k+1] - skews[k])
        let below = k
        let crossings = crossings + 1
      end
    end
    let k = k + 1
  end
  let slope = (q[points-1] - q[0]) / (skews[points-1] - skews[0])

* How much later node b switches than node a, at turn-on and at turn-off, in the two cycles
* around the crossing. Far from it the DN or UP pulse is too short for b or a to reach its rail.
  let on = vector(2)
  let off = vector(2)
  if crossings = 1
    let j = 0
    while j < 2
      let t1 = tdref + (below + j + lead)*tref - 5n
      let a_on = 0
      let b_on = 0
      let a_off = 0
      let b_off = 0
      meas tran a_on when v(xcp.a)=$&near_vdd rise=1 from=$&t1
      meas tran b_on when v(xcp.b)=$&near_vss fall=1 from=$&t1
      meas tran a_off when v(xcp.a)=$&near_vdd fall=1 from=$&t1
      meas tran b_off when v(xcp.b)=$&near_vss rise=1 from=$&t1
      if a_on < t1 | b_on < t1 | a_off < a_on | b_off < b_on
        let cycle = below + j
        echo "pump: an edge of a source node is missing in cycle $&cycle at $&level_v V"
        set missing = 1
      end
      let on[j] = b_on - a_on
      let off[j] = b_off - a_off
      let j = j + 1
    end
  end

  if $missing = 1
    set failed = 1
  else
    if crossings = 1
      if slope > 0
        let zero_ps = zero * 1e12
        echo "spe_{$level}_ps = $&zero_ps"
        let worst_now = max(abs(zero_ps), $worst)
        set worst = "$&worst_now"

* At the zero-charge skew the charge balance ties the two edge differences together, so the
* part common to both, node b's lag behind node a, is what the skew cannot show.
        let on_ps = (on[0] + share * (on[1] - on[0])) * 1e12
        let off_ps = (off[0] + share * (off[1] - off[0])) * 1e12
        let lag_ps = (on_ps + off_ps) / 2
        echo "source_on_{$level}_ps = $&on_ps"
        echo "source_off_{$level}_ps = $&off_ps"
        echo "source_lag_{$level}_ps = $&lag_ps"
        let worst_now = max(abs(lag_ps), $worst_lag)
        set worst_lag = "$&worst_now"
      else
        echo "pump: net charge falls as FB lags at $&level_v V"
        set failed = 1
      end
    else
      echo "pump: $&crossings zero crossings at $&level_v V between $&skew_low_ps and $&skew_high_ps ps"
      set failed = 1
    end
  end
end

if $failed = 1
  echo "pump: no zero-charge skew at every level"
else
  echo "spe_ps = $worst"
  echo "source_lag_ps = $worst_lag"
end
.endc
