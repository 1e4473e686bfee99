* Analog core: bias, detector and pump, filter with preset, oscillator, divider and output select.
* FB is the divider's buffered copy for the logic; the PFD takes the divider's own output.
.subckt pll_core VDD VSS REF PD CP_EN CODE0 CODE1 CODE2 CODE3 CODE4
+ PRESET_EN TAP0 TAP1 TAP2 STEP0 STEP1 LDO_PRE RING_EN BAND0 BAND1 BAND2
+ M0 M1 M2 M3 SEL OUT_EN OUT FB
xbias VDD VSS PD ib_cp ib_ldo ib_pre ib_ls bias
xpfd VDD VSS REF fbpfd up dn pfd
xcp VDD VSS up dn CP_EN CODE0 CODE1 CODE2 CODE3 CODE4 ib_cp vctrl cp
xlpf vctrl vc1 VSS lpf
xpreset VDD VSS ib_pre TAP0 TAP1 TAP2 STEP0 STEP1 PRESET_EN vctrl vc1 preset
xvco VDD VSS vctrl ib_ldo ib_ls PD LDO_PRE RING_EN BAND0 BAND1 BAND2 ckpll vco
xdivider VDD VSS ckpll M0 M1 M2 M3 fbpfd FB divider
xoutdrv VDD VSS ckpll REF SEL OUT_EN RING_EN OUT outdrv

* wire loads between blocks
cw_vctrl vctrl VSS 5f
cw_ckpll ckpll VSS 8f
cw_fb fbpfd VSS 4f
cw_ref REF VSS 6f
.ends pll_core
