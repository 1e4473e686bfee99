* preset settling: VCTRL error at the start of each gain count

.param t1=2u t2={t1+1.28u} tr=100p
.param tap0_init=0 step0_init=0 step1_init=0

* supply and bias
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
VPD pd_src 0 0
RPD pd_src pd 50
XB vdd 0 pd ib_cp ib_ldo ib_pre ib_ls bias

* loads on the other bias outputs, as in their consumers
XDCP ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
XDLS ib_ls ib_ls vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1

* controls: tap 2, then tap 3 with the step sourced at t1, then sunk at t2
VTAP0 tap0_src 0 pwl(0 {tap0_init} {t1} {tap0_init} {t1+tr} {vdd})
VTAP1 tap1_src 0 {vdd}
VTAP2 tap2_src 0 0
VSTEP0 step0_src 0 pwl(0 {step0_init} {t1} {step0_init} {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
VSTEP1 step1_src 0 pwl(0 {step1_init} {t2} {step1_init} {t2+tr} {vdd})
VEN en_src 0 {vdd}
RTAP0 tap0_src tap0 50
RTAP1 tap1_src tap1 50
RTAP2 tap2_src tap2 50
RSTEP0 step0_src step0 50
RSTEP1 step1_src step1 50
REN en_src en 50

* preset, filter, and the regulator whose input loads VCTRL
XP vdd 0 ib_pre tap0 tap1 tap2 step0 step1 en vctrl vc1 preset
XL vctrl vc1 0 lpf
XREG vdd 0 vctrl ib_ldo pd 0 vreg ldo

.control
set num_threads=1
op
echo "tap0_v = $&v(xp.t0)"
echo "tap1_v = $&v(xp.t1)"
echo "tap2_v = $&v(xp.t2)"
echo "tap3_v = $&v(xp.t3)"
echo "tap4_v = $&v(xp.t4)"
let supply = v(vsup)
set supply = $&supply

tran 1n 4.6u 0 1n
* samples 3280 and 4560 of the 1 ns grid are t2 and t2 + 1.28 us; move them with t1
linearize v(vctrl)
let v_sourced = v(vctrl)[3280]
let v_sunk = v(vctrl)[4560]
set v_sourced = $&v_sourced
set v_sunk = $&v_sunk

* final value of each state from its own operating point
alterparam tap0_init=$supply
alterparam step0_init=$supply
reset
op
let final = v(vctrl)
set final_sourced = $&final
alterparam step0_init=0
alterparam step1_init=$supply
reset
op
let final_sunk = v(vctrl)

let err_sourced = abs($v_sourced - $final_sourced)
let err_sunk = abs($v_sunk - final_sunk)
let vctrl_err_mv = 1000 * max(err_sourced, err_sunk)
let step_mv = 1000 * ($final_sourced - final_sunk) / 2
echo "vctrl_err_mv = $&vctrl_err_mv"
echo "step_mv = $&step_mv"
.endc

.end
