v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dynamic phase-frequency detector with a NOR reset} -300 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -540 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} -300 -510 0 0 {name=p4 lab=FB}
C {devices/opin.sym} -300 -480 0 0 {name=p5 lab=UP}
C {devices/opin.sym} -300 -450 0 0 {name=p6 lab=DN}

T {up half} -40 -420 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPXU W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=REF}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=xu}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {W 1: precharges xu while REF is low} -40 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 250 -300 0 0 {name=MNXU W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -330 0 0 {name=l5 lab=xu}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l6 lab=rst}
C {devices/lab_pin.sym} 270 -270 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 270 -300 0 0 {name=l8 lab=VSS}
T {W 1.5: reset discharge} 210 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MPUU W=1.25 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l10 lab=xu}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l11 lab=upb}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l12 lab=VDD}
T {W 1.25: clears upb on reset} 460 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 -300 0 0 {name=MNU1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -330 0 0 {name=l13 lab=upb}
C {devices/lab_pin.sym} 730 -300 0 0 {name=l14 lab=xu}
C {devices/lab_pin.sym} 770 -270 0 0 {name=l15 lab=nu}
C {devices/lab_pin.sym} 770 -300 0 0 {name=l16 lab=VSS}
T {W 1: evaluate stack} 710 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MNU2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l17 lab=nu}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l18 lab=REF}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l20 lab=VSS}
T {W 1: evaluate stack} 960 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1250 -300 0 0 {name=MPAU W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -330 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1230 -300 0 0 {name=l22 lab=upb}
C {devices/lab_pin.sym} 1270 -270 0 0 {name=l23 lab=up1}
C {devices/lab_pin.sym} 1270 -300 0 0 {name=l24 lab=VDD}
T {W 3: first output stage} 1210 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MNAU W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l25 lab=up1}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l26 lab=upb}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l28 lab=VSS}
T {W 1.5: first output stage} 1460 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1750 -300 0 0 {name=MPBU W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -330 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1730 -300 0 0 {name=l30 lab=up1}
C {devices/lab_pin.sym} 1770 -270 0 0 {name=l31 lab=up2}
C {devices/lab_pin.sym} 1770 -300 0 0 {name=l32 lab=VDD}
T {W 6, 2 fingers} 1710 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MNBU W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l33 lab=up2}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l34 lab=up1}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l36 lab=VSS}
T {W 3, 2 fingers} 1960 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2250 -300 0 0 {name=MPOU W=12 L=0.15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 -330 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 2230 -300 0 0 {name=l38 lab=up2}
C {devices/lab_pin.sym} 2270 -270 0 0 {name=l39 lab=UP}
C {devices/lab_pin.sym} 2270 -300 0 0 {name=l40 lab=VDD}
T {W 12, 3 fingers: drives the pump} 2210 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2500 -300 0 0 {name=MNOU W=6 L=0.15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -330 0 0 {name=l41 lab=UP}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l42 lab=up2}
C {devices/lab_pin.sym} 2520 -270 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2520 -300 0 0 {name=l44 lab=VSS}
T {W 6, 3 fingers} 2460 -240 0 0 0.2 0.2 {}

T {down half} -40 -120 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPXD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l46 lab=FB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l47 lab=xd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l48 lab=VDD}
T {W 1: precharges xd while FB is low} -40 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MNXD W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l49 lab=xd}
C {devices/lab_pin.sym} 230 0 0 0 {name=l50 lab=rst}
C {devices/lab_pin.sym} 270 30 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 270 0 0 0 {name=l52 lab=VSS}
T {W 1.5: reset discharge} 210 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPDD W=1.25 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l54 lab=xd}
C {devices/lab_pin.sym} 520 30 0 0 {name=l55 lab=dnb}
C {devices/lab_pin.sym} 520 0 0 0 {name=l56 lab=VDD}
T {W 1.25: clears dnb on reset} 460 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MND1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l57 lab=dnb}
C {devices/lab_pin.sym} 730 0 0 0 {name=l58 lab=xd}
C {devices/lab_pin.sym} 770 30 0 0 {name=l59 lab=nd}
C {devices/lab_pin.sym} 770 0 0 0 {name=l60 lab=VSS}
T {W 1: evaluate stack} 710 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MND2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l61 lab=nd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l62 lab=FB}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l64 lab=VSS}
T {W 1: evaluate stack} 960 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=MPAD W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l66 lab=dnb}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l67 lab=dn1}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l68 lab=VDD}
T {W 3: first output stage} 1210 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNAD W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l69 lab=dn1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l70 lab=dnb}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l72 lab=VSS}
T {W 1.5: first output stage} 1460 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=MPBD W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -30 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l74 lab=dn1}
C {devices/lab_pin.sym} 1770 30 0 0 {name=l75 lab=dn2}
C {devices/lab_pin.sym} 1770 0 0 0 {name=l76 lab=VDD}
T {W 6, 2 fingers} 1710 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNBD W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l77 lab=dn2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l78 lab=dn1}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l80 lab=VSS}
T {W 3, 2 fingers} 1960 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=MPOD W=12 L=0.15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 -30 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l82 lab=dn2}
C {devices/lab_pin.sym} 2270 30 0 0 {name=l83 lab=DN}
C {devices/lab_pin.sym} 2270 0 0 0 {name=l84 lab=VDD}
T {W 12, 3 fingers: drives the pump} 2210 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MNOD W=6 L=0.15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l85 lab=DN}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l86 lab=dn2}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l88 lab=VSS}
T {W 6, 3 fingers} 2460 60 0 0 0.2 0.2 {}

T {reset NOR: two series pull-up stacks in opposite order, so that upb and dnb see the same load} -40 180 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPR1 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l90 lab=upb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l91 lab=ru}
C {devices/lab_pin.sym} 20 300 0 0 {name=l92 lab=VDD}
T {W 1.5: upb stack, top} -40 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 250 300 0 0 {name=MPR2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 0 {name=l93 lab=ru}
C {devices/lab_pin.sym} 230 300 0 0 {name=l94 lab=dnb}
C {devices/lab_pin.sym} 270 330 0 0 {name=l95 lab=rst}
C {devices/lab_pin.sym} 270 300 0 0 {name=l96 lab=VDD}
T {W 1.5: upb stack, bottom} 210 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MPR3 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 480 300 0 0 {name=l98 lab=dnb}
C {devices/lab_pin.sym} 520 330 0 0 {name=l99 lab=rd}
C {devices/lab_pin.sym} 520 300 0 0 {name=l100 lab=VDD}
T {W 1.5: dnb stack, top} 460 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 750 300 0 0 {name=MPR4 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 0 {name=l101 lab=rd}
C {devices/lab_pin.sym} 730 300 0 0 {name=l102 lab=upb}
C {devices/lab_pin.sym} 770 330 0 0 {name=l103 lab=rst}
C {devices/lab_pin.sym} 770 300 0 0 {name=l104 lab=VDD}
T {W 1.5: dnb stack, bottom} 710 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MNR1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l105 lab=rst}
C {devices/lab_pin.sym} 980 300 0 0 {name=l106 lab=upb}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l108 lab=VSS}
T {W 0.5: NOR pull-down} 960 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=MNR2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 270 0 0 {name=l109 lab=rst}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l110 lab=dnb}
C {devices/lab_pin.sym} 1270 330 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1270 300 0 0 {name=l112 lab=VSS}
T {W 0.5: NOR pull-down} 1210 360 0 0 0.2 0.2 {}
