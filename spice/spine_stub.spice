* 1 mm met4 clock spine stub, 1.6 um wide, ending in a clock buffer input

* met4 to substrate, 8.42 aF/um2 area and 36.68 aF/um fringe per edge:
* 1.6 * 8.42 + 2 * 36.68 = 86.8 aF per um of wire, 28.9 fF per 333.3 um segment.
* Each segment's capacitance is split half to either end.
.subckt spine_stub IN VSS VDD

* wire
r1 IN n1 sky130_fd_pr__res_generic_m4 W=1.6 L=333.3 m=1
r2 n1 n2 sky130_fd_pr__res_generic_m4 W=1.6 L=333.3 m=1
r3 n2 far sky130_fd_pr__res_generic_m4 W=1.6 L=333.3 m=1
cw_in IN VSS 14.5f
cw_n1 n1 VSS 28.9f
cw_n2 n2 VSS 28.9f
cw_far far VSS 14.5f

* clock buffer input, about 100 fF of gate
XMN buf far VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=27 nf=6 ad=3.915 as=5.22 pd=28.74 ps=38.32 nrd=0.0107 nrs=0.0107 sa=0 sb=0 sd=0 mult=1 m=1
XMP buf far VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=54 nf=12 ad=7.83 as=9.135 pd=57.48 ps=67.06 nrd=0.0054 nrs=0.0054 sa=0 sb=0 sd=0 mult=1 m=1
.ends spine_stub
