* Frequency, band overlap, gain, settling and time step of the ring bench

.control
set num_threads=1
* levels 0.75, 0.95 and 1.15 V
let level_end = vector(3)
let level_end[0] = hold_start
let level_end[1] = level_end[0] + hold_level
let level_end[2] = level_end[1] + hold_level
let tstop = level_end[2]
let freq = vector(24)
let current = vector(24)
let drift = vector(24)
let points = vector(8)
let time_points = 0
save clk vsupply#branch

* one run per band, slowest first
* The time step gives 50 points a cycle at the top level. Band 7 starts from
* a bound, and each faster band from the last band's top frequency times 1.35,
* above the largest band step met so far (1.32 at ss and -40 C).
let ftop = f_top_band7
let b = 7
while b > -1
  let tmax = 1 / (50 * ftop)
  alterparam band = $&b
  reset
  tran $&tmax $&tstop 0 $&tmax

  * frequency over the last window of each level and over a window one gap earlier
  let k = 0
  while k < 3
    let fwin = vector(2)
    let j = 0
    while j < 2
      let tend = level_end[k] - j * gap
      let tfrom = tend - window
      meas tran ta when v(clk)=0.9 rise=1 td=$&tfrom > /dev/null
      meas tran tp when v(clk)=0.9 rise=2 td=$&tfrom > /dev/null
      let cycles = floor((tend - ta) / (tp - ta)) - 1
      let edge = cycles + 1
      meas tran tb when v(clk)=0.9 rise=$&edge td=$&tfrom > /dev/null
      let fwin[j] = cycles / (tb - ta)
      if j = 0
        meas tran ireg avg i(vsupply) from=$&ta to=$&tb > /dev/null
        let current[3*b+k] = -ireg
      end
      let j = j + 1
    end
    let freq[3*b+k] = fwin[0]
    let drift[3*b+k] = 100 * (fwin[0] - fwin[1]) / fwin[0]
    let k = k + 1
  end
  let points[b] = 1 / (tmax * freq[3*b+2])
  let ftop = 1.35 * freq[3*b+2]
  let time_points = time_points + length(time)
  destroy all
  let b = b - 1
end

* figures
let f_low_mhz = freq[21] / 1e6
let f_high_mhz = freq[2] / 1e6
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
let overlap_min_pct = 1000
let b = 0
while b < 7
  let span_fast = freq[3*b+2] - freq[3*b]
  let span_slow = freq[3*b+5] - freq[3*b+3]
  let span = span_fast
  if span_slow < span_fast
    let span = span_slow
  end
  let overlap = 100 * (freq[3*b+5] - freq[3*b]) / span
  if overlap < overlap_min_pct
    let overlap_min_pct = overlap
  end
  let b = b + 1
end
echo "overlap_min_pct = $&overlap_min_pct"
let b = 0
while b < 8
  let f_mid = freq[3*b+1] / 1e6
  let kv = (freq[3*b+2] - freq[3*b]) / 0.4 / 1e6
  let kv_relative = kv / f_mid
  echo "f_mid_b{$&b}_mhz = $&f_mid"
  echo "kv_b{$&b}_mhz_per_v = $&kv"
  echo "kv_relative_b{$&b}_per_v = $&kv_relative"
  let b = b + 1
end
let b = 0
while b < 7
  let c = b + 1
  let step = freq[3*b+1] / freq[3*c+1]
  echo "mid_ratio_b{$&b}_b{$&c} = $&step"
  let b = b + 1
end

* band table, time step and settling check
* The drift is the change from the window one gap before the end of a level
* to the last window, and a level counts as settled when it is within 0.1 %.
let b = 0
while b < 8
  let f75 = freq[3*b] / 1e6
  let f95 = freq[3*b+1] / 1e6
  let f115 = freq[3*b+2] / 1e6
  let i95 = current[3*b+1] * 1e3
  let per_cycle = points[b]
  echo "table band $&b: $&f75 $&f95 $&f115 MHz at vctrl 0.75 0.95 1.15, vdd current $&i95 mA, $&per_cycle points a cycle at the top"
  let b = b + 1
end
let settle_drift_max_pct = 0
let points_per_cycle_min = 1000
let b = 0
while b < 8
  let k = 0
  while k < 3
    let d = abs(drift[3*b+k])
    if d > settle_drift_max_pct
      let settle_drift_max_pct = d
    end
    let k = k + 1
  end
  if points[b] < points_per_cycle_min
    let points_per_cycle_min = points[b]
  end
  let d0 = drift[3*b]
  let d1 = drift[3*b+1]
  let d2 = drift[3*b+2]
  echo "settling band $&b: drift $&d0 $&d1 $&d2 % at vctrl 0.75 0.95 1.15"
  let b = b + 1
end
echo "settle_drift_max_pct = $&settle_drift_max_pct"
echo "points_per_cycle_min = $&points_per_cycle_min"
echo "time points in all bands: $&time_points"
.endc
