v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide-by-two, balanced clock load} 0 -760 0 0 0.4 0.4 {}
T {Two TSPC halves run in antiphase (d and db), and every clocked device is shared by or mirrored across the halves. CK then sees the same devices in the same states on every edge, as in the balanced-input-load divider of "A 4224 MHz low jitter phase-locked loop in 0.13-um CMOS technology", section 3.3.} 0 -710 0 0 0.2 0.2 {}
T {The cross-coupled pair MPK/MPKB regenerates y/yb like the paper's M5a/M6a and holds the high side static at low clock rates.} 0 -680 0 0 0.2 0.2 {}
T {There is no reset. If the halves power up in step, MNS pulls db low while both are high, and they fall into antiphase within a few cycles.} 0 -650 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -520 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -480 0 0 {name=p3 lab=CK}
C {devices/opin.sym} 0 -440 0 0 {name=p4 lab=Q}

T {stage 1: p-latch, open while CK is low} 300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPD L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 1 {name=lMPDd lab=a}
C {devices/lab_pin.sym} 380 -300 0 0 {name=lMPDg lab=d}
C {devices/lab_pin.sym} 420 -330 0 1 {name=lMPDs lab=VDD}
C {devices/lab_pin.sym} 420 -300 0 1 {name=lMPDb lab=VDD}
T {W 0.84: charges x in a 150 ps low phase} 450 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MPC L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -120 0 1 {name=lMPCd lab=x}
C {devices/lab_pin.sym} 380 -150 0 0 {name=lMPCg lab=CK}
C {devices/lab_pin.sym} 420 -180 0 1 {name=lMPCs lab=a}
C {devices/lab_pin.sym} 420 -150 0 1 {name=lMPCb lab=VDD}
T {W 0.84: as MPD. Placed next to x so that a never shares charge into x while CK is high} 450 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MND L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMNDd lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMNDg lab=d}
C {devices/lab_pin.sym} 420 30 0 1 {name=lMNDs lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=lMNDb lab=VSS}
T {W 0.42: minimum} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPDB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 1 {name=lMPDBd lab=ab}
C {devices/lab_pin.sym} 780 -300 0 0 {name=lMPDBg lab=db}
C {devices/lab_pin.sym} 820 -330 0 1 {name=lMPDBs lab=VDD}
C {devices/lab_pin.sym} 820 -300 0 1 {name=lMPDBb lab=VDD}
T {mirror of MPD} 850 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MPCB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -120 0 1 {name=lMPCBd lab=xb}
C {devices/lab_pin.sym} 780 -150 0 0 {name=lMPCBg lab=CK}
C {devices/lab_pin.sym} 820 -180 0 1 {name=lMPCBs lab=ab}
C {devices/lab_pin.sym} 820 -150 0 1 {name=lMPCBb lab=VDD}
T {mirror of MPC} 850 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNDB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lMNDBd lab=xb}
C {devices/lab_pin.sym} 780 0 0 0 {name=lMNDBg lab=db}
C {devices/lab_pin.sym} 820 30 0 1 {name=lMNDBs lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=lMNDBb lab=VSS}
T {mirror of MND} 850 -20 0 0 0.2 0.2 {}

T {stage 2: precharged pair, evaluates while CK is high} 1100 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=lMPPd lab=y}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=lMPPg lab=CK}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=lMPPs lab=VDD}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=lMPPb lab=VDD}
T {W 0.42: y is a light node} 1250 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MPK L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=lMPKd lab=y}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=lMPKg lab=yb}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=lMPKs lab=VDD}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=lMPKb lab=VDD}
T {W 0.42: off while y falls, so it costs speed only as load} 1250 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNX L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lMNXd lab=y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lMNXg lab=x}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lMNXs lab=t}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lMNXb lab=VSS}
T {W 0.84: y falls in 60 ps at tt} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MPPB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=lMPPBd lab=yb}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=lMPPBg lab=CK}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=lMPPBs lab=VDD}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=lMPPBb lab=VDD}
T {mirror of MPP} 1650 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=MPKB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=lMPKBd lab=yb}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=lMPKBg lab=y}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=lMPKBs lab=VDD}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=lMPKBb lab=VDD}
T {mirror of MPK} 1650 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNXB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=lMNXBd lab=yb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lMNXBg lab=xb}
C {devices/lab_pin.sym} 1620 30 0 1 {name=lMNXBs lab=t}
C {devices/lab_pin.sym} 1620 0 0 1 {name=lMNXBb lab=VSS}
T {mirror of MNX} 1650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MNT L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 1 {name=lMNTd lab=t}
C {devices/lab_pin.sym} 1380 150 0 0 {name=lMNTg lab=CK}
C {devices/lab_pin.sym} 1420 180 0 1 {name=lMNTs lab=VSS}
C {devices/lab_pin.sym} 1420 150 0 1 {name=lMNTb lab=VSS}
T {W 0.84: shared tail, only one branch conducts} 1450 130 0 0 0.2 0.2 {}

T {stage 3: inverting, drives d and db} 1900 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MPY L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=lMPYd lab=d}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=lMPYg lab=y}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=lMPYs lab=VDD}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=lMPYb lab=VDD}
T {W 0.84: d carries stage 1 and the output inverter} 2050 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MNY L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=lMNYd lab=d}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=lMNYg lab=y}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=lMNYs lab=u}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=lMNYb lab=VSS}
T {W 0.84: two in series} 2050 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MNU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 1 {name=lMNUd lab=u}
C {devices/lab_pin.sym} 1980 100 0 0 {name=lMNUg lab=CK}
C {devices/lab_pin.sym} 2020 130 0 1 {name=lMNUs lab=VSS}
C {devices/lab_pin.sym} 2020 100 0 1 {name=lMNUb lab=VSS}
T {W 0.42: small to keep the clock load down} 2050 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MPYB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=lMPYBd lab=db}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=lMPYBg lab=yb}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=lMPYBs lab=VDD}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=lMPYBb lab=VDD}
T {mirror of MPY} 2450 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MNYB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=lMNYBd lab=db}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=lMNYBg lab=yb}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=lMNYBs lab=ub}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=lMNYBb lab=VSS}
T {mirror of MNY} 2450 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MNUB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 1 {name=lMNUBd lab=ub}
C {devices/lab_pin.sym} 2380 100 0 0 {name=lMNUBg lab=CK}
C {devices/lab_pin.sym} 2420 130 0 1 {name=lMNUBs lab=VSS}
C {devices/lab_pin.sym} 2420 100 0 1 {name=lMNUBb lab=VSS}
T {mirror of MNU} 2450 80 0 0 0.2 0.2 {}

T {start-up} 2700 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=MNS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=lMNSd lab=db}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=lMNSg lab=d}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=lMNSs lab=VSS}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=lMNSb lab=VSS}
T {W 0.42 L 0.5: weak, so it barely slows db rising in normal running} 2850 -120 0 0 0.2 0.2 {}

T {output, with a dummy on db} 3100 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=MPO L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=lMPOd lab=Q}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=lMPOg lab=d}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=lMPOs lab=VDD}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=lMPOb lab=VDD}
T {W 1.5: drives the counter clock, about 20 fF} 3250 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=MNO L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=lMNOd lab=Q}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=lMNOg lab=d}
C {devices/lab_pin.sym} 3220 -70 0 1 {name=lMNOs lab=VSS}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=lMNOb lab=VSS}
T {W 0.75: half of MPO} 3250 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=MPOB L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=lMPOBd lab=qd}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=lMPOBg lab=db}
C {devices/lab_pin.sym} 3620 -330 0 1 {name=lMPOBs lab=VDD}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=lMPOBb lab=VDD}
T {dummy: loads db as MPO loads d} 3650 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=MNOB L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=lMNOBd lab=qd}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=lMNOBg lab=db}
C {devices/lab_pin.sym} 3620 -70 0 1 {name=lMNOBs lab=VSS}
C {devices/lab_pin.sym} 3620 -100 0 1 {name=lMNOBb lab=VSS}
T {dummy, as MNO} 3650 -120 0 0 0.2 0.2 {}

T {wire loads} 300 320 0 0 0.3 0.3 {}
C {devices/capa.sym} 400 450 0 0 {name=cw_CK value=3f}
C {devices/lab_pin.sym} 400 420 0 1 {name=lcwckp lab=CK}
C {devices/lab_pin.sym} 400 480 0 1 {name=lcwckm lab=VSS}
T {3 fF: CK reaches seven gates} 420 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 450 0 0 {name=cw_x value=1f}
C {devices/lab_pin.sym} 700 420 0 1 {name=lcwxp lab=x}
C {devices/lab_pin.sym} 700 480 0 1 {name=lcwxm lab=VSS}
T {1 fF: local} 720 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 450 0 0 {name=cw_xb value=1f}
C {devices/lab_pin.sym} 1000 420 0 1 {name=lcwxbp lab=xb}
C {devices/lab_pin.sym} 1000 480 0 1 {name=lcwxbm lab=VSS}
T {1 fF: local} 1020 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 450 0 0 {name=cw_y value=1f}
C {devices/lab_pin.sym} 1300 420 0 1 {name=lcwyp lab=y}
C {devices/lab_pin.sym} 1300 480 0 1 {name=lcwym lab=VSS}
T {1 fF: local} 1320 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 450 0 0 {name=cw_yb value=1f}
C {devices/lab_pin.sym} 1600 420 0 1 {name=lcwybp lab=yb}
C {devices/lab_pin.sym} 1600 480 0 1 {name=lcwybm lab=VSS}
T {1 fF: local} 1620 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 450 0 0 {name=cw_d value=1.5f}
C {devices/lab_pin.sym} 1900 420 0 1 {name=lcwdp lab=d}
C {devices/lab_pin.sym} 1900 480 0 1 {name=lcwdm lab=VSS}
T {1.5 fF: runs back to stage 1} 1920 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 450 0 0 {name=cw_db value=1.5f}
C {devices/lab_pin.sym} 2200 420 0 1 {name=lcwdbp lab=db}
C {devices/lab_pin.sym} 2200 480 0 1 {name=lcwdbm lab=VSS}
T {1.5 fF: as d} 2220 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 450 0 0 {name=cw_Q value=3f}
C {devices/lab_pin.sym} 2500 420 0 1 {name=lcwqp lab=Q}
C {devices/lab_pin.sym} 2500 480 0 1 {name=lcwqm lab=VSS}
T {3 fF: route to the counter} 2520 400 0 0 0.2 0.2 {}
