# Pump DAC switches ran out of headroom

The first pump DAC used PMOS mirrors from the IB diode, with nfet code switches in their drains feeding the down diode at about 0.85 V. Body effect left the top switch so little overdrive that it behaved as a source follower, and CODE 31 gave 18.6 uA instead of about 31 uA at tt (deck `dc_tt.sp`). Lvt switches of W 10 only moved this to 28.5 uA at ss.

The DAC is now a set of nfet mirrors (unit W 1 L 4, binary fingers) that sink the code current from the up diode. Each code switch sits at the source of its mirror with its gate on the CODE pin, so it sees the full supply as VGS and no body effect. The switches are scaled with their bits (W 0.5 to 8) and the DAC diode has a matching always-on switch, so every branch has the same small degeneration. CODE 31 now gives 30.6 uA at tt and 30.3 uA at ss (deck `codes_ss.sp`).

Note that the 10 uA copy of IB runs at low overdrive, so 8.5 mV across its enable switch cost 11 % of the LSB. That switch was widened to W 20.
