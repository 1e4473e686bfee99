v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter: R 12.4 kohm, C1 40 pF, C2 0.55 pF} -200 -240 0 0 0.4 0.4 {}
T {Every MIM has its bottom plate (c1, metal3) on VSS, so the plate's
parasitic to substrate is shorted and never loads VCTRL or VC1.} -200 -190 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=VCTRL}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=VC1}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=1
L=37
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VC1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {W 1 L 37: 12.4 kohm with head resistance} 20 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 250 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {devices/lab_pin.sym} 250 -30 0 0 {name=l4 sig_type=std_logic lab=VC1}
C {devices/lab_pin.sym} 250 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {22 units of 30 x 30: 40.0 pF} 270 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=C2 model=cap_mim_m3_1 W=16.35 L=16.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l6 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 450 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {0.545 pF, with cw_vctrl 0.55 pF} 470 40 0 0 0.2 0.2 {}

C {devices/capa.sym} 650 0 0 0 {name=cw_vctrl
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 650 -30 0 0 {name=l8 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 650 30 0 0 {name=l9 sig_type=std_logic lab=VSS}

C {devices/capa.sym} 800 0 0 0 {name=cw_vc1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l10 sig_type=std_logic lab=VC1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
