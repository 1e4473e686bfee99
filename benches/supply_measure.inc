* Frequency shift for the VDD steps and supply rejection of the supply bench

.control
set num_threads=1
let tstop = start + 5 * level - 5n
let freq = vector(10)
let current = vector(2)
let vreg_avg = vector(2)
save clk vreg vdd vring_meter#branch

* point 0: band 3 at V_MID; point 1: band 0 at the window top
let point = 0
while point < 2
  if point = 1
    alterparam band = 0
    alterparam vc = 1.15
    reset
  end
  let ftop = 0.8e9 + 1.2e9 * point
  let tmax = 1 / (50 * ftop)
  tran $&tmax $&tstop 0 $&tmax

  * frequency over whole cycles at the end of each level
  let k = 0
  while k < 5
    let tend = start + (k + 1) * level - 5n
    let tfrom = tend - window
    meas tran ta when v(clk)=0.9 rise=1 td=$&tfrom > /dev/null
    meas tran tp when v(clk)=0.9 rise=2 td=$&tfrom > /dev/null
    let cycles = floor((tend - ta) / (tp - ta)) - 1
    let edge = cycles + 1
    meas tran tb when v(clk)=0.9 rise=$&edge td=$&tfrom > /dev/null
    let freq[5*point+k] = cycles / (tb - ta)
    if k = 0
      meas tran iring avg i(vring_meter) from=$&ta to=$&tb > /dev/null
      meas tran vring avg v(vreg) from=$&ta to=$&tb > /dev/null
      let current[point] = iring
      let vreg_avg[point] = vring
    end
    let k = k + 1
  end

  * supply rejection with the ring's average load, at V_MID in band 3
  if point = 0
    let ring_load = vreg_avg[0] / current[0]
    alter rring resistance = $&ring_load
    alter vsupply acmag=1
    ac dec 20 1e5 1e9
    let rejection = db(v(vreg)/v(vdd))
    meas ac psrr_1m_db find rejection at=1e6
    meas ac psrr_10m_db find rejection at=1e7
    meas ac psrr_50m_db find rejection at=5e7
    alter vsupply acmag=0
    alter rring resistance = 1e9
    setplot tran1
  end
  destroy all
  let point = point + 1
end

* Each stepped level is held against the mean of the nominal levels on either side,
* which cancels the slow drift of the ring's own frequency after its start.
let nominal_mid_up = (freq[0] + freq[2]) / 2
let nominal_mid_down = (freq[2] + freq[4]) / 2
let nominal_top_up = (freq[5] + freq[7]) / 2
let nominal_top_down = (freq[7] + freq[9]) / 2
let shift_mid_up_pct = 100 * (freq[1] - nominal_mid_up) / nominal_mid_up
let shift_mid_down_pct = 100 * (freq[3] - nominal_mid_down) / nominal_mid_down
let shift_top_up_pct = 100 * (freq[6] - nominal_top_up) / nominal_top_up
let shift_top_down_pct = 100 * (freq[8] - nominal_top_down) / nominal_top_down
let freq_shift_pct = abs(shift_mid_up_pct)
if abs(shift_mid_down_pct) > freq_shift_pct
  let freq_shift_pct = abs(shift_mid_down_pct)
end
if abs(shift_top_up_pct) > freq_shift_pct
  let freq_shift_pct = abs(shift_top_up_pct)
end
if abs(shift_top_down_pct) > freq_shift_pct
  let freq_shift_pct = abs(shift_top_down_pct)
end
echo "freq_shift_pct = $&freq_shift_pct"
echo "shift_mid_up_pct = $&shift_mid_up_pct"
echo "shift_mid_down_pct = $&shift_mid_down_pct"
echo "shift_top_up_pct = $&shift_top_up_pct"
echo "shift_top_down_pct = $&shift_top_down_pct"

* drift of the nominal level from the first window to the last, for the record
let drift_mid_pct = 100 * (freq[4] - freq[0]) / freq[0]
let drift_top_pct = 100 * (freq[9] - freq[5]) / freq[5]
echo "drift_mid_pct = $&drift_mid_pct"
echo "drift_top_pct = $&drift_top_pct"
let f_mid_mhz = freq[0] / 1e6
let f_top_mhz = freq[5] / 1e6
let i_mid_ma = current[0] * 1e3
let i_top_ma = current[1] * 1e3
echo "f_mid_mhz = $&f_mid_mhz"
echo "f_top_mhz = $&f_top_mhz"
echo "i_mid_ma = $&i_mid_ma"
echo "i_top_ma = $&i_top_ma"
.endc
