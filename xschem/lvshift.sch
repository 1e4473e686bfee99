v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VREG ring swing to a VDD clock} 200 -560 0 0 0.4 0.4 {}
T {IN is AC coupled onto a receiver that a replica biases at its own trip point, so the mean of IN sets the switching level and the duty cycle follows the ring} 200 -510 0 0 0.2 0.2 {}
T {VREG is only passed through for the port list} 200 -480 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -460 0 0 {name=p2 lab=VREG}
C {devices/iopin.sym} 0 -420 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} 0 -380 0 0 {name=p4 lab=IB}
C {devices/ipin.sym} 0 -340 0 0 {name=p5 lab=PD}
C {devices/ipin.sym} 0 -300 0 0 {name=p6 lab=IN}
C {devices/opin.sym} 0 -260 0 0 {name=p7 lab=OUT}

T {coupling and restore} 380 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CC model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 1 {name=lCCp lab=IN}
C {devices/lab_pin.sym} 400 -270 0 1 {name=lCCm lab=in_ac}
T {20 fF: 80% of the ring swing reaches the gate} 420 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RB W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=lRBp lab=in_ac}
C {devices/lab_pin.sym} 600 -270 0 1 {name=lRBm lab=trip}
C {devices/lab_pin.sym} 580 -300 0 0 {name=lRBb lab=VSS}
T {L 60: about 55 k, 1.4 ns restore} 620 -340 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -300 0 0 {name=cw_in_ac value=1f}
C {devices/lab_pin.sym} 800 -330 0 1 {name=lcwinp lab=in_ac}
C {devices/lab_pin.sym} 800 -270 0 1 {name=lcwinm lab=VSS}
T {1 fF: short stub} 820 -340 0 0 0.2 0.2 {}

T {trip-point replica, off in power-down} 380 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -50 0 0 {name=MPH L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -20 0 1 {name=lMPHd lab=replica_top}
C {devices/lab_pin.sym} 380 -50 0 0 {name=lMPHg lab=PD}
C {devices/lab_pin.sym} 420 -80 0 1 {name=lMPHs lab=VDD}
C {devices/lab_pin.sym} 420 -50 0 1 {name=lMPHb lab=VDD}
T {W 2: 40 mV drop, trip stays within 20 mV} 440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=lMPRd lab=trip}
C {devices/lab_pin.sym} 380 100 0 0 {name=lMPRg lab=trip}
C {devices/lab_pin.sym} 420 70 0 1 {name=lMPRs lab=replica_top}
C {devices/lab_pin.sym} 420 100 0 1 {name=lMPRb lab=VDD}
T {W 1: half of MP1} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MNR L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=lMNRd lab=trip}
C {devices/lab_pin.sym} 380 250 0 0 {name=lMNRg lab=trip}
C {devices/lab_pin.sym} 420 280 0 1 {name=lMNRs lab=VSS}
C {devices/lab_pin.sym} 420 250 0 1 {name=lMNRb lab=VSS}
T {W 0.5: half of MN1} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 250 0 0 {name=MNT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 220 0 1 {name=lMNTd lab=trip}
C {devices/lab_pin.sym} 630 250 0 0 {name=lMNTg lab=PD}
C {devices/lab_pin.sym} 670 280 0 1 {name=lMNTs lab=VSS}
C {devices/lab_pin.sym} 670 250 0 1 {name=lMNTb lab=VSS}
T {W 0.42: grounds trip and the receiver input} 690 290 0 0 0.2 0.2 {}

T {receiver} 1080 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -50 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=lMP1d lab=rx}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=lMP1g lab=in_ac}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=lMP1s lab=VDD}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=lMP1b lab=VDD}
T {W 2: gain at 2.6 GHz, 5 fF on in_ac} 1140 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=lMN1d lab=rx}
C {devices/lab_pin.sym} 1080 100 0 0 {name=lMN1g lab=in_ac}
C {devices/lab_pin.sym} 1120 130 0 1 {name=lMN1s lab=VSS}
C {devices/lab_pin.sym} 1120 100 0 1 {name=lMN1b lab=VSS}
T {W 1: trip near VDD/2} 1140 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 100 0 0 {name=cw_rx value=1f}
C {devices/lab_pin.sym} 1300 70 0 1 {name=lcwrxp lab=rx}
C {devices/lab_pin.sym} 1300 130 0 1 {name=lcwrxm lab=VSS}
T {1 fF} 1320 150 0 0 0.2 0.2 {}

T {power-down gate} 1480 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -50 0 0 {name=MPP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -20 0 1 {name=lMPPd lab=pd_n}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=lMPPg lab=PD}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=lMPPs lab=VDD}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=lMPPb lab=VDD}
T {W 0.84: static} 1540 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=lMNPd lab=pd_n}
C {devices/lab_pin.sym} 1480 100 0 0 {name=lMNPg lab=PD}
C {devices/lab_pin.sym} 1520 130 0 1 {name=lMNPs lab=VSS}
C {devices/lab_pin.sym} 1520 100 0 1 {name=lMNPb lab=VSS}
T {W 0.42: static} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -50 0 0 {name=MPA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -20 0 1 {name=lMPAd lab=gated}
C {devices/lab_pin.sym} 1730 -50 0 0 {name=lMPAg lab=rx}
C {devices/lab_pin.sym} 1770 -80 0 1 {name=lMPAs lab=VDD}
C {devices/lab_pin.sym} 1770 -50 0 1 {name=lMPAb lab=VDD}
T {W 2: drives MPO and MNO} 1790 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -50 0 0 {name=MPB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 -20 0 1 {name=lMPBd lab=gated}
C {devices/lab_pin.sym} 1930 -50 0 0 {name=lMPBg lab=pd_n}
C {devices/lab_pin.sym} 1970 -80 0 1 {name=lMPBs lab=VDD}
C {devices/lab_pin.sym} 1970 -50 0 1 {name=lMPBb lab=VDD}
T {W 2: as MPA} 1990 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 100 0 0 {name=MNA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 70 0 1 {name=lMNAd lab=gated}
C {devices/lab_pin.sym} 1730 100 0 0 {name=lMNAg lab=rx}
C {devices/lab_pin.sym} 1770 130 0 1 {name=lMNAs lab=gated_stack}
C {devices/lab_pin.sym} 1770 100 0 1 {name=lMNAb lab=VSS}
T {W 2: stack, with MPO sets the duty} 1790 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 250 0 0 {name=MNB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 220 0 1 {name=lMNBd lab=gated_stack}
C {devices/lab_pin.sym} 1730 250 0 0 {name=lMNBg lab=pd_n}
C {devices/lab_pin.sym} 1770 280 0 1 {name=lMNBs lab=VSS}
C {devices/lab_pin.sym} 1770 250 0 1 {name=lMNBb lab=VSS}
T {W 2: as MNA} 1790 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 2150 100 0 0 {name=cw_gated value=1f}
C {devices/lab_pin.sym} 2150 70 0 1 {name=lcwgp lab=gated}
C {devices/lab_pin.sym} 2150 130 0 1 {name=lcwgm lab=VSS}
T {1 fF} 2170 150 0 0 0.2 0.2 {}

T {output driver} 2380 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -50 0 0 {name=MPO L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -20 0 1 {name=lMPOd lab=OUT}
C {devices/lab_pin.sym} 2380 -50 0 0 {name=lMPOg lab=gated}
C {devices/lab_pin.sym} 2420 -80 0 1 {name=lMPOs lab=VDD}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=lMPOb lab=VDD}
T {W 3: 25 fF at 2.6 GHz, trimmed for 50% duty} 2440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MNO L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 1 {name=lMNOd lab=OUT}
C {devices/lab_pin.sym} 2380 100 0 0 {name=lMNOg lab=gated}
C {devices/lab_pin.sym} 2420 130 0 1 {name=lMNOs lab=VSS}
C {devices/lab_pin.sym} 2420 100 0 1 {name=lMNOb lab=VSS}
T {W 2: 25 fF at 2.6 GHz} 2440 140 0 0 0.2 0.2 {}

T {bias current sink} 380 450 0 0 0.3 0.3 {}
T {IB is not needed here. We take it on a diode so that the bias branch keeps a normal drain voltage.} 380 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPI L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=lMPId lab=IB}
C {devices/lab_pin.sym} 380 600 0 0 {name=lMPIg lab=IB}
C {devices/lab_pin.sym} 420 570 0 1 {name=lMPIs lab=VDD}
C {devices/lab_pin.sym} 420 600 0 1 {name=lMPIb lab=VDD}
T {W 1 L 1: 10 uA diode} 440 640 0 0 0.2 0.2 {}
