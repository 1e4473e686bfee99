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
T {10 fingers of 2/2: takes the 10 uA bias} -40 -540 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 250 -600 0 0 {name=MIBE W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -630 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 230 -600 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 270 -570 0 0 {name=l7 lab=ibs}
C {devices/lab_pin.sym} 270 -600 0 0 {name=l8 lab=VDD}
T {W 20: enable, under 2 mV at 10 uA} 210 -540 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MIBM W=20 L=2 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l9 lab=ibs}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l11 lab=vdac}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l12 lab=VDD}
T {copy of MIB: 10 uA into the DAC diode} 460 -540 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 -600 0 0 {name=MNIB W=10 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -630 0 0 {name=l13 lab=vdac}
C {devices/lab_pin.sym} 730 -600 0 0 {name=l14 lab=vdac}
C {devices/lab_pin.sym} 770 -570 0 0 {name=l15 lab=sdac}
C {devices/lab_pin.sym} 770 -600 0 0 {name=l16 lab=VSS}
T {10 units of 1/4: DAC diode} 710 -540 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=MNIBS W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l17 lab=sdac}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l20 lab=VSS}
T {W 5: same drop as the code switches} 960 -540 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1250 -600 0 0 {name=MOFFD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -630 0 0 {name=l21 lab=vdac}
C {devices/lab_pin.sym} 1230 -600 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 1270 -570 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1270 -600 0 0 {name=l24 lab=VSS}
T {W 1: grounds vdac when disabled} 1210 -540 0 0 0.2 0.2 {}

T {code DAC, sinks CODE uA from the up diode} -40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MD0 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l26 lab=vdac}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l27 lab=s0}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l28 lab=VSS}
T {1 unit: 1 uA LSB} -40 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 250 -300 0 0 {name=MD1 W=2 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -330 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l30 lab=vdac}
C {devices/lab_pin.sym} 270 -270 0 0 {name=l31 lab=s1}
C {devices/lab_pin.sym} 270 -300 0 0 {name=l32 lab=VSS}
T {2 units: 2 uA} 210 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MD2 W=4 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l34 lab=vdac}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l35 lab=s2}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l36 lab=VSS}
T {4 units: 4 uA} 460 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 -300 0 0 {name=MD3 W=8 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -330 0 0 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 730 -300 0 0 {name=l38 lab=vdac}
C {devices/lab_pin.sym} 770 -270 0 0 {name=l39 lab=s3}
C {devices/lab_pin.sym} 770 -300 0 0 {name=l40 lab=VSS}
T {8 units: 8 uA} 710 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MD4 W=16 L=4 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l41 lab=vbp}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l42 lab=vdac}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l43 lab=s4}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l44 lab=VSS}
T {16 units: 16 uA} 960 -240 0 0 0.2 0.2 {}

T {code switches, scaled with their bits} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l45 lab=s0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l46 lab=CODE0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l48 lab=VSS}
T {W 0.5} -40 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l49 lab=s1}
C {devices/lab_pin.sym} 230 0 0 0 {name=l50 lab=CODE1}
C {devices/lab_pin.sym} 270 30 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 270 0 0 0 {name=l52 lab=VSS}
T {W 1} 210 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MS2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l53 lab=s2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l54 lab=CODE2}
C {devices/lab_pin.sym} 520 30 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l56 lab=VSS}
T {W 2} 460 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MS3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l57 lab=s3}
C {devices/lab_pin.sym} 730 0 0 0 {name=l58 lab=CODE3}
C {devices/lab_pin.sym} 770 30 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 770 0 0 0 {name=l60 lab=VSS}
T {W 4} 710 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MS4 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l61 lab=s4}
C {devices/lab_pin.sym} 980 0 0 0 {name=l62 lab=CODE4}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l64 lab=VSS}
T {W 8} 960 60 0 0 0.2 0.2 {}

T {up diode and down copy} 1210 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -300 0 0 {name=MPD W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 -330 0 0 {name=l65 lab=rps}
C {devices/lab_pin.sym} 1230 -300 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 1270 -270 0 0 {name=l67 lab=vbp}
C {devices/lab_pin.sym} 1270 -300 0 0 {name=l68 lab=VDD}
T {copy of MPS: up diode} 1210 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MPDS W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l71 lab=rps}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l72 lab=VDD}
T {copy of MSWP, always on} 1460 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 0 0 0 {name=MPR W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l73 lab=rpr}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l74 lab=vbp}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l75 lab=vbn}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l76 lab=VDD}
T {copy of MPS: feeds the down diode} 1210 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPRS W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l79 lab=rpr}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l80 lab=VDD}
T {copy of MSWP, always on} 1460 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 -600 0 0 {name=MND W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l81 lab=vbn}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l82 lab=vbn}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l83 lab=rdn}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l84 lab=VSS}
T {copy of MNS: down diode} 1460 -540 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1750 -600 0 0 {name=MNDS W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -630 0 0 {name=l85 lab=rdn}
C {devices/lab_pin.sym} 1730 -600 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1770 -570 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1770 -600 0 0 {name=l88 lab=VSS}
T {copy of MSWN, always on} 1710 -540 0 0 0.2 0.2 {}

T {enable} 1710 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -300 0 0 {name=MENP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -330 0 0 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 1730 -300 0 0 {name=l274 lab=EN}
C {devices/lab_pin.sym} 1770 -270 0 0 {name=l275 lab=enb}
C {devices/lab_pin.sym} 1770 -300 0 0 {name=l276 lab=VDD}
T {W 1: static inverter} 1710 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MENN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l277 lab=enb}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l278 lab=EN}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l280 lab=VSS}
T {W 0.5: static inverter} 1960 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2250 -300 0 0 {name=MOFFN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 -330 0 0 {name=l281 lab=vbn}
C {devices/lab_pin.sym} 2230 -300 0 0 {name=l282 lab=enb}
C {devices/lab_pin.sym} 2270 -270 0 0 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 2270 -300 0 0 {name=l284 lab=VSS}
T {W 1: grounds vbn when disabled} 2210 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=MOFFP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -330 0 0 {name=l285 lab=VDD}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l286 lab=EN}
C {devices/lab_pin.sym} 2520 -270 0 0 {name=l287 lab=vbp}
C {devices/lab_pin.sym} 2520 -300 0 0 {name=l288 lab=VDD}
T {W 1: lifts vbp to VDD when disabled} 2460 -240 0 0 0.2 0.2 {}

T {gate bypass} 1710 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=MCP W=40 L=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -30 0 0 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l290 lab=vbp}
C {devices/lab_pin.sym} 1770 30 0 0 {name=l291 lab=VDD}
C {devices/lab_pin.sym} 1770 0 0 0 {name=l292 lab=VDD}
T {about 3.4 pF: holds vbp against the kick from node a} 1710 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MCN W=40 L=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l293 lab=VSS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l294 lab=vbn}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l296 lab=VSS}
T {about 3.4 pF: holds vbn against the kick from node b} 1960 60 0 0 0.2 0.2 {}

T {up path} -40 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MBUP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l297 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l298 lab=UP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l299 lab=upd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l300 lab=VDD}
T {W 4: drives MSWP and MSHP} -40 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=MBUN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 0 {name=l301 lab=upd}
C {devices/lab_pin.sym} 230 300 0 0 {name=l302 lab=UP}
C {devices/lab_pin.sym} 270 330 0 0 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 270 300 0 0 {name=l304 lab=VSS}
T {W 2: drives MSWP and MSHP} 210 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MSWP W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 480 300 0 0 {name=l306 lab=upd}
C {devices/lab_pin.sym} 520 330 0 0 {name=l307 lab=a}
C {devices/lab_pin.sym} 520 300 0 0 {name=l308 lab=VDD}
T {W 8: fast edge on node a, few mV drop} 460 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=MSHP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 0 {name=l309 lab=a}
C {devices/lab_pin.sym} 730 300 0 0 {name=l310 lab=upd}
C {devices/lab_pin.sym} 770 330 0 0 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 770 300 0 0 {name=l312 lab=VSS}
T {W 4: empties node a when off} 710 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MPS W=5.15 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l313 lab=a}
C {devices/lab_pin.sym} 980 300 0 0 {name=l314 lab=vbp}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l315 lab=OUT}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l316 lab=VDD}
T {L 1, W 3 % over MPD: centres the mismatch at 0.95 V} 960 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=MNS W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 270 0 0 {name=l317 lab=OUT}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l318 lab=vbn}
C {devices/lab_pin.sym} 1270 330 0 0 {name=l319 lab=b}
C {devices/lab_pin.sym} 1270 300 0 0 {name=l320 lab=VSS}
T {L 1: down source, 16 uA at code 16} 1210 360 0 0 0.2 0.2 {}

T {down path} 1460 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MSHN W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l321 lab=VDD}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l322 lab=dnd}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l323 lab=b}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l324 lab=VDD}
T {W 8: fills node b when off} 1460 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1750 300 0 0 {name=MSWN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 270 0 0 {name=l325 lab=b}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l326 lab=dnd}
C {devices/lab_pin.sym} 1770 330 0 0 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 1770 300 0 0 {name=l328 lab=VSS}
T {W 4: fast edge on node b, few mV drop} 1710 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MBD1P W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l329 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l330 lab=DN}
C {devices/lab_pin.sym} 20 630 0 0 {name=l331 lab=dnb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l332 lab=VDD}
T {W 2: first down buffer} -40 660 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 250 600 0 0 {name=MBD1N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 0 {name=l333 lab=dnb}
C {devices/lab_pin.sym} 230 600 0 0 {name=l334 lab=DN}
C {devices/lab_pin.sym} 270 630 0 0 {name=l335 lab=VSS}
C {devices/lab_pin.sym} 270 600 0 0 {name=l336 lab=VSS}
T {W 1: first down buffer} 210 660 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MBD2P W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l337 lab=VDD}
C {devices/lab_pin.sym} 480 600 0 0 {name=l338 lab=dnb}
C {devices/lab_pin.sym} 520 630 0 0 {name=l339 lab=dnd}
C {devices/lab_pin.sym} 520 600 0 0 {name=l340 lab=VDD}
T {W 6: drives MSWN and MSHN} 460 660 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 600 0 0 {name=MBD2N W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 570 0 0 {name=l341 lab=dnd}
C {devices/lab_pin.sym} 730 600 0 0 {name=l342 lab=dnb}
C {devices/lab_pin.sym} 770 630 0 0 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 770 600 0 0 {name=l344 lab=VSS}
T {W 3: drives MSWN and MSHN} 710 660 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CB model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l345 lab=b}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l346 lab=VSS}
T {2 x 2, about 10 fF: evens out the a and b edges} 960 660 0 0 0.2 0.2 {}

T {wire loads} 1210 480 0 0 0.3 0.3 {}
C {devices/capa.sym} 1250 600 0 0 {name=cw_a m=1 value=2f}
C {devices/lab_pin.sym} 1250 570 0 0 {name=l347 lab=a}
C {devices/lab_pin.sym} 1250 630 0 0 {name=l348 lab=VSS}
C {devices/capa.sym} 1350 600 0 0 {name=cw_b m=1 value=2f}
C {devices/lab_pin.sym} 1350 570 0 0 {name=l349 lab=b}
C {devices/lab_pin.sym} 1350 630 0 0 {name=l350 lab=VSS}
C {devices/capa.sym} 1450 600 0 0 {name=cw_upd m=1 value=2f}
C {devices/lab_pin.sym} 1450 570 0 0 {name=l351 lab=upd}
C {devices/lab_pin.sym} 1450 630 0 0 {name=l352 lab=VSS}
C {devices/capa.sym} 1550 600 0 0 {name=cw_dnd m=1 value=2f}
C {devices/lab_pin.sym} 1550 570 0 0 {name=l353 lab=dnd}
C {devices/lab_pin.sym} 1550 630 0 0 {name=l354 lab=VSS}
C {devices/capa.sym} 1650 600 0 0 {name=cw_dnb m=1 value=1f}
C {devices/lab_pin.sym} 1650 570 0 0 {name=l355 lab=dnb}
C {devices/lab_pin.sym} 1650 630 0 0 {name=l356 lab=VSS}
C {devices/capa.sym} 1750 600 0 0 {name=cw_out m=1 value=5f}
C {devices/lab_pin.sym} 1750 570 0 0 {name=l357 lab=OUT}
C {devices/lab_pin.sym} 1750 630 0 0 {name=l358 lab=VSS}
C {devices/capa.sym} 1850 600 0 0 {name=cw_vbp m=1 value=5f}
C {devices/lab_pin.sym} 1850 570 0 0 {name=l359 lab=vbp}
C {devices/lab_pin.sym} 1850 630 0 0 {name=l360 lab=VSS}
C {devices/capa.sym} 1950 600 0 0 {name=cw_vbn m=1 value=5f}
C {devices/lab_pin.sym} 1950 570 0 0 {name=l361 lab=vbn}
C {devices/lab_pin.sym} 1950 630 0 0 {name=l362 lab=VSS}
