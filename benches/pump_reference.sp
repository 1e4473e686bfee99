* pump reference: pump current times filter resistor from -40 to 125 C against the ring's gain

* supply and bias
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
VPD pd_src 0 0
RPD pd_src pd 50
XB vdd 0 pd ib_cp ib_ldo ib_pre ib_ls bias

* loads on the beta-multiplier outputs, as in their consumers
XDLDO ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
XDLS ib_ls ib_ls vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1

* pump at code 16 into V_MID, up or down held on
VUP up_src 0 {vdd}
VDN dn_src 0 0
VEN en_src 0 {vdd}
VCODE4 code4_src 0 {vdd}
RUP up_src up 50
RDN dn_src dn 50
REN en_src en 50
RCODE4 code4_src code4 50
XCP vdd 0 up dn en 0 0 0 0 code4 ib_cp out cp
VOUT out 0 0.95

* filter resistor, 0.1 V across it
XLR r_ctrl r_c1 0 lpf
VRCTRL r_ctrl 0 0.95
VRC1 r_c1 0 0.85

* preset at tap 2 (V_MID) into the filter, step sourced or sunk
VSTEP0 step0_src 0 {vdd}
VSTEP1 step1_src 0 0
VTAP1 tap1_src 0 {vdd}
RSTEP0 step0_src step0 50
RSTEP1 step1_src step1 50
RTAP1 tap1_src tap1 50
XP vdd 0 ib_pre 0 tap1 0 step0 step1 en vctrl vc1 preset
XL vctrl vc1 0 lpf

.control
set num_threads=1
op
let supply = v(vsup)
set supply = $&supply

* one pass a temperature: up on with the step sourced, then down on with the step sunk
set up_r_list = ( )
set dn_r_list = ( )
set ratio_list = ( )
set reversed = 0
foreach temperature -40 27 125
  option temp=$temperature
  set tag = $temperature
  if $temperature < 0
    set tag = m40
  end

  alter VUP dc = $supply
  alter VDN dc = 0
  alter VSTEP0 dc = $supply
  alter VSTEP1 dc = 0
  op
  let up_a = i(VOUT)
  let r_ohm = 0.1 / i(VRC1)
  let v_sourced = v(vctrl)
  set up_a = $&up_a
  set r_ohm = $&r_ohm
  set v_sourced = $&v_sourced

  alter VUP dc = 0
  alter VDN dc = $supply
  alter VSTEP0 dc = 0
  alter VSTEP1 dc = $supply
  op
  let dn_a = -i(VOUT)
  let step_v = ($v_sourced - v(vctrl)) / 2
  let lsb_a = ($up_a + dn_a) / 32
  let ratio = step_v / (lsb_a * $r_ohm)
  let up_ua = 1e6 * $up_a
  let dn_ua = 1e6 * dn_a
  let r_kohm = $r_ohm / 1000
  let up_r = $up_a * $r_ohm
  let dn_r = dn_a * $r_ohm
  let step_mv = 1000 * step_v
  echo "icp_up_ua_$tag = $&up_ua"
  echo "icp_dn_ua_$tag = $&dn_ua"
  echo "r_kohm_$tag = $&r_kohm"
  echo "icp_up_r_v_$tag = $&up_r"
  echo "icp_dn_r_v_$tag = $&dn_r"
  echo "step_mv_$tag = $&step_mv"
  echo "step_ratio_$tag = $&ratio"
  if up_ua <= 0
    set reversed = 1
  end
  if dn_ua <= 0
    set reversed = 1
  end
  set up_r_list = ( $up_r_list $&up_r )
  set dn_r_list = ( $dn_r_list $&dn_r )
  set ratio_list = ( $ratio_list $&ratio )
end

* I_cp R at each end over its 27 C value, and the loop gain that is left after the ring's gain
let up_cold = $up_r_list[1] / $up_r_list[2]
let up_hot = $up_r_list[3] / $up_r_list[2]
let dn_cold = $dn_r_list[1] / $dn_r_list[2]
let dn_hot = $dn_r_list[3] / $dn_r_list[2]

* ring gain at -40 and 125 C over its gain at 27 C: band 1, slope from vctrl 0.9 to 1.1 V, ring with
* regulator, bias and level shifter (schematic, scratch transients at tt, ss and ff agree within 0.7%)
let gain_cold = 1.232
let gain_hot = 0.772
let target_cold = 1 / gain_cold
let target_hot = 1 / gain_hot
let up_track_cold = up_cold * gain_cold - 1
let up_track_hot = up_hot * gain_hot - 1
let dn_track_cold = dn_cold * gain_cold - 1
let dn_track_hot = dn_hot * gain_hot - 1
let icp_r_track_pct = 100 * max(max(abs(up_track_cold), abs(up_track_hot)), max(abs(dn_track_cold), abs(dn_track_hot)))
echo "icp_r_target_cold = $&target_cold"
echo "icp_r_target_hot = $&target_hot"
echo "icp_up_r_ratio_cold = $&up_cold"
echo "icp_up_r_ratio_hot = $&up_hot"
echo "icp_dn_r_ratio_cold = $&dn_cold"
echo "icp_dn_r_ratio_hot = $&dn_hot"

let ratio_cold = $ratio_list[1] / $ratio_list[2] - 1
let ratio_hot = $ratio_list[3] / $ratio_list[2] - 1
let step_ratio_drift_pct = 100 * max(abs(ratio_cold), abs(ratio_hot))
* a pump that sinks on UP or sources on DN gives no figures, so its rows fail
if $reversed = 0
  echo "icp_r_track_pct = $&icp_r_track_pct"
  echo "step_ratio_drift_pct = $&step_ratio_drift_pct"
else
  echo "pump current reversed in one direction: no figures"
end
.endc

.end
