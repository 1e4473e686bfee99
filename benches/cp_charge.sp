cp_charge: net charge a cycle of the pump alone, UP and DN overlapping 250 ps, output held through the loop filter

* The net charge is a small difference of two 4 fC pulses, so the default tolerance is too coarse
* (note "Steps in the charge against skew").
.option method=trap reltol=1e-5

* code 16
.param code=16
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}

* supply and bias
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vpd pd_src 0 0
rpd pd_src pd 50
xbias vdd 0 pd ib_cp ib_ldo ib_pre ib_ls bias
.include $ROOT/build/xschem/bias.spice

* loads on the other bias outputs, as in their consumers
xdldo ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xdpre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
xdls ib_ls ib_ls vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1

* enable and code
ven en_src 0 {vdd}
ren en_src en 50
vc0 c0_src 0 {vdd*bit0}
vc1 c1_src 0 {vdd*bit1}
vc2 c2_src 0 {vdd*bit2}
vc3 c3_src 0 {vdd*bit3}
vc4 c4_src 0 {vdd*bit4}
rc0 c0_src code0 50
rc1 c1_src code1 50
rc2 c2_src code2 50
rc3 c3_src code3 50
rc4 c4_src code4 50

xcp vdd 0 up dn en code0 code1 code2 code3 code4 ib_cp vctrl cp

* loop filter, the kit's devices as in the lpf cell
xr1 vc1 vctrl 0 sky130_fd_pr__res_high_po W=1 L=37
xc1 vc1 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=22 m=22
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=16.35 L=16.35 MF=1 m=1

.include cp_charge_measure.inc

.end
