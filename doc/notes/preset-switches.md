# Preset switches near mid-rail

A transmission gate of standard-Vt devices (n W 4, p W 8, L 0.3) measured 7.6 kohm at 0.95 V and 24 kohm at 1.05 V (deck `tg2_tt.sp`, tt), because body effect and the pfet threshold leave almost no overdrive at the tap voltages. A multiplexer built from such gates could not charge C1 within a gain count.

The tap multiplexer now uses lvt devices (n W 4 L 0.15, p W 16 L 0.35). The two output switches use a long standard-Vt nfet and an lvt pfet, and TSEL is held at VSS while EN is low. With that, the nfet is the only device at VGS = 0 when off, and the pfet sees VSG below -0.5 V. Leakage from VCTRL or VC1 is 41 pA at ss and below 1 pA at tt and ff (deck `lk_ss.sp`).
