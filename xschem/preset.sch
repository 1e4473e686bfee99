v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preset ladder, tap multiplexer and step current} -200 -760 0 0 0.4 0.4 {}
T {Ladder of 36 units, so tap k sits at (17 + k) / 36 of VDD. The step current goes in through
its own multiplexer (ISEL), so no DC current flows in the TSEL path to VCTRL and VC1.} -200 -710 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -640 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -610 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -580 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -200 -550 0 0 {name=p4 lab=TAP0}
C {devices/ipin.sym} -200 -520 0 0 {name=p5 lab=TAP1}
C {devices/ipin.sym} -200 -490 0 0 {name=p6 lab=TAP2}
C {devices/ipin.sym} -200 -460 0 0 {name=p7 lab=STEP0}
C {devices/ipin.sym} -200 -430 0 0 {name=p8 lab=STEP1}
C {devices/ipin.sym} -200 -400 0 0 {name=p9 lab=EN}
C {devices/iopin.sym} -200 -370 0 0 {name=p10 lab=VCTRL}
C {devices/iopin.sym} -200 -340 0 0 {name=p11 lab=VC1}

T {input inverters} 0 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=MENP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l_menp_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l_menp_d sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l_menp_g sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l_menp_b sig_type=std_logic lab=VDD}
T {W 2: ENB drives the ladder switch} 40 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MENN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l_menn_d sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l_menn_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l_menn_g sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l_menn_b sig_type=std_logic lab=VSS}
T {W 1} 40 -160 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 -350 0 0 {name=MT0P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l_mt0p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l_mt0p_d sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l_mt0p_g sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l_mt0p_b sig_type=std_logic lab=VDD}
T {minimum} 240 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MT0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l_mt0n_d sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l_mt0n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l_mt0n_g sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l_mt0n_b sig_type=std_logic lab=VSS}
T {minimum} 240 -160 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -350 0 0 {name=MT1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -380 0 0 {name=l_mt1p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l_mt1p_d sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l_mt1p_g sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l_mt1p_b sig_type=std_logic lab=VDD}
T {minimum} 440 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MT1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l_mt1n_d sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l_mt1n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l_mt1n_g sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l_mt1n_b sig_type=std_logic lab=VSS}
T {minimum} 440 -160 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -350 0 0 {name=MT2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l_mt2p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -320 0 0 {name=l_mt2p_d sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l_mt2p_g sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l_mt2p_b sig_type=std_logic lab=VDD}
T {minimum} 640 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MT2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l_mt2n_d sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l_mt2n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l_mt2n_g sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l_mt2n_b sig_type=std_logic lab=VSS}
T {minimum} 640 -160 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 -350 0 0 {name=MS0P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -380 0 0 {name=l_ms0p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l_ms0p_d sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l_ms0p_g sig_type=std_logic lab=STEP0}
C {devices/lab_pin.sym} 820 -350 0 0 {name=l_ms0p_b sig_type=std_logic lab=VDD}
T {minimum} 840 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MS0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l_ms0n_d sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l_ms0n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l_ms0n_g sig_type=std_logic lab=STEP0}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l_ms0n_b sig_type=std_logic lab=VSS}
T {minimum} 840 -160 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -350 0 0 {name=MS1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=l_ms1p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l_ms1p_d sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l_ms1p_g sig_type=std_logic lab=STEP1}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l_ms1p_b sig_type=std_logic lab=VDD}
T {minimum} 1040 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MS1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l_ms1n_d sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l_ms1n_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l_ms1n_g sig_type=std_logic lab=STEP1}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l_ms1n_b sig_type=std_logic lab=VSS}
T {minimum} 1040 -160 0 0 0.15 0.15 {}

T {ladder} 0 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MLT L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l_mlt_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_mlt_d sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_mlt_g sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 200 0 0 {name=l_mlt_b sig_type=std_logic lab=VDD}
T {W 40: about 50 ohm, part of the top section} 40 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RT W=5.73 L=26.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l_rt_p sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 200 230 0 0 {name=l_rt_m sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 180 200 0 0 {name=l_rt_b sig_type=std_logic lab=VSS}
T {15 units less MLT} 220 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po.sym} 350 200 0 0 {name=R43 W=5.73 L=0.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 350 170 0 0 {name=l_r43_p sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 350 230 0 0 {name=l_r43_m sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 330 200 0 0 {name=l_r43_b sig_type=std_logic lab=VSS}
T {unit, 110 ohm} 370 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=R32 W=5.73 L=0.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l_r32_p sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 500 230 0 0 {name=l_r32_m sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 480 200 0 0 {name=l_r32_b sig_type=std_logic lab=VSS}
T {unit} 520 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po.sym} 650 200 0 0 {name=R21 W=5.73 L=0.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 650 170 0 0 {name=l_r21_p sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 650 230 0 0 {name=l_r21_m sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 630 200 0 0 {name=l_r21_b sig_type=std_logic lab=VSS}
T {unit} 670 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R10 W=5.73 L=0.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l_r10_p sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l_r10_m sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_r10_b sig_type=std_logic lab=VSS}
T {unit} 820 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po.sym} 950 200 0 0 {name=RB W=5.73 L=30.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 950 170 0 0 {name=l_rb_p sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 950 230 0 0 {name=l_rb_m sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 930 200 0 0 {name=l_rb_b sig_type=std_logic lab=VSS}
T {17 units less MLB} 970 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MLB L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l_mlb_d sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l_mlb_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l_mlb_g sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l_mlb_b sig_type=std_logic lab=VSS}
T {W 20: about 25 ohm} 1140 250 0 0 0.15 0.15 {}

T {voltage multiplexer to TSEL, binary tree on TAP0, TAP1, TAP2} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MA00N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l_ma00n_d sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 20 530 0 0 {name=l_ma00n_s sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 500 0 0 {name=l_ma00n_g sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 20 500 0 0 {name=l_ma00n_b sig_type=std_logic lab=VSS}
T {lvt: mid-rail switch} 40 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 650 0 0 {name=MA00P L=0.35 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 0 {name=l_ma00p_s sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 20 680 0 0 {name=l_ma00p_d sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 650 0 0 {name=l_ma00p_g sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 20 650 0 0 {name=l_ma00p_b sig_type=std_logic lab=VDD}
T {W 16: carries the 1 V end} 40 700 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MA01N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l_ma01n_d sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 220 530 0 0 {name=l_ma01n_s sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 180 500 0 0 {name=l_ma01n_g sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 220 500 0 0 {name=l_ma01n_b sig_type=std_logic lab=VSS}
T {as MA00N} 240 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 650 0 0 {name=MA01P L=0.35 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 620 0 0 {name=l_ma01p_s sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 220 680 0 0 {name=l_ma01p_d sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 180 650 0 0 {name=l_ma01p_g sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 220 650 0 0 {name=l_ma01p_b sig_type=std_logic lab=VDD}
T {as MA00P} 240 700 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MA02N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l_ma02n_d sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 420 530 0 0 {name=l_ma02n_s sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 380 500 0 0 {name=l_ma02n_g sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 420 500 0 0 {name=l_ma02n_b sig_type=std_logic lab=VSS}
T {as MA00N} 440 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 650 0 0 {name=MA02P L=0.35 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 620 0 0 {name=l_ma02p_s sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 420 680 0 0 {name=l_ma02p_d sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 380 650 0 0 {name=l_ma02p_g sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 420 650 0 0 {name=l_ma02p_b sig_type=std_logic lab=VDD}
T {as MA00P} 440 700 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MA03N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l_ma03n_d sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 620 530 0 0 {name=l_ma03n_s sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 580 500 0 0 {name=l_ma03n_g sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 620 500 0 0 {name=l_ma03n_b sig_type=std_logic lab=VSS}
T {as MA00N} 640 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 650 0 0 {name=MA03P L=0.35 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 620 0 0 {name=l_ma03p_s sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 620 680 0 0 {name=l_ma03p_d sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 580 650 0 0 {name=l_ma03p_g sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 620 650 0 0 {name=l_ma03p_b sig_type=std_logic lab=VDD}
T {as MA00P} 640 700 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MA10N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l_ma10n_d sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 820 530 0 0 {name=l_ma10n_s sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 780 500 0 0 {name=l_ma10n_g sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 820 500 0 0 {name=l_ma10n_b sig_type=std_logic lab=VSS}
T {as MA00N} 840 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 650 0 0 {name=MA10P L=0.35 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 620 0 0 {name=l_ma10p_s sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 820 680 0 0 {name=l_ma10p_d sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 780 650 0 0 {name=l_ma10p_g sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 820 650 0 0 {name=l_ma10p_b sig_type=std_logic lab=VDD}
T {as MA00P} 840 700 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=MA11N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l_ma11n_d sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l_ma11n_s sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 980 500 0 0 {name=l_ma11n_g sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l_ma11n_b sig_type=std_logic lab=VSS}
T {as MA00N} 1040 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 650 0 0 {name=MA11P L=0.35 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l_ma11p_s sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l_ma11p_d sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 980 650 0 0 {name=l_ma11p_g sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l_ma11p_b sig_type=std_logic lab=VDD}
T {as MA00P} 1040 700 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=MA20N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l_ma20n_d sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l_ma20n_s sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l_ma20n_g sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l_ma20n_b sig_type=std_logic lab=VSS}
T {as MA00N} 1240 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 650 0 0 {name=MA20P L=0.35 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l_ma20p_s sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l_ma20p_d sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l_ma20p_g sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l_ma20p_b sig_type=std_logic lab=VDD}
T {as MA00P} 1240 700 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 500 0 0 {name=MA21N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l_ma21n_d sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l_ma21n_s sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l_ma21n_g sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l_ma21n_b sig_type=std_logic lab=VSS}
T {TAP2 high picks tap 4 for codes 4 to 7} 1440 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 650 0 0 {name=MA21P L=0.35 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 620 0 0 {name=l_ma21p_s sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 1420 680 0 0 {name=l_ma21p_d sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 1380 650 0 0 {name=l_ma21p_g sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 1420 650 0 0 {name=l_ma21p_b sig_type=std_logic lab=VDD}
T {as MA00P} 1440 700 0 0 0.15 0.15 {}

T {current multiplexer to ISEL, same tree} 0 830 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 950 0 0 {name=MB00N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 0 {name=l_mb00n_d sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 20 980 0 0 {name=l_mb00n_s sig_type=std_logic lab=AI}
C {devices/lab_pin.sym} -20 950 0 0 {name=l_mb00n_g sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 20 950 0 0 {name=l_mb00n_b sig_type=std_logic lab=VSS}
T {W 2: drop of 30 uA stays below 0.1 V} 40 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MB00P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l_mb00p_s sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l_mb00p_d sig_type=std_logic lab=AI}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l_mb00p_g sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l_mb00p_b sig_type=std_logic lab=VDD}
T {W 4} 40 1150 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 950 0 0 {name=MB01N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 920 0 0 {name=l_mb01n_d sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 220 980 0 0 {name=l_mb01n_s sig_type=std_logic lab=AI}
C {devices/lab_pin.sym} 180 950 0 0 {name=l_mb01n_g sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 220 950 0 0 {name=l_mb01n_b sig_type=std_logic lab=VSS}
T {as MB00N} 240 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=MB01P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l_mb01p_s sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l_mb01p_d sig_type=std_logic lab=AI}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l_mb01p_g sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l_mb01p_b sig_type=std_logic lab=VDD}
T {as MB00P} 240 1150 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 950 0 0 {name=MB02N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 920 0 0 {name=l_mb02n_d sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 420 980 0 0 {name=l_mb02n_s sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} 380 950 0 0 {name=l_mb02n_g sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 420 950 0 0 {name=l_mb02n_b sig_type=std_logic lab=VSS}
T {as MB00N} 440 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1100 0 0 {name=MB02P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l_mb02p_s sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l_mb02p_d sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l_mb02p_g sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l_mb02p_b sig_type=std_logic lab=VDD}
T {as MB00P} 440 1150 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 950 0 0 {name=MB03N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 920 0 0 {name=l_mb03n_d sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 620 980 0 0 {name=l_mb03n_s sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} 580 950 0 0 {name=l_mb03n_g sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 620 950 0 0 {name=l_mb03n_b sig_type=std_logic lab=VSS}
T {as MB00N} 640 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1100 0 0 {name=MB03P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l_mb03p_s sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l_mb03p_d sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l_mb03p_g sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l_mb03p_b sig_type=std_logic lab=VDD}
T {as MB00P} 640 1150 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 950 0 0 {name=MB10N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 920 0 0 {name=l_mb10n_d sig_type=std_logic lab=AI}
C {devices/lab_pin.sym} 820 980 0 0 {name=l_mb10n_s sig_type=std_logic lab=CI}
C {devices/lab_pin.sym} 780 950 0 0 {name=l_mb10n_g sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 820 950 0 0 {name=l_mb10n_b sig_type=std_logic lab=VSS}
T {as MB00N} 840 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1100 0 0 {name=MB10P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l_mb10p_s sig_type=std_logic lab=AI}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l_mb10p_d sig_type=std_logic lab=CI}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l_mb10p_g sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l_mb10p_b sig_type=std_logic lab=VDD}
T {as MB00P} 840 1150 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 950 0 0 {name=MB11N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l_mb11n_d sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l_mb11n_s sig_type=std_logic lab=CI}
C {devices/lab_pin.sym} 980 950 0 0 {name=l_mb11n_g sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 1020 950 0 0 {name=l_mb11n_b sig_type=std_logic lab=VSS}
T {as MB00N} 1040 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1100 0 0 {name=MB11P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l_mb11p_s sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l_mb11p_d sig_type=std_logic lab=CI}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l_mb11p_g sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l_mb11p_b sig_type=std_logic lab=VDD}
T {as MB00P} 1040 1150 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 950 0 0 {name=MB20N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l_mb20n_d sig_type=std_logic lab=CI}
C {devices/lab_pin.sym} 1220 980 0 0 {name=l_mb20n_s sig_type=std_logic lab=ISEL}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l_mb20n_g sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l_mb20n_b sig_type=std_logic lab=VSS}
T {as MB00N} 1240 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1100 0 0 {name=MB20P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l_mb20p_s sig_type=std_logic lab=CI}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l_mb20p_d sig_type=std_logic lab=ISEL}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l_mb20p_g sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l_mb20p_b sig_type=std_logic lab=VDD}
T {as MB00P} 1240 1150 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 950 0 0 {name=MB21N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 920 0 0 {name=l_mb21n_d sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 1420 980 0 0 {name=l_mb21n_s sig_type=std_logic lab=ISEL}
C {devices/lab_pin.sym} 1380 950 0 0 {name=l_mb21n_g sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 1420 950 0 0 {name=l_mb21n_b sig_type=std_logic lab=VSS}
T {as MB00N} 1440 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1100 0 0 {name=MB21P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l_mb21p_s sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l_mb21p_d sig_type=std_logic lab=ISEL}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l_mb21p_g sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l_mb21p_b sig_type=std_logic lab=VDD}
T {as MB00P} 1440 1150 0 0 0.15 0.15 {}

T {output switches} 0 1280 0 0 0.3 0.3 {}
T {The NMOS is standard Vt and long because it is the one device left at VGS = 0 when off (TSEL held
at VSS). The PMOS then sits at VSG below -0.5 V, so it can be lvt for on-resistance near 1 V.} 0 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1450 0 0 {name=MOCN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l_mocn_d sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 20 1480 0 0 {name=l_mocn_s sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l_mocn_g sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l_mocn_b sig_type=std_logic lab=VSS}
T {L 0.5: low off leakage} 40 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MOCP L=0.35 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l_mocp_s sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l_mocp_d sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l_mocp_g sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l_mocp_b sig_type=std_logic lab=VDD}
T {W 16: under 1 kohm at 0.85 to 1.05 V} 40 1650 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 1450 0 0 {name=MO1N L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1420 0 0 {name=l_mo1n_d sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 220 1480 0 0 {name=l_mo1n_s sig_type=std_logic lab=VC1}
C {devices/lab_pin.sym} 180 1450 0 0 {name=l_mo1n_g sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 1450 0 0 {name=l_mo1n_b sig_type=std_logic lab=VSS}
T {as MOCN} 240 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=MO1P L=0.35 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l_mo1p_s sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l_mo1p_d sig_type=std_logic lab=VC1}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l_mo1p_g sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l_mo1p_b sig_type=std_logic lab=VDD}
T {as MOCP} 240 1650 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 1450 0 0 {name=MTP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l_mtp_d sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 420 1480 0 0 {name=l_mtp_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1450 0 0 {name=l_mtp_g sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 420 1450 0 0 {name=l_mtp_b sig_type=std_logic lab=VSS}
T {holds TSEL at VSS while off, minimum} 440 1500 0 0 0.15 0.15 {}

T {step current, 3 x IB} 800 1280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1450 0 0 {name=MIE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1420 0 0 {name=l_mie_d sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 820 1480 0 0 {name=l_mie_s sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 780 1450 0 0 {name=l_mie_g sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 1450 0 0 {name=l_mie_b sig_type=std_logic lab=VSS}
T {opens IB while off} 840 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1450 0 0 {name=MPU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1420 0 0 {name=l_mpu_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1480 0 0 {name=l_mpu_d sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 980 1450 0 0 {name=l_mpu_g sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 1450 0 0 {name=l_mpu_b sig_type=std_logic lab=VDD}
T {PG to VDD while off, minimum} 1040 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1450 0 0 {name=MPD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1420 0 0 {name=l_mpd_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1480 0 0 {name=l_mpd_d sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1180 1450 0 0 {name=l_mpd_g sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1220 1450 0 0 {name=l_mpd_b sig_type=std_logic lab=VDD}
T {IB diode, lvt keeps VSG under 1 V} 1240 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1450 0 0 {name=MPS1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1420 0 0 {name=l_mps1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1480 0 0 {name=l_mps1_d sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 1380 1450 0 0 {name=l_mps1_g sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1420 1450 0 0 {name=l_mps1_b sig_type=std_logic lab=VDD}
T {unit of the 30 uA source} 1440 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1450 0 0 {name=MPS2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1420 0 0 {name=l_mps2_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1480 0 0 {name=l_mps2_d sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 1980 1450 0 0 {name=l_mps2_g sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2020 1450 0 0 {name=l_mps2_b sig_type=std_logic lab=VDD}
T {unit of the 30 uA source} 2040 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1450 0 0 {name=MPS3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 1420 0 0 {name=l_mps3_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 1480 0 0 {name=l_mps3_d sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 2580 1450 0 0 {name=l_mps3_g sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2620 1450 0 0 {name=l_mps3_b sig_type=std_logic lab=VDD}
T {unit of the 30 uA source} 2640 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1450 0 0 {name=MPR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1420 0 0 {name=l_mpr_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1480 0 0 {name=l_mpr_d sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1580 1450 0 0 {name=l_mpr_g sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1620 1450 0 0 {name=l_mpr_b sig_type=std_logic lab=VDD}
T {1 unit into the NMOS diode} 1640 1500 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 1750 0 0 {name=MND L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1720 0 0 {name=l_mnd_d sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 820 1780 0 0 {name=l_mnd_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 1750 0 0 {name=l_mnd_g sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 820 1750 0 0 {name=l_mnd_b sig_type=std_logic lab=VSS}
T {NMOS diode, L 2: matching} 840 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1750 0 0 {name=MNS1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l_mns1_d sig_type=std_logic lab=SNK}
C {devices/lab_pin.sym} 1020 1780 0 0 {name=l_mns1_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 1750 0 0 {name=l_mns1_g sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1020 1750 0 0 {name=l_mns1_b sig_type=std_logic lab=VSS}
T {unit of the 30 uA sink} 1040 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1750 0 0 {name=MNS2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1720 0 0 {name=l_mns2_d sig_type=std_logic lab=SNK}
C {devices/lab_pin.sym} 1620 1780 0 0 {name=l_mns2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1750 0 0 {name=l_mns2_g sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1620 1750 0 0 {name=l_mns2_b sig_type=std_logic lab=VSS}
T {unit of the 30 uA sink} 1640 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1750 0 0 {name=MNS3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1720 0 0 {name=l_mns3_d sig_type=std_logic lab=SNK}
C {devices/lab_pin.sym} 2220 1780 0 0 {name=l_mns3_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 1750 0 0 {name=l_mns3_g sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2220 1750 0 0 {name=l_mns3_b sig_type=std_logic lab=VSS}
T {unit of the 30 uA sink} 2240 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1750 0 0 {name=MNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1720 0 0 {name=l_mnp_d sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1220 1780 0 0 {name=l_mnp_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l_mnp_g sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 1750 0 0 {name=l_mnp_b sig_type=std_logic lab=VSS}
T {NG to VSS while off, minimum} 1240 1800 0 0 0.15 0.15 {}

T {Both halves run while EN is high and are steered, to ISEL or to a dump, so the mirrors never
have to settle after a STEP edge.} 800 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=MSS0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l_mss0_s sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l_mss0_d sig_type=std_logic lab=ISEL}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l_mss0_g sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l_mss0_b sig_type=std_logic lab=VDD}
T {source into ISEL} 840 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2000 0 0 {name=MSD0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1970 0 0 {name=l_msd0_s sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 1020 2030 0 0 {name=l_msd0_d sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l_msd0_g sig_type=std_logic lab=STEP0}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l_msd0_b sig_type=std_logic lab=VDD}
T {dump, holds SRC near 1 V} 1040 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MSS1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l_mss1_d sig_type=std_logic lab=ISEL}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l_mss1_s sig_type=std_logic lab=SNK}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l_mss1_g sig_type=std_logic lab=STEP1}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l_mss1_b sig_type=std_logic lab=VSS}
T {sink from ISEL} 1240 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2000 0 0 {name=MSD1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1970 0 0 {name=l_msd1_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 2030 0 0 {name=l_msd1_s sig_type=std_logic lab=SNK}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l_msd1_g sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l_msd1_b sig_type=std_logic lab=VSS}
T {dump, holds SNK near 1 V} 1440 2050 0 0 0.15 0.15 {}

C {devices/capa.sym} 1700 500 0 0 {name=cw_tsel m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l_cw_tsel_p sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l_cw_tsel_m sig_type=std_logic lab=VSS}
T {tree output to both switches} 1720 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 950 0 0 {name=cw_isel m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 920 0 0 {name=l_cw_isel_p sig_type=std_logic lab=ISEL}
C {devices/lab_pin.sym} 1700 980 0 0 {name=l_cw_isel_m sig_type=std_logic lab=VSS}
T {local} 1720 1000 0 0 0.15 0.15 {}
