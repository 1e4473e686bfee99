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
T {W 1.5: reset discharge, overlap 214 ps at ss -40 C} 210 -240 0 0 0.2 0.2 {}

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

C {sky130_fd_pr/pfet_01v8.sym} 1250 -300 0 0 {name=MPOU W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -330 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1230 -300 0 0 {name=l22 lab=upb}
C {devices/lab_pin.sym} 1270 -270 0 0 {name=l23 lab=UP}
C {devices/lab_pin.sym} 1270 -300 0 0 {name=l24 lab=VDD}
T {W 4: drives the pump buffer} 1210 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MNOU W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l25 lab=UP}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l26 lab=upb}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l28 lab=VSS}
T {W 2: output inverter} 1460 -240 0 0 0.2 0.2 {}

T {down half} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPXD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l30 lab=FB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l31 lab=xd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l32 lab=VDD}
T {W 1: precharges xd while FB is low} -40 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MNXD W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l33 lab=xd}
C {devices/lab_pin.sym} 230 0 0 0 {name=l34 lab=rst}
C {devices/lab_pin.sym} 270 30 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 270 0 0 0 {name=l36 lab=VSS}
T {W 1.5: reset discharge, overlap 214 ps at ss -40 C} 210 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPDD W=1.25 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l38 lab=xd}
C {devices/lab_pin.sym} 520 30 0 0 {name=l39 lab=dnb}
C {devices/lab_pin.sym} 520 0 0 0 {name=l40 lab=VDD}
T {W 1.25: clears dnb on reset} 460 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MND1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l41 lab=dnb}
C {devices/lab_pin.sym} 730 0 0 0 {name=l42 lab=xd}
C {devices/lab_pin.sym} 770 30 0 0 {name=l43 lab=nd}
C {devices/lab_pin.sym} 770 0 0 0 {name=l44 lab=VSS}
T {W 1: evaluate stack} 710 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MND2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l45 lab=nd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l46 lab=FB}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l48 lab=VSS}
T {W 1: evaluate stack} 960 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=MPOD W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l50 lab=dnb}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l51 lab=DN}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l52 lab=VDD}
T {W 4: drives the pump buffer} 1210 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNOD W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l53 lab=DN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l54 lab=dnb}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l56 lab=VSS}
T {W 2: output inverter} 1460 60 0 0 0.2 0.2 {}

T {reset} -40 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPR1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l58 lab=upb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l59 lab=rn}
C {devices/lab_pin.sym} 20 300 0 0 {name=l60 lab=VDD}
T {W 3: NOR series pull-up} -40 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 250 300 0 0 {name=MPR2 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 0 {name=l61 lab=rn}
C {devices/lab_pin.sym} 230 300 0 0 {name=l62 lab=dnb}
C {devices/lab_pin.sym} 270 330 0 0 {name=l63 lab=rst}
C {devices/lab_pin.sym} 270 300 0 0 {name=l64 lab=VDD}
T {W 3: NOR series pull-up} 210 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MNR1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l65 lab=rst}
C {devices/lab_pin.sym} 480 300 0 0 {name=l66 lab=upb}
C {devices/lab_pin.sym} 520 330 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 520 300 0 0 {name=l68 lab=VSS}
T {W 0.5: NOR pull-down} 460 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=MNR2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 0 {name=l69 lab=rst}
C {devices/lab_pin.sym} 730 300 0 0 {name=l70 lab=dnb}
C {devices/lab_pin.sym} 770 330 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 770 300 0 0 {name=l72 lab=VSS}
T {W 0.5: NOR pull-down} 710 360 0 0 0.2 0.2 {}
