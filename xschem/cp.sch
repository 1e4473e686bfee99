v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump with source-side switches and a 5-bit current DAC} -300 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -870 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -840 0 0 {name=p3 lab=UP}
C {devices/ipin.sym} -300 -810 0 0 {name=p4 lab=DN}
C {devices/ipin.sym} -300 -780 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -300 -750 0 0 {name=p6 lab=CODE0}
C {devices/ipin.sym} -300 -720 0 0 {name=p7 lab=CODE1}
C {devices/ipin.sym} -300 -690 0 0 {name=p8 lab=CODE2}
C {devices/ipin.sym} -300 -660 0 0 {name=p9 lab=CODE3}
C {devices/ipin.sym} -300 -630 0 0 {name=p10 lab=CODE4}
C {devices/iopin.sym} -300 -600 0 0 {name=p11 lab=IB}
C {devices/iopin.sym} -300 -570 0 0 {name=p12 lab=OUT}

T {bias input and code mirrors} -40 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MIB W=20 L=2 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 lab=VDD}
T {10 fingers of 2/2: takes IB_CP} -40 -540 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MIBM W=20 L=2 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l7 lab=vdac}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l8 lab=VDD}
T {copy of MIB: IB_CP into the DAC diode} 460 -540 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 -600 0 0 {name=MNIB W=10 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -630 0 0 {name=l9 lab=vdac}
C {devices/lab_pin.sym} 730 -600 0 0 {name=l10 lab=vdac}
C {devices/lab_pin.sym} 770 -570 0 0 {name=l11 lab=sdac}
C {devices/lab_pin.sym} 770 -600 0 0 {name=l12 lab=VSS}
T {10 units of 1/4: DAC diode} 710 -540 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=MNIBS W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l13 lab=sdac}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l16 lab=VSS}
T {W 5: same drop as the code switches} 960 -540 0 0 0.2 0.2 {}

T {code DAC, sinks CODE LSB from the up diode} -40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MD0 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l18 lab=vdac}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l19 lab=s0}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l20 lab=VSS}
T {1 unit: one LSB, a tenth of IB_CP} -40 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 250 -300 0 0 {name=MD1 W=2 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -330 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l22 lab=vdac}
C {devices/lab_pin.sym} 270 -270 0 0 {name=l23 lab=s1}
C {devices/lab_pin.sym} 270 -300 0 0 {name=l24 lab=VSS}
T {2 units: 2 LSB} 210 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MD2 W=4 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l26 lab=vdac}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l27 lab=s2}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l28 lab=VSS}
T {4 units: 4 LSB} 460 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 -300 0 0 {name=MD3 W=8 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -330 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 730 -300 0 0 {name=l30 lab=vdac}
C {devices/lab_pin.sym} 770 -270 0 0 {name=l31 lab=s3}
C {devices/lab_pin.sym} 770 -300 0 0 {name=l32 lab=VSS}
T {8 units: 8 LSB} 710 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MD4 W=16 L=4 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l34 lab=vdac}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l35 lab=s4}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l36 lab=VSS}
T {16 units: 16 LSB} 960 -240 0 0 0.2 0.2 {}

T {code switches, scaled with their bits} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l37 lab=s0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l38 lab=CODE0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l40 lab=VSS}
T {W 0.5} -40 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l41 lab=s1}
C {devices/lab_pin.sym} 230 0 0 0 {name=l42 lab=CODE1}
C {devices/lab_pin.sym} 270 30 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 270 0 0 0 {name=l44 lab=VSS}
T {W 1} 210 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MS2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l45 lab=s2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l46 lab=CODE2}
C {devices/lab_pin.sym} 520 30 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l48 lab=VSS}
T {W 2} 460 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MS3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l49 lab=s3}
C {devices/lab_pin.sym} 730 0 0 0 {name=l50 lab=CODE3}
C {devices/lab_pin.sym} 770 30 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 770 0 0 0 {name=l52 lab=VSS}
T {W 4} 710 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MS4 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l53 lab=s4}
C {devices/lab_pin.sym} 980 0 0 0 {name=l54 lab=CODE4}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l56 lab=VSS}
T {W 8} 960 60 0 0 0.2 0.2 {}

T {up diode and down copy} 1210 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -300 0 0 {name=MPD W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -330 0 0 {name=l57 lab=rps}
C {devices/lab_pin.sym} 1230 -300 0 0 {name=l58 lab=vbp}
C {devices/lab_pin.sym} 1270 -270 0 0 {name=l59 lab=vbp}
C {devices/lab_pin.sym} 1270 -300 0 0 {name=l60 lab=VDD}
T {copy of MPS: up diode, regular Vt as MPS} 1210 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MPDS W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l63 lab=rps}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l64 lab=VDD}
T {copy of MSWP, always on} 1460 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=MPR W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l65 lab=rpr}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l67 lab=vbn}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l68 lab=VDD}
T {copy of MPS: feeds the down diode} 1210 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPRS W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l71 lab=rpr}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l72 lab=VDD}
T {copy of MSWP, always on} 1460 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 -600 0 0 {name=MND W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l73 lab=vbn}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l74 lab=vbn}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l75 lab=rdn}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l76 lab=VSS}
T {copy of MNS: down diode} 1460 -540 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1750 -600 0 0 {name=MNDS W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -630 0 0 {name=l77 lab=rdn}
C {devices/lab_pin.sym} 1730 -600 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1770 -570 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1770 -600 0 0 {name=l80 lab=VSS}
T {copy of MSWN, always on} 1710 -540 0 0 0.2 0.2 {}

T {gate bypass} 1710 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 0 0 0 {name=CP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1750 -30 0 0 {name=l81 lab=vbp}
C {devices/lab_pin.sym} 1750 30 0 0 {name=l82 lab=VDD}
T {20 x 20, about 0.8 pF: holds vbp against the kick from node a; 30 x 30 nets more charge when drawn (note "Drawn pump charge")} 1710 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l85 lab=vbn}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l86 lab=VSS}
T {20 x 20, as CP, so the kicks on vbp and vbn scale alike} 1960 60 0 0 0.2 0.2 {}

T {up buffer: NAND with EN, two inverters} -40 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MUAP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l90 lab=UP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l91 lab=u1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l92 lab=VDD}
T {W 2: NAND pull-up} -40 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 250 300 0 0 {name=MUEP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 230 300 0 0 {name=l94 lab=EN}
C {devices/lab_pin.sym} 270 330 0 0 {name=l95 lab=u1}
C {devices/lab_pin.sym} 270 300 0 0 {name=l96 lab=VDD}
T {W 2: holds u1 high while EN is low} 210 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MUAN W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l97 lab=u1}
C {devices/lab_pin.sym} 480 300 0 0 {name=l98 lab=UP}
C {devices/lab_pin.sym} 520 330 0 0 {name=l99 lab=nu}
C {devices/lab_pin.sym} 520 300 0 0 {name=l100 lab=VSS}
T {W 3: NAND stack, same as MUEN} 460 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=MUEN W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 0 {name=l101 lab=nu}
C {devices/lab_pin.sym} 730 300 0 0 {name=l102 lab=EN}
C {devices/lab_pin.sym} 770 330 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 770 300 0 0 {name=l104 lab=VSS}
T {W 3: NAND stack} 710 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MUBP W=1.85 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 980 300 0 0 {name=l106 lab=u1}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l107 lab=u2}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l108 lab=VDD}
T {W 1.85: sets when u2 rises, so a turns on with b} 960 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=MUBN W=1.1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 270 0 0 {name=l109 lab=u2}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l110 lab=u1}
C {devices/lab_pin.sym} 1270 330 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1270 300 0 0 {name=l112 lab=VSS}
T {W 1.1: sets when u2 falls, so a turns off with b} 1210 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MUCP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l114 lab=u2}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l115 lab=upd}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l116 lab=VDD}
T {W 4: drives MSWP and MSHP} 1460 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1750 300 0 0 {name=MUCN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 270 0 0 {name=l117 lab=upd}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l118 lab=u2}
C {devices/lab_pin.sym} 1770 330 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1770 300 0 0 {name=l120 lab=VSS}
T {W 2: drives MSWP and MSHP} 1710 360 0 0 0.2 0.2 {}

T {down buffer: transmission gate, NAND with EN, inverter} -40 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MDTN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l121 lab=d0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 20 630 0 0 {name=l123 lab=DN}
C {devices/lab_pin.sym} 20 600 0 0 {name=l124 lab=VSS}
T {W 1: always on, stands for an inverter} -40 660 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=MDTP W=2.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 0 {name=l125 lab=DN}
C {devices/lab_pin.sym} 230 600 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 270 630 0 0 {name=l127 lab=d0}
C {devices/lab_pin.sym} 270 600 0 0 {name=l128 lab=VDD}
T {W 2.7: always on, stands for an inverter} 210 660 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MDAP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 480 600 0 0 {name=l130 lab=d0}
C {devices/lab_pin.sym} 520 630 0 0 {name=l131 lab=d1}
C {devices/lab_pin.sym} 520 600 0 0 {name=l132 lab=VDD}
T {W 2: NAND pull-up} 460 660 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 750 600 0 0 {name=MDEP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 570 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 730 600 0 0 {name=l134 lab=EN}
C {devices/lab_pin.sym} 770 630 0 0 {name=l135 lab=d1}
C {devices/lab_pin.sym} 770 600 0 0 {name=l136 lab=VDD}
T {W 2: holds d1 high while EN is low} 710 660 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MDAN W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l137 lab=d1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l138 lab=d0}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l139 lab=nd}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l140 lab=VSS}
T {W 3: NAND stack, same as MDEN} 960 660 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1250 600 0 0 {name=MDEN W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 570 0 0 {name=l141 lab=nd}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l142 lab=EN}
C {devices/lab_pin.sym} 1270 630 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1270 600 0 0 {name=l144 lab=VSS}
T {W 3: NAND stack} 1210 660 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MDCP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l146 lab=d1}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l147 lab=dnd}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l148 lab=VDD}
T {W 4: drives MSWN and MSHN} 1460 660 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1750 600 0 0 {name=MDCN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 570 0 0 {name=l149 lab=dnd}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l150 lab=d1}
C {devices/lab_pin.sym} 1770 630 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1770 600 0 0 {name=l152 lab=VSS}
T {W 2: drives MSWN and MSHN} 1710 660 0 0 0.2 0.2 {}

T {source switches and current sources} -40 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MSWP W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l154 lab=upd}
C {devices/lab_pin.sym} 20 930 0 0 {name=l155 lab=a}
C {devices/lab_pin.sym} 20 900 0 0 {name=l156 lab=VDD}
T {W 8: fast edge on node a, few mV drop} -40 960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 250 900 0 0 {name=MSHP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 870 0 0 {name=l157 lab=a}
C {devices/lab_pin.sym} 230 900 0 0 {name=l158 lab=upd}
C {devices/lab_pin.sym} 270 930 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 270 900 0 0 {name=l160 lab=VSS}
T {W 4: empties node a, sets the up turn-off} 210 960 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=MPS W=5.1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 0 {name=l161 lab=a}
C {devices/lab_pin.sym} 480 900 0 0 {name=l162 lab=vbp}
C {devices/lab_pin.sym} 520 930 0 0 {name=l163 lab=OUT}
C {devices/lab_pin.sym} 520 900 0 0 {name=l164 lab=VDD}
T {L 1, W 2 % over MPD: centres the mismatch at 0.95 V} 460 960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 900 0 0 {name=MNS W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 870 0 0 {name=l165 lab=OUT}
C {devices/lab_pin.sym} 730 900 0 0 {name=l166 lab=vbn}
C {devices/lab_pin.sym} 770 930 0 0 {name=l167 lab=b}
C {devices/lab_pin.sym} 770 900 0 0 {name=l168 lab=VSS}
T {L 1: down source, one LSB a code step} 710 960 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MSHN W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 980 900 0 0 {name=l170 lab=dnd}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l171 lab=b}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l172 lab=VDD}
T {W 8: fills node b, sets the down turn-off} 960 960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1250 900 0 0 {name=MSWN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 870 0 0 {name=l173 lab=b}
C {devices/lab_pin.sym} 1230 900 0 0 {name=l174 lab=dnd}
C {devices/lab_pin.sym} 1270 930 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1270 900 0 0 {name=l176 lab=VSS}
T {W 4: fast edge on node b, few mV drop} 1210 960 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=CB model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l177 lab=b}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l178 lab=VSS}
T {1.6 x 1.6, about 7 fF: b lags a by -2.2 (ff) to +2.5 ps (ss), the least spread} 1460 960 0 0 0.2 0.2 {}
