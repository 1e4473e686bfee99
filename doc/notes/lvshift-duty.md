# lvshift: duty cycle at the top of the range

The first sizing of the level shifter had a 4 um output PMOS (MPO) and gave 54% duty at OUT for band 0 at VREG 1.38 V (2.0 GHz), schematic, tt, in the scratch ring-plus-shifter deck. The ring node itself sat at 49%, so the error came from the shifter's own rise and fall delays, which at 500 ps per cycle are no longer small.

A stronger NAND pull-down made it worse (60%), because OUT then rises earlier. We brought MPO down to 3 um (MNO stays at 2 um), which gives 49.3% to 50.7% over bands 0 and 7 and VREG 0.90 to 1.38 V at tt, ss and ff in the same deck. The duty is sensitive to this ratio at 2.6 GHz, so MPO and MNO should be rechecked once the divider and output driver inputs are known.
