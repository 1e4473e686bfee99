* ldo_sweep: regulator DC sweep of VCTRL with the ring and level shifter as load

* supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xbias vdd 0 pd ib_cp ib_ldo ib_pre ib_ls bias
xcp_load ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xpre_load ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1

* control inputs behind 50 ohm, ring enabled in band 3
vpd pd_source 0 0
rpd pd_source pd 50
vpre pre_source 0 0
rpre pre_source pre 50
ven en_source 0 {vdd}
ren en_source en 50
vband0 band0_source 0 {vdd}
rband0 band0_source band0 50
vband1 band1_source 0 {vdd}
rband1 band1_source band1 50
vband2 band2_source 0 0
rband2 band2_source band2 50

* control voltage through the loop filter's resistance
vctrl_source ctrl_source 0 0
rctrl ctrl_source vctrl 1k

* regulator, ring and level shifter
xldo vdd 0 vctrl ib_ldo pd pre vreg ldo
xring vreg 0 vdd en band0 band1 band2 ring_out ring
xlvshift vdd vreg 0 ib_ls pd ring_out clk lvshift
cload clk 0 25f

.control
set num_threads=1
dc vctrl_source 0 1.5 0.005

* largest drop below the running maximum
let vreg_v = v(vreg)
let peak = vreg_v[0]
let fall = 0
let k = 1
let n = length(vreg_v)
while k < n
  if vreg_v[k] > peak
    let peak = vreg_v[k]
  end
  if peak - vreg_v[k] > fall
    let fall = peak - vreg_v[k]
  end
  let k = k + 1
end
* steps under 1 uV are solver noise, and count as monotonic
if fall < 1e-6
  let fall = 0
end
let fall_mv = fall * 1000
echo "vreg_fall_mv = $&fall_mv"

let slope = deriv(v(vreg))
meas dc gain_mid find slope at=0.95
meas dc vreg_mid_v find v(vreg) at=0.95
.endc
.end
