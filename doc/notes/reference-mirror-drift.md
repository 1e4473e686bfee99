# Reference sinks drifted with the pump's diode voltage

## What went wrong

The first V/R reference handed IREF to its outputs through a plain NMOS mirror of unit fingers (W 1 L 2): a diode MNR of ten units and sinks of 14 (IB_CP) and 20 (IB_PRE) units. IREF itself followed VREF / (5 R) closely, but the ratio IB_CP / IREF moved from 1.383 at -40 C to 1.431 at 125 C (scratch deck of the reference, tt, schematic). That is 3.5% of drift added to I_cp R, about as much as the whole pump adds.

The cause is the drain voltage. The sink's drain sits at the pump's input diode, VDD minus the VSG of a pfet_01v8, which runs from 0.58 V cold to 0.83 V hot. The diode MNR sits at its own VGS, which runs the other way, from 0.69 V to 0.58 V. So the difference in VDS swings by 0.35 V across temperature. Longer devices only reduced it: at L 4 the ratio still moved 2.0%, and at L 8 it moved 1.4%.

## Fix

Each bottom device now has a cascode of unit fingers (W 1 L 1). The cascode gates (NC) sit above the bottom gates (NR) by IREF times four more copies of the filter resistor, which is 0.24 V at any temperature, because IREF R is fixed by design. The bottom devices then all sit at 0.20 to 0.23 V of VDS, whatever the load does. IB_CP / IREF now reads 1.3997, 1.4001 and 1.4009 at -40, 27 and 125 C at tt, and IB_CP R moves by less than 0.4% over temperature at tt, ss and ff. IB_CP stays within 1% of its value at 0.8 V down to 0.26 V or less at tt, ss and ff at both temperature ends (DC sweep of the output, scratch deck), and the pump's diode never pulls it below 0.49 V (ss, -40 C, 1.71 V).
