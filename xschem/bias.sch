v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias with a blended reference for the pump and the preset} -400 -520 0 0 0.4 0.4 {}
T {IB_LDO and IB_LS are beta-multiplier copies. IB_CP and IB_PRE are copies of IREF, the sum of a
beta-multiplier copy (about 0.9 of it) and a V/R current (VDD / 6) / (5 R) on copies of the filter resistor.
The pump current times the filter resistor then rises with temperature as the ring's gain falls.} -400 -480 0 0 0.2 0.2 {}
T {core} -40 -300 0 0 0.3 0.3 {}
T {start-up} 360 -320 0 0 0.3 0.3 {}
T {power-down} 760 -320 0 0 0.3 0.3 {}
T {beta-multiplier outputs} -40 260 0 0 0.3 0.3 {}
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
T {NB runs to MO2, MO4 and MS3} 1420 40 0 0 0.2 0.2 {}

C {devices/capa.sym} 1550 0 0 0 {name=cw_pb
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1550 -30 0 0 {name=l74 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1550 30 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {runs to MT and MPB} 1570 40 0 0 0.2 0.2 {}

T {VDD / 6 divider} -40 500 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPDV
L=0.5
W=4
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
C {devices/lab_pin.sym} 20 570 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 630 0 0 {name=l102 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} -20 600 0 0 {name=l103 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {off in power-down. L 0.5: at L 0.15 it leaked 0.4 uA at ff, 125 C.
W 4 keeps it under 0.3% of the divider} 40 640 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_xhigh_po.sym} 200 600 0 0 {name=RD1
W=0.69
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l105 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 200 630 0 0 {name=l106 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {six equal units of 63 kohm: VREF = VDD / 6, 4.7 uA at tt} 220 640 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_xhigh_po.sym} 320 600 0 0 {name=RD2
W=0.69
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l108 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 320 630 0 0 {name=l109 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 300 600 0 0 {name=l110 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/res_xhigh_po.sym} 440 600 0 0 {name=RD3
W=0.69
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 570 0 0 {name=l111 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 440 630 0 0 {name=l112 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 420 600 0 0 {name=l113 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/res_xhigh_po.sym} 560 600 0 0 {name=RD4
W=0.69
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 570 0 0 {name=l114 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 560 630 0 0 {name=l115 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 540 600 0 0 {name=l116 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/res_xhigh_po.sym} 680 600 0 0 {name=RD5
W=0.69
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 570 0 0 {name=l117 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 680 630 0 0 {name=l118 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 660 600 0 0 {name=l119 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/res_xhigh_po.sym} 800 600 0 0 {name=RD6
W=0.69
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l120 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 800 630 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 600 0 0 {name=l122 sig_type=std_logic lab=VSS}

T {error amplifier} -40 800 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MT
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 930 0 0 {name=l124 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} -20 900 0 0 {name=l125 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 900 0 0 {name=l126 sig_type=std_logic lab=VDD}
T {quarter of MP1: 2.5 uA tail} 40 940 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 1050 0 0 {name=MA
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1020 0 0 {name=l127 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l128 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 180 1050 0 0 {name=l129 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {regular Vt, so the tail node sits above NG} 240 1090 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 1050 0 0 {name=MB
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l131 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l132 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l133 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {same as MA} 440 1090 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MLA
L=4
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
C {devices/lab_pin.sym} 220 1170 0 0 {name=l135 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l137 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {L 4 load: small offset} 240 1240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MLB
L=4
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
C {devices/lab_pin.sym} 420 1170 0 0 {name=l139 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l141 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {same as MLA} 440 1240 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l143 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {0.8 pF: dominant pole at NG} 620 1240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MDG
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
C {devices/lab_pin.sym} 820 1170 0 0 {name=l145 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l147 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {NG to VSS in power-down, minimum} 840 1240 0 0 0.2 0.2 {}

T {IVR = VREF / (5 R)} -40 1300 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MREG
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l149 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l150 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l151 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {lvt and wide: NG stays 0.5 V or more below the tail node} 40 1440 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 1500 0 0 {name=RR1
W=1
L=37
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l153 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l154 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {five copies of the filter resistor (W 1 L 37): IVR 4.8 uA at tt} 220 1540 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 320 1500 0 0 {name=RR2
W=1
L=37
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l156 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l157 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 300 1500 0 0 {name=l158 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 440 1500 0 0 {name=RR3
W=1
L=37
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 1470 0 0 {name=l159 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 440 1530 0 0 {name=l160 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l161 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 560 1500 0 0 {name=RR4
W=1
L=37
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 1470 0 0 {name=l162 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 560 1530 0 0 {name=l163 sig_type=std_logic lab=R4}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l164 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 680 1500 0 0 {name=RR5
W=1
L=37
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 1470 0 0 {name=l165 sig_type=std_logic lab=R4}
C {devices/lab_pin.sym} 680 1530 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 1500 0 0 {name=l167 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MPR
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
C {devices/lab_pin.sym} 920 1370 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l169 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l170 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l171 sig_type=std_logic lab=VDD}
T {L 2 for matching} 940 1440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 1400 0 0 {name=MPN
L=4
W=1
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
C {devices/lab_pin.sym} 1120 1370 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 1430 0 0 {name=l173 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l174 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l175 sig_type=std_logic lab=VDD}
T {W 1 L 4: IVR / 9, 0.52 uA at tt, a tenth of IREF} 1140 1440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=MPB
L=2
W=3.3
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
C {devices/lab_pin.sym} 1320 1370 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 1430 0 0 {name=l241 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l242 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=l243 sig_type=std_logic lab=VDD}
T {W 3.3 L 2 copy of MP1: 4.7 uA at tt. Its share of IREF (0.9) sets the rise of I_cp R
over temperature, which offsets the fall of the ring's gain. Change it only with the ring} 1340 1440 0 0 0.2 0.2 {}

T {cascoded sinks} -40 1700 0 0 0.3 0.3 {}

C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=RB1
W=1
L=37
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l176 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l177 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {four filter-resistor copies: NC sits 4 R IREF above NR, 0.21 to 0.33 V from -40 to 125 C at tt} 20 1840 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 120 1800 0 0 {name=RB2
W=1
L=37
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 1770 0 0 {name=l179 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l180 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 100 1800 0 0 {name=l181 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 240 1800 0 0 {name=RB3
W=1
L=37
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1770 0 0 {name=l182 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 240 1830 0 0 {name=l183 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l184 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 360 1800 0 0 {name=RB4
W=1
L=37
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 1770 0 0 {name=l185 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 360 1830 0 0 {name=l186 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l187 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MNRC
L=1
W=10
nf=10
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
C {devices/lab_pin.sym} 620 1770 0 0 {name=l188 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l189 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l190 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l191 sig_type=std_logic lab=VSS}
T {cascode units W 1 L 1} 640 1840 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 1950 0 0 {name=MNR
L=2
W=10
nf=10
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
C {devices/lab_pin.sym} 620 1920 0 0 {name=l192 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 620 1980 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1950 0 0 {name=l194 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 620 1950 0 0 {name=l195 sig_type=std_logic lab=VSS}
T {ten units of W 1 L 2 carry IREF} 640 1990 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MOCC
L=1
W=16
nf=16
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
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l196 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l197 sig_type=std_logic lab=XC}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l198 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l199 sig_type=std_logic lab=VSS}
T {cascode units W 1 L 1, as many as MOCP} 1040 1840 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 1950 0 0 {name=MOCP
L=2
W=16
nf=16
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
C {devices/lab_pin.sym} 1020 1920 0 0 {name=l200 sig_type=std_logic lab=XC}
C {devices/lab_pin.sym} 1020 1980 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 1950 0 0 {name=l202 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 1020 1950 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {sets the pump LSB: 16 units of W 1 L 2 give IB_CP = 1.6 IREF,
8.3 uA and a pump LSB of 0.83 uA at tt (0.052 uA a unit)} 1040 1990 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MOPC
L=1
W=20
nf=20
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
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l204 sig_type=std_logic lab=IB_PRE}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l205 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l206 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {cascode units W 1 L 1} 1540 1840 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 1950 0 0 {name=MOPRE
L=2
W=20
nf=20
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
C {devices/lab_pin.sym} 1520 1920 0 0 {name=l208 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1520 1980 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1950 0 0 {name=l210 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 1520 1950 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {20 units: IB_PRE = 2 IREF, 10.4 uA at tt} 1540 1990 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1900 1800 0 0 {name=MDN1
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
C {devices/lab_pin.sym} 1920 1770 0 0 {name=l212 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1920 1830 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 1800 0 0 {name=l214 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1920 1800 0 0 {name=l215 sig_type=std_logic lab=VSS}
T {NC to VSS in power-down, minimum} 1940 1840 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1900 1950 0 0 {name=MDN2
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
C {devices/lab_pin.sym} 1920 1920 0 0 {name=l216 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 1920 1980 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 1950 0 0 {name=l218 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1920 1950 0 0 {name=l219 sig_type=std_logic lab=VSS}
T {NR to VSS in power-down, minimum} 1940 1990 0 0 0.2 0.2 {}

C {devices/capa.sym} 0 2300 0 0 {name=cw_vref
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l220 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l221 sig_type=std_logic lab=VSS}
T {local net} 20 2340 0 0 0.2 0.2 {}

C {devices/capa.sym} 150 2300 0 0 {name=cw_tl
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 150 2270 0 0 {name=l222 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 150 2330 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {local net} 170 2340 0 0 0.2 0.2 {}

C {devices/capa.sym} 300 2300 0 0 {name=cw_od
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 2270 0 0 {name=l224 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 300 2330 0 0 {name=l225 sig_type=std_logic lab=VSS}
T {local net} 320 2340 0 0 0.2 0.2 {}

C {devices/capa.sym} 450 2300 0 0 {name=cw_ng
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 450 2270 0 0 {name=l226 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 450 2330 0 0 {name=l227 sig_type=std_logic lab=VSS}
T {local net} 470 2340 0 0 0.2 0.2 {}

C {devices/capa.sym} 600 2300 0 0 {name=cw_sr
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 2270 0 0 {name=l228 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 600 2330 0 0 {name=l229 sig_type=std_logic lab=VSS}
T {runs along the RR string} 620 2340 0 0 0.2 0.2 {}

C {devices/capa.sym} 750 2300 0 0 {name=cw_pr
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 750 2270 0 0 {name=l230 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 750 2330 0 0 {name=l231 sig_type=std_logic lab=VSS}
T {local net} 770 2340 0 0 0.2 0.2 {}

C {devices/capa.sym} 900 2300 0 0 {name=cw_nc
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2270 0 0 {name=l232 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 900 2330 0 0 {name=l233 sig_type=std_logic lab=VSS}
T {runs to the three cascodes} 920 2340 0 0 0.2 0.2 {}

C {devices/capa.sym} 1050 2300 0 0 {name=cw_nr
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1050 2270 0 0 {name=l234 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 1050 2330 0 0 {name=l235 sig_type=std_logic lab=VSS}
T {runs to the three sinks} 1070 2340 0 0 0.2 0.2 {}
