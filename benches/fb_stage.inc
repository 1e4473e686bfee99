* FB as the divider drives it: a copy of divcnt's output stage, driven at its node tc
* Every device and wire load is divcnt's own; the mux devices that ld and ldb steer are kept for
* their gate load alone, with drain and source on their rail.
.subckt fb_stage VDD VSS TC FB FBL
* tc to ldb
xmitp ldb TC VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmitn ldb TC VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tc keeper and the fast-path keeper gate
xmftkp TC ldb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmftkn VSS ldb VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ld for the load muxes and the logic copy
xmldp ld ldb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmldn ld ldb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* FB driver
xmfbp FB ldb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfbn FB ldb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* logic copy FBL from ld, loaded by the logic's clock input (a clkbuf_4 pin of 2.1 fF and about
* 80 um of route)
xmflap flb ld VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmflan flb ld VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmflbp fbl flb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmflbn fbl flb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_flb flb VSS 1f
cw_fblogic fbl VSS 10f

* gate load of the four load muxes
xmu0pa VDD ld VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
xmu0pb VDD ldb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
xmu0na VSS ld VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
xmu0nb VSS ldb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
xmu1pa VDD ld VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
xmu1pb VDD ldb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
xmu1na VSS ld VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
xmu1nb VSS ldb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
xmu2pa VDD ld VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
xmu2pb VDD ldb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
xmu2na VSS ld VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
xmu2nb VSS ldb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
xmu3pa VDD ld VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
xmu3pb VDD ldb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
xmu3na VSS ld VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
xmu3nb VSS ldb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1

* divcnt's wire loads and pll_core's FB wire to the PFD
cw_ld ld VSS 3f
cw_ldb ldb VSS 3f
cw_fbdiv FB VSS 2f
cw_fbcore FB VSS 4f
.ends fb_stage
