# ldo: first-stage mirror off balance at the window top

## What went wrong

With the first stage at 130 uA and the mirror M3/M4 at W 8 L 1, the supply bench at ss gave a settled shift of 0.099% in band 0 at VCTRL 1.15 V, just inside the specification's 0.1%, where tt gave 0.021%. VREG moved against VDD: 1401.31 mV at nominal, 1400.47 mV at +1% and 1402.48 mV at -1% (scratch copy of the supply bench, band 0 only, ss). The rejection from VDD to VREG at DC was 24.8 dB there (scratch AC deck, 2.65 kohm load), against 44.5 dB at tt.

The cause is in the first stage. M3 is a diode, so its source-drain voltage is its own VSG, while M4's is VDD minus node A, which M6's VSG sets. At 65 to 75 uA, M3 ran at a higher current density than M6, so M4 had less voltage across it than M3 and delivered 7% less current (ss, VCTRL 1.15 V: M1 75.3 uA, M4 69.7 uA). The loop answered with an input offset of -17.8 mV, and that offset moved with VDD by 0.7 mV for a 1% step, which is 0.84 mV at VREG.

## Fix

M3 and M4 are now W 12 L 0.75, so their VSG is lower and M4 sits at nearly the same voltage as M3. The offset at the same point fell to -8.5 mV, and the DC rejection at the window top is 55 dB at ss, 76 dB at tt and 59 dB at ff. The mirror pole stays near 1 GHz (estimate), and the phase margins moved by less than a degree.

At the crossing ff 125 C 1.71 V the rejection at the window top stays near 40 dB (offset -20 mV, M1 122 uA against M4 105 uA), because the tail current there is 228 uA and M3 runs dense again. Wider or shorter mirrors (W 16 and W 24 at L 0.75, W 16 at L 1) did not move it by more than 2 dB. The supply bench's crossing run gives the resulting frequency shift.
