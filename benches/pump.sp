pump: zero-charge skew and source-node edges of the PFD and pump, FB from the divider's output stage, filter held at the ends and centre of the control window

* The charge a cycle is a small difference of two pulses, so the default tolerance leaves steps
* of 0.1 to 0.4 fC (5 to 20 ps) between neighbouring skews. At 1e-5 it is straight to 1 ps.
.option method=trap reltol=1e-5

* Pump code per corner, told apart by the supply (ss 1.71 V, tt 1.8 V, ff 1.89 V): the code that
* the calibration picks for N = 20 from each corner's block table
.param code_ss=21 code_tt=16 code_ff=19
.param code={vdd < 1.75 ? code_ss : (vdd > 1.85 ? code_ff : code_tt)}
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

* detector, pump and filter
xpfd vdd 0 ref fb up dn pfd
xcp vdd 0 up dn en code0 code1 code2 code3 code4 ib_cp vctrl cp
xlpf vctrl vc1 0 lpf

* the dynamic PFD's precharge nodes start high, as after a reset
.ic v(xpfd.upb)={vdd} v(xpfd.dnb)={vdd}

* FB as the divider drives it, with the loads of its wiring, and the stage's delay
* from TC to FB at each corner, 50 % to 50 %
.include fb_stage.inc
.param fb_stage_delay_ss=335p fb_stage_delay_tt=240p fb_stage_delay_ff=185p
.param fb_stage_delay={vdd < 1.75 ? fb_stage_delay_ss : (vdd > 1.85 ? fb_stage_delay_ff : fb_stage_delay_tt)}

.include pump_measure.inc

.end
