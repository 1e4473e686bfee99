* divider ratio: div2 and divcnt in series, every M from 5 to 10

.param fin=1.6e9
.param mcode=5

* supply, ramped so that both dividers start from power-up
vsup vsrc 0 pwl(0 0 5n {vdd})
rsup vsrc vdd 0.5

* input clock: pulse behind 50 ohm, squared up by a kit inverter
vclk clk_src 0 pulse(0 {vdd} 6n {0.15/fin} {0.15/fin} {0.35/fin} {1/fin})
rclk clk_src clk_in 50
xbuf clk_in 0 0 vdd vdd ck sky130_fd_sc_hd__inv_4

* ratio code, static CMOS levels through a source impedance
vm0 m0_src 0 {vdd*(mcode%2)}
vm1 m1_src 0 {vdd*(floor(mcode/2)%2)}
vm2 m2_src 0 {vdd*(floor(mcode/4)%2)}
vm3 m3_src 0 {vdd*(floor(mcode/8)%2)}
rm0 m0_src m0 1k
rm1 m1_src m1 1k
rm2 m2_src m2 1k
rm3 m3_src m3 1k

xdiv2 vdd 0 ck ck2 div2
xcnt vdd 0 ck2 m0 m1 m2 m3 fb fbl divcnt

* FB loads: the PFD input on FB, the logic's clock input and its route on FBL
cpfd fb 0 5f
clogic fbl 0 10f

.save v(ck) v(fb)
.option method=trap
* A 20 ps step limit gives the same ratios as 5 ps at 1.6 GHz, at ss and -40 C too, and at
* 1.95 GHz at ff, in a half to a third of the time (note ci-time).
.param tstep=20p
.tran {tstep} {45n + 160/fin} uic

.include divider_ratio_measure.inc

.end
