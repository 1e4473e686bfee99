* Frequency of each band in its hold, and the steps between adjacent bands

.control
set num_threads=1
let tstop = hold_start + 7 * hold_band
save clk
tran $&tmax $&tstop 0 $&tmax

* hold of band b ends at hold_start + (7 - b) hold_band
let freq = vector(8)
let drift = vector(8)
let b = 0
while b < 8
  let fwin = vector(2)
  let j = 0
  while j < 2
    let tend = hold_start + (7 - b) * hold_band - j * gap
    let tfrom = tend - window
    meas tran ta when v(clk)=0.9 rise=1 td=$&tfrom > /dev/null
    meas tran tp when v(clk)=0.9 rise=2 td=$&tfrom > /dev/null
    let cycles = floor((tend - ta) / (tp - ta)) - 1
    let edge = cycles + 1
    meas tran tb when v(clk)=0.9 rise=$&edge td=$&tfrom > /dev/null
    let fwin[j] = cycles / (tb - ta)
    let j = j + 1
  end
  let freq[b] = fwin[0]
  let drift[b] = 100 * (fwin[0] - fwin[1]) / fwin[0]
  let b = b + 1
end

* steps, fastest pair first: 100 (f_b / f_b+1 - 1)
let band_step_min_pct = 1000
let band_step_max_pct = -1000
let band_drift_max_pct = 0
let b = 0
while b < 8
  let f = freq[b] / 1e6
  let d = drift[b]
  echo "band $&b at vctrl 0.95 V: $&f MHz, drift $&d %"
  if abs(d) > band_drift_max_pct
    let band_drift_max_pct = abs(d)
  end
  let b = b + 1
end
let b = 0
while b < 7
  let c = b + 1
  let step = 100 * (freq[b] / freq[c] - 1)
  echo "step from band $&b to band $&c: $&step %"
  if step < band_step_min_pct
    let band_step_min_pct = step
  end
  if step > band_step_max_pct
    let band_step_max_pct = step
  end
  let b = b + 1
end
echo "band_step_min_pct = $&band_step_min_pct"
echo "band_step_max_pct = $&band_step_max_pct"
echo "band_drift_max_pct = $&band_drift_max_pct"
let time_points = length(time)
echo "time points: $&time_points"
.endc
