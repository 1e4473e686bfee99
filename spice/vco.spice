* Regulated ring oscillator: regulator, ring and level shifter
.subckt vco VDD VSS VCTRL IB_LDO IB_LS PD PRE EN BAND0 BAND1 BAND2 CK
xldo VDD VSS VCTRL IB_LDO PD PRE vreg ldo
xring vreg VSS VDD EN BAND0 BAND1 BAND2 ring_out ring
xlvshift VDD vreg VSS IB_LS PD ring_out CK lvshift
.ends vco
