# Pump current followed the beta multiplier over temperature

## What went wrong

In the first bias cell every output, IB_CP and IB_PRE among them, was a copy of the beta multiplier. Its current rises about 65% from -40 to 125 C (see the note on the bias dead state), while the filter's res_high_po rises only about 9%. The loop's bandwidth goes with I_cp R, and at ss that product rose 1.81 times across the temperature range (pump 10.1 to 16.7 uA at code 16, filter R 13.6 to 14.8 kohm, from the schematic runs of the review of the first loop). The review estimated that a code trimmed cold gives about 4.5 MHz of bandwidth hot, and slow drift never trips the loss-of-lock check, so nothing would recalibrate (RV-1 and R2-1 in the review tables).

## Fix

The pump and the preset now take their currents from a V/R reference inside the bias cell. Six equal res_xhigh_po units divide VDD down to VREF = VDD / 6. An error amplifier with a PMOS pair, its tail a copy of the beta multiplier, drives MREG so that VREF sits across five copies of the filter resistor (res_high_po W 1 L 37, the filter's own geometry). Because head and body have different temperature coefficients in the kit's model, we copy the filter's geometry rather than its value, so both move alike. The reference current is then IREF = VREF / (5 R), and IREF R = VDD / 30 at any temperature and res corner.

A PMOS copy of IREF feeds a cascoded NMOS mirror of unit fingers (W 1 L 2), whose sinks give IB_CP = 1.4 IREF (14 units) and IB_PRE = 2 IREF (20 units). IB_LDO and IB_LS stay on the beta multiplier, since the regulator and the level shifter need no fixed relation to the filter.

The ratio off VDD makes I_cp R move with the supply. At tt, 27 C it is 0.1286, 0.1374 and 0.1462 V at 1.71, 1.80 and 1.89 V (pump_reference bench, schematic). The gain count cancels this, because the preset step comes from the same reference and moves by the same share (step ratio 3.256, 3.246 and 3.236 at those supplies).

## Results

The pump_reference bench (schematic) runs bias, pump, filter resistor and preset at each corner and steps the temperature inside the deck. The pump is at code 16 with its output held at V_MID.

| Corner | I_up at -40 / 27 / 125 C (uA) | R (kohm) | I_up R (V) | icp_r_drift_pct |
|---|---|---|---|---|
| tt, 1.80 V | 11.20 / 11.08 / 10.74 | 12.05 / 12.40 / 13.14 | 0.1350 / 0.1374 / 0.1412 | 3.09 |
| ss, 1.71 V | 9.19 / 9.14 / 8.88 | 13.57 / 13.96 / 14.80 | 0.1247 / 0.1276 / 0.1313 | 3.36 |
| ff, 1.89 V | 13.95 / 13.74 / 13.34 | 10.39 / 10.69 / 11.33 | 0.1450 / 0.1468 / 0.1512 | 2.97 |

The drift figure covers both directions, so it also includes the down current. The bias part is small: IB_CP R moves by -0.2% and +0.4% between the ends and 27 C at every corner (scratch deck of the reference, schematic). Most of what remains is in the pump's own mirrors, whose output over IB_CP rises 4.0% from -40 to 125 C at tt.

The gain count needs the ratio of the preset step to I_LSB R to stay fixed. It holds within 0.9% over temperature, and the three corners differ by 1.6% at 27 C:

| Corner | step_v at -40 / 27 / 125 C (mV) | step_v / (I_LSB R) | step_ratio_drift_pct |
|---|---|---|---|
| tt | 27.62 / 28.06 / 28.64 | 3.257 / 3.246 / 3.219 | 0.83 |
| ss | 25.86 / 26.37 / 26.95 | 3.290 / 3.277 / 3.247 | 0.92 |
| ff | 29.28 / 29.70 / 30.38 | 3.223 / 3.224 / 3.203 | 0.66 |

At ff with VDD at 1.71 V (the fast, hot, low-supply crossing) the figures are 3.58% and 0.77%. After power-down is released, the pump current settles within 1% in 0.72 us or less at tt, ss and ff at both temperature ends. After a 1 us supply ramp with PD low it settles within 0.51 us (scratch transients, schematic). With PD high the cell draws 126 nA at ff, 125 C, 1.89 V. The error amplifier loop has 88 degrees of margin or more, with crossover between 2.1 and 4.2 MHz (AC scratch deck with the loop broken at MB's gate, tt, ss and ff at both temperature ends).

## Scaling the pump LSB

The finger count of MOCP alone sets the pump LSB. At tt each unit (W 1 L 2) is IREF / 10 = 0.48 uA of IB_CP, or 0.050 uA of I_LSB through the pump's own 1:10 DAC. So 14 units give 0.70 uA. Set `nf` to the new count and `W` to the same number in micrometres. The cascode MOCC may stay at 14 units for moves of a few units either way. The preset step does not move with it, so the ratio step_v / (I_LSB R) scales by 14 / units, and the logic's gain constant must follow. The constant is about 2 pi fc (1 + C2 / C1) x 512 / f_ref times that ratio, which is 163.5 x 3.25 = 531 for 14 units at tt.

The reference has since become a blend with a beta-multiplier share, and MOCP has 16 units. The note "Flat pump current times resistor left the loop gain falling with temperature" gives the present figures and gain constant.
