* ring: oscillator range, band overlap and gain through regulator and level shifter

.param band=0 hold_start=500n hold_large=350n hold_small=250n
.csparam hold_start=500n
.csparam hold_large=350n
.csparam hold_small=250n

* supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xbias vdd 0 pd ib_cp ib_ldo ib_pre ib_ls bias
xcp_load ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xpre_load ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1

* control inputs behind 50 ohm
vpd pd_source 0 0
rpd pd_source pd 50
vpre pre_source 0 0
rpre_in pre_source pre 50
ven en_source 0 pulse(0 {vdd} 1n 50p 50p 1 2)
ren en_source en 50
vband0 band0_source 0 {vdd*(band-2*floor(band/2))}
rband0 band0_source band0 50
vband1 band1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
rband1 band1_source band1 50
vband2 band2_source 0 {vdd*floor(band/4)}
rband2 band2_source band2 50

* control voltage as the loop filter would hold it
* Starting the ring is a 0.5 mA load step on the regulator, and its tail near
* 2 MHz lasts a few hundred ns, so 0.75 V is held until VREG has recovered.
* The 0.15 V steps get a longer hold than the 0.05 V steps for the same reason.
vctrl_source ctrl_source 0 pwl(
+ 0 0.75 {hold_start} 0.75
+ {hold_start+1n} 0.90 {hold_start+hold_large} 0.90
+ {hold_start+hold_large+1n} 0.95 {hold_start+hold_large+hold_small} 0.95
+ {hold_start+hold_large+hold_small+1n} 1.00 {hold_start+hold_large+2*hold_small} 1.00
+ {hold_start+hold_large+2*hold_small+1n} 1.15 {hold_start+2*hold_large+2*hold_small} 1.15)
rctrl ctrl_source vctrl 1k

* regulator, ring and level shifter
xldo vdd 0 vctrl ib_ldo pd pre vreg ldo
xring vreg 0 vdd en band0 band1 band2 ring_out ring
xlvshift vdd vreg 0 ib_ls pd ring_out clk lvshift

* divide-by-two input, output driver clock input and wire
cload clk 0 25f

.control
set num_threads=1
let levels = vector(5)
let levels[0] = 0.75
let levels[1] = 0.90
let levels[2] = 0.95
let levels[3] = 1.00
let levels[4] = 1.15
let level_end = vector(5)
let level_end[0] = hold_start
let level_end[1] = level_end[0] + hold_large
let level_end[2] = level_end[1] + hold_small
let level_end[3] = level_end[2] + hold_small
let level_end[4] = level_end[3] + hold_large
let tstop = level_end[4]
let window = 50n
let freq = vector(40)
let current = vector(40)
let drift = vector(40)
save clk vsupply#branch

* one run per band, every control level in turn
let b = 0
while b < 8
  let ftop = 2.05e9 / 1.21^b
  let tmax = 1 / (60 * ftop)
  alterparam band = $&b
  reset
  tran $&tmax $&tstop 0 $&tmax

  * frequency over the last window of each level and the window before it
  let k = 0
  while k < 5
    let fwin = vector(2)
    let j = 0
    while j < 2
      let tend = level_end[k] - j * window
      let tfrom = tend - window
      meas tran ta when v(clk)=0.9 rise=1 td=$&tfrom > /dev/null
      meas tran tp when v(clk)=0.9 rise=2 td=$&tfrom > /dev/null
      let cycles = floor((tend - ta) / (tp - ta)) - 1
      let edge = cycles + 1
      meas tran tb when v(clk)=0.9 rise=$&edge td=$&tfrom > /dev/null
      let fwin[j] = cycles / (tb - ta)
      if j = 0
        meas tran ireg avg i(vsupply) from=$&ta to=$&tb > /dev/null
        let current[5*b+k] = -ireg
      end
      let j = j + 1
    end
    let freq[5*b+k] = fwin[0]
    let drift[5*b+k] = 100 * (fwin[0] - fwin[1]) / fwin[0]
    let k = k + 1
  end
  destroy all
  let b = b + 1
end

* figures
let f_low_mhz = freq[35] / 1e6
let f_high_mhz = freq[4] / 1e6
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
let overlap_min_pct = 1000
let b = 0
while b < 7
  let span_fast = freq[5*b+4] - freq[5*b]
  let span_slow = freq[5*b+9] - freq[5*b+5]
  let span = span_fast
  if span_slow < span_fast
    let span = span_slow
  end
  let overlap = 100 * (freq[5*b+9] - freq[5*b]) / span
  if overlap < overlap_min_pct
    let overlap_min_pct = overlap
  end
  let b = b + 1
end
echo "overlap_min_pct = $&overlap_min_pct"
let b = 0
while b < 8
  let f_mid = freq[5*b+2] / 1e6
  let kv = (freq[5*b+3] - freq[5*b+1]) / 0.1 / 1e6
  echo "f_mid_b{$&b}_mhz = $&f_mid"
  echo "kv_b{$&b}_mhz_per_v = $&kv"
  let b = b + 1
end

* band table and settling check for the record
* The drift is the change from the second-last to the last 50 ns window of a
* level, and it must stay within 0.1 % for the level to count as settled.
let b = 0
while b < 8
  let f75 = freq[5*b] / 1e6
  let f95 = freq[5*b+2] / 1e6
  let f115 = freq[5*b+4] / 1e6
  let i95 = current[5*b+2] * 1e3
  echo "table band $&b: $&f75 $&f95 $&f115 MHz at vctrl 0.75 0.95 1.15, vdd current $&i95 mA"
  let b = b + 1
end
let worst = 0
let b = 0
while b < 8
  let k = 0
  while k < 5
    let d = abs(drift[5*b+k])
    if d > worst
      let worst = d
    end
    let k = k + 1
  end
  let d0 = drift[5*b]
  let d1 = drift[5*b+1]
  let d2 = drift[5*b+2]
  let d3 = drift[5*b+3]
  let d4 = drift[5*b+4]
  echo "settling band $&b: drift $&d0 $&d1 $&d2 $&d3 $&d4 % at vctrl 0.75 0.90 0.95 1.00 1.15"
  let b = b + 1
end
echo "settling worst drift $&worst %"
.endc

.end
