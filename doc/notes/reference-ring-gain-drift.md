# Flat pump current times resistor left the loop gain falling with temperature

## What went wrong

The V/R reference held I_cp R within 3.4% from -40 to 125 C, but the loop gain goes with I_cp R K_vco / N, and the ring's gain falls as it warms. In band 1 near 1 GHz, the slope of the ring's frequency from vctrl 0.9 to 1.1 V is 1.87, 1.52 and 1.17 GHz/V at -40, 27 and 125 C at tt, while its frequency at a fixed vctrl moves by only 7% or so (scratch transients of bias, regulator, ring and level shifter, schematic). Over its 27 C value the gain reads 1.232 and 0.772 at tt, 1.228 and 0.776 at ss, and 1.225 and 0.773 at ff, so the shape hardly depends on the process.

The gain code is trimmed once, at whatever temperature calibration runs, and slow drift never trips the loss-of-lock check. Fed with the tt block tables, the phase-domain model put the bandwidth at about 1.85 MHz when calibrated at 27 C and run at 125 C, and at 3.38 MHz when calibrated hot and run at 27 C, which is over the 3.25 MHz limit (model bench, tt). A flat I_cp R is not enough. It must rise with temperature by the inverse of the ring's gain, to 0.812 of its 27 C value at -40 C and 1.295 at 125 C.

## Fix

IREF, the current that the cascoded sinks copy into IB_CP and IB_PRE, is now a blend. A PMOS copy of the beta multiplier (MPB, W 3.3 L 2, 4.67 uA at tt) gives 0.9 of it, and a copy of the V/R current (MPN, W 1 L 4, a ninth of IVR = VREF / (5 R), 0.52 uA) gives the rest. The beta multiplier's current times the filter resistor rises from 0.76 to 1.38 of its 27 C value across the range, and the V/R share is flat, so the blend ratio sets the slope. The pump's own mirrors add about 2% from end to end. Because both IB_CP and IB_PRE come from the same IREF, the preset step keeps its ratio to I_LSB R, which the gain count needs.

We tried the blend in a scratch deck before it went into the schematic. The copy MPB does not follow MP1 exactly, because its drain sits at NC rather than at NB, so its share was set from the simulated ratios rather than from the beta multiplier's own figures.

The pump_reference bench (schematic) holds the pump at code 16 with its output at V_MID, steps the temperature inside the deck, and prints I_cp R at each end over its 27 C value. Its tracking figure is the largest error of that ratio times the ring's gain ratio, either end and either direction.

| Corner | I_up R over 27 C, at -40 / 125 C | Target | icp_r_track_pct | step_ratio_drift_pct |
|---|---|---|---|---|
| tt, 1.80 V | 0.806 / 1.293 | 0.812 / 1.295 | 0.64 | 1.16 |
| ss, 1.71 V | 0.819 / 1.267 | 0.812 / 1.295 | 2.25 | 1.11 |
| ff, 1.89 V | 0.790 / 1.335 | 0.812 / 1.295 | 3.09 | 1.42 |

The target comes from band 1. The lower bands lose less gain when hot: band 4 near 500 MHz reads 1.194 and 0.833 of its 27 C gain at -40 and 125 C (slope from 0.85 to 0.95 V, tt, scratch transient, schematic). So at N = 10 the loop gain at tt moves by about -4% cold and +8% hot, against about -14% hot with the flat reference.

At 27 C and tt, I_cp R is 0.1605, 0.1646 and 0.1683 V at VDD 1.71, 1.80 and 1.89 V, because the V/R share still follows VDD. The step ratio is 2.935, 2.946 and 2.954 there. At ff with VDD at 1.71 V, which is not a corner of the rows, the step ratio drifts 2.56% and the tracking error is 2.68%. There the preset's step over IB_PRE R falls 1.7% from -40 to 125 C while the pump's output over IB_CP rises 1.6%, both at the larger hot currents (IB_PRE 15.7 uA). The bias outputs keep IB_PRE / IB_CP at 1.2495 within 0.02%.

After a 1 us supply ramp with PD low, IB_CP is within 0.3% of its final value 2.9 us after the ramp at tt, ss (1.71 V) and ff (1.89 V), at -40 and 125 C, and the ss, -40 C start has no second stable state, with a 50 us ramp as well. After PD is released, IB_CP settles within 1% in 0.19 to 0.51 us. With PD high the supply draws 115 nA or less (ff, 125 C, 1.89 V). These are scratch transients of the bias cell with diode loads (schematic). The preset_settle bench still meets its row: 0.0024, 0.089 and 0.0029 mV at tt, ss and ff (schematic).

## Scaling the pump LSB

MOCP and its cascode MOCC now have 16 units each, so IB_CP = 1.6 IREF, 8.3 uA at tt. The pump's code-16 current is 13.28 uA at tt, 27 C (pump_reference, schematic), so I_LSB is 0.830 uA, 20% above the 14-unit design. The preset step at tap 3 is 29.95 mV at tt (preset_settle, schematic), and the filter resistor is 12.40 kohm. The gain count's constant is then

K = 2 pi fc (1 + C2 / C1) x 256 x (V_source - V_sink) / (R I_LSB f_ref) = 475,

with fc = 2.5 MHz, C2 / C1 = 1/60 and f_ref = 50 MHz. With the step at V_MID (30.35 mV) it would be 482.
