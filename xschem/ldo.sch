v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring supply regulator, VREG = 1.2 x VCTRL} -400 -820 0 0 0.4 0.4 {}
T {Error amplifier: lvt pair with lag network at A, then A -> N -> G current chain into a ratioed pass mirror (K = 6).
Dominant pole is the 51 pF on VREG. RZ-CZ flattens the first stage above 26 MHz, so the loop crosses near 50-90 MHz
with nothing between 0.25 and 25 MHz in the VCTRL to VREG response.
At light load the G pole falls with the pass current, so MMIN sinks a fixed 450 uA from VREG.
PRE adds 40 uA to the tail, which speeds the slew of A during start-up.
Pull-ups MK (A) and MPU (G) win whenever the pair is starved, so the pass device turns off and VREG can only fall.} -400 -770 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -640 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -610 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -580 0 0 {name=p3 lab=VCTRL}
C {devices/iopin.sym} -400 -550 0 0 {name=p4 lab=IB}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=PD}
C {devices/ipin.sym} -400 -490 0 0 {name=p6 lab=PRE}
C {devices/opin.sym} -300 -640 0 0 {name=p7 lab=VREG}

T {bias and tail} -40 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MB0 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {W 10 L 1 lvt: IB pin sits near VDD-0.65 V, leaves the bias sink headroom} -60 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MB1 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l6 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l7 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {copy of MB0: 1x IB} 180 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MB2 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l9 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l11 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {W 10 L 1: unit NMOS for the tail and MC, wide for a low VDSAT} 380 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MT L=1 W=130 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l15 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {13x: 130 uA tail. gm of the pair times RZ sets the loop gain above the lag zero} 580 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MTP L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l17 sig_type=std_logic lab=TAILP}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l19 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {4x: 40 uA precharge boost} 780 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MTS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l21 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l22 sig_type=std_logic lab=TAILP}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l23 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {switch: 20 mV drop at 40 uA} 980 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MC L=1 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l25 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l27 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {6x: 60 uA floor under M6, keeps gm6 near constant over load} 1160 -350 0 0 0.15 0.15 {}

T {error amplifier, first stage} -40 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l29 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l30 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l31 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {W 20 L 0.5: moderate inversion at 65 uA, small gate and drain load on A, D1 and FB} -60 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=M2 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l33 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l34 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l35 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {same as M1} 180 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=M3 L=0.75 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l38 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l39 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {W 12 L 0.75 lvt: low VSG, so M4 matches M3 at the window top at ss (supply rejection). Mirror pole near 1 GHz (estimate)} 380 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M4 L=0.75 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l42 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l43 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {same as M3} 580 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=MK L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l46 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l47 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {keeper, 1/40 IB: lifts A when the pair is starved} 760 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -100 0 0 {name=RZ W=0.69 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l49 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l50 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {1.9 k: first-stage gain about 1.8 above the zero} 960 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=CZ W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l52 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {3.2 pF: zero near 26 MHz, a decade above the PLL loop and under the crossover. Bottom plate on VDD} 1160 -40 0 0 0.15 0.15 {}

T {current chain and pass device} -40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M6 L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 230 0 0 {name=l55 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} -20 200 0 0 {name=l56 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 200 0 0 {name=l57 sig_type=std_logic lab=VDD}
T {lvt W 20: VSG near that of M4, so A stays high enough for M2 at ss cold} -60 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M8 L=0.25 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l58 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 220 230 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l60 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 220 200 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {small diode: N pole near 1 GHz (estimate)} 180 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M9 L=0.25 W=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l62 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 420 230 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 200 0 0 {name=l64 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 420 200 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {4x M8} 380 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M7 L=0.25 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 230 0 0 {name=l67 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l68 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 620 200 0 0 {name=l69 sig_type=std_logic lab=VDD}
T {1/6 of MP, same finger: the extra current at light load lifts the G pole} 580 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MCS L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l70 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l71 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 780 200 0 0 {name=l72 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 820 200 0 0 {name=l73 sig_type=std_logic lab=VDD}
T {cascode from the VREG/3 tap: at high VREG it brings the VDS of M7 down toward that of MP,
which holds the mirror ratio (L 0.25 still has strong DIBL). At low VREG it sits in triode.} 760 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MPU L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l75 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 980 200 0 0 {name=l76 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l77 sig_type=std_logic lab=VDD}
T {weak pull-up, 2 uA: pulls G to VDD once M9 stops} 980 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MP L=0.25 W=480 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l79 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l80 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l81 sig_type=std_logic lab=VDD}
T {W 480 L 0.25: 1.7 mA at 0.33 V dropout, ss -40 C. L 0.25 because
at L 0.15 the DIBL moved the mirror ratio 3x over the window} 1160 250 0 0 0.15 0.15 {}

T {feedback divider and output capacitor} -40 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RT W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l82 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 0 530 0 0 {name=l83 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} -20 500 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {unit 9.9 k, one up and five down: 1.2} -40 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 150 500 0 0 {name=RB1 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 470 0 0 {name=l85 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 150 530 0 0 {name=l86 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 130 500 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 500 0 0 {name=RB2 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l88 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 300 530 0 0 {name=l89 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 280 500 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 500 0 0 {name=RB3 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 470 0 0 {name=l91 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 450 530 0 0 {name=l92 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 430 500 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=RB4 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l94 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 600 530 0 0 {name=l95 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 580 500 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 750 500 0 0 {name=RB5 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 470 0 0 {name=l97 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 750 530 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 730 500 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=CFF W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 0 {name=l100 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 900 530 0 0 {name=l101 sig_type=std_logic lab=VREG}
T {0.4 pF across RT: cancels the gate load of M1, divider flat to 100 MHz} 860 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 500 0 0 {name=CO W=80 L=80 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 470 0 0 {name=l102 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 1050 530 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {51 pF: dominant pole, and the ring's GHz current} 1010 580 0 0 0.15 0.15 {}

T {power-down} -40 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 830 0 0 {name=l105 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l106 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l107 sig_type=std_logic lab=VDD}
T {inverter} -20 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l108 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 220 830 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 800 0 0 {name=l110 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 800 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 830 0 0 {name=l113 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 380 800 0 0 {name=l114 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 420 800 0 0 {name=l115 sig_type=std_logic lab=VDD}
T {PMOS mirrors off} 380 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l116 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 620 830 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 800 0 0 {name=l118 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 620 800 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {tail and MC off} 580 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 830 0 0 {name=l121 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 780 800 0 0 {name=l122 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 820 800 0 0 {name=l123 sig_type=std_logic lab=VDD}
T {M6 off} 780 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l124 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 800 0 0 {name=l126 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {M9 off} 980 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MS5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l129 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l130 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l131 sig_type=std_logic lab=VDD}
T {pass device off} 1180 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MS6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l132 sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l134 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {W 4: VREG under 0.1 V some 40 ns after PD} 1380 860 0 0 0.15 0.15 {}

T {wire load estimates} -40 1000 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1100 0 0 {name=cw_a m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l136 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 150 1100 0 0 {name=cw_n m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 150 1070 0 0 {name=l138 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 150 1130 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 300 1100 0 0 {name=cw_g m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l140 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {runs along the pass array} 260 1150 0 0 0.15 0.15 {}
C {devices/capa.sym} 450 1100 0 0 {name=cw_x m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 450 1070 0 0 {name=l142 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 450 1130 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 1100 0 0 {name=cw_fb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l144 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 750 1100 0 0 {name=cw_d1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 750 1070 0 0 {name=l146 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 750 1130 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 900 1100 0 0 {name=cw_vctrl m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l148 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l149 sig_type=std_logic lab=VSS}

T {minimum load} -40 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MMIN L=1 W=450 nf=45 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l_mmin_d sig_type=std_logic lab=VREG}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l_mmin_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l_mmin_g sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l_mmin_b sig_type=std_logic lab=VSS}
T {45x MB2: 450 uA keeps the G pole above 200 MHz with the ring off (estimate)} 780 1510 0 0 0.15 0.15 {}
