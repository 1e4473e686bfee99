v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier current reference, 10 uA sinks} -400 -520 0 0 0.4 0.4 {}
T {core} -40 -300 0 0 0.3 0.3 {}
T {start-up} 360 -320 0 0 0.3 0.3 {}
T {power-down} 760 -320 0 0 0.3 0.3 {}
T {outputs} -40 260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -410 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -380 0 0 {name=p3 lab=PD}
C {devices/opin.sym} -300 -440 0 0 {name=p4 lab=IB_CP}
C {devices/opin.sym} -300 -410 0 0 {name=p5 lab=IB_LDO}
C {devices/opin.sym} -300 -380 0 0 {name=p6 lab=IB_PRE}
C {devices/opin.sym} -300 -350 0 0 {name=p7 lab=IB_LS}

C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l2 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {W 8 L 2: VSG about 1.3 V at 10 uA, L for matching} -120 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l6 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l7 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {same as MP1: 1:1 mirror} 240 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {W 2 L 2: unit device, 0.35 V overdrive at 10 uA} -140 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2
L=2
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l13 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l14 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l15 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {four units of MN1: K = 4} 240 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 150 0 0 {name=R1
W=1
L=36
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 120 0 0 {name=l17 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 200 180 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 150 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {L 36: 12.0 kohm sets 10 uA with K = 4} 240 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MS1
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l21 sig_type=std_logic lab=XM}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l22 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {weak pull-up, about 1 uA} 460 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MS2
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l24 sig_type=std_logic lab=XM}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l25 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l26 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {stacked with MS1: one L 20 device fails the ss model check} 460 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MS3
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l28 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l30 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {W 4 L 1: sinks 40 uA, far above the pull-up} 440 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MS4
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l32 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 0 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {W 1 L 0.5 kick, on only at start-up: sinks PB to VSS while X is high. A PB-to-NB kick held a dead state at ss -40 C} 640 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MI1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l37 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l38 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {PD inverter, minimum} 840 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MI2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l40 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {minimum} 840 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MD1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l45 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l46 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {PB to VDD in power-down, minimum} 1040 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MD2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l48 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l50 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {NB to VSS in power-down, minimum} 1040 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MD3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l52 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l54 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {holds MS4 off in power-down, minimum} 1240 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MO1
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 320 0 0 {name=l56 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 20 380 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 350 0 0 {name=l58 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 350 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {copy of MN1: 10 uA} 40 390 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MO2
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 320 0 0 {name=l60 sig_type=std_logic lab=IB_LDO}
C {devices/lab_pin.sym} 220 380 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 350 0 0 {name=l62 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 350 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {copy of MN1: 10 uA} 240 390 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=MO3
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 320 0 0 {name=l64 sig_type=std_logic lab=IB_PRE}
C {devices/lab_pin.sym} 420 380 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 350 0 0 {name=l66 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 420 350 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {copy of MN1: 10 uA} 440 390 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=MO4
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 320 0 0 {name=l68 sig_type=std_logic lab=IB_LS}
C {devices/lab_pin.sym} 620 380 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 350 0 0 {name=l70 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 620 350 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {copy of MN1: 10 uA} 640 390 0 0 0.2 0.2 {}

C {devices/capa.sym} 1400 0 0 0 {name=cw_nb
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l72 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {NB runs to every output sink} 1420 40 0 0 0.2 0.2 {}

C {devices/capa.sym} 1550 0 0 0 {name=cw_pb
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1550 -30 0 0 {name=l74 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1550 30 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {local net} 1570 40 0 0 0.2 0.2 {}
