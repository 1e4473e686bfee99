pfd_reset: overlap and edge differences of UP and DN with REF and FB edges together, the PFD loaded by the pump

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5

* REF and FB from like sources, so that their edges coincide
vref ref_src 0 pulse(0 {vdd} {tdref} {tedge} {tedge} {tref/2-tedge} {tref})
rref ref_src ref 50
vfb fb_src 0 pulse(0 {vdd} {tdref} {tedge} {tedge} {tref/2-tedge} {tref})
rfb fb_src fb 50

* pump as in the loop: enabled, code 16, output at V_MID
ven en_src 0 {vdd}
ren en_src en 50
vcode4 code4_src 0 {vdd}
rcode4 code4_src code4 50
vcode_low code_low_src 0 0
rcode0 code_low_src code0 50
rcode1 code_low_src code1 50
rcode2 code_low_src code2 50
rcode3 code_low_src code3 50
vhold hold 0 0.95
rhold hold out 100

* The bias cell is not part of this configuration, so a sink of its typical IB_CP (8.3 uA)
* feeds the pump's bias diode.
iib ib 0 8.3u

* detector and pump
xpfd vdd 0 ref fb up dn pfd
xcp vdd 0 up dn en code0 code1 code2 code3 code4 ib out cp

* the dynamic PFD's precharge nodes start high, as after a reset
.ic v(xpfd.upb)={vdd} v(xpfd.dnb)={vdd}

.include pfd_reset_measure.inc

.end
