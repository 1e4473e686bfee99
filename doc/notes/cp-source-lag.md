# Pump source-node lag

The pump's technique is that its two source nodes switch together: node a rises as node b falls when the pump turns on, and the reverse when it turns off. The zero-charge skew only compares the two edge differences through the net charge, so a lag of node b behind node a that is common to both edges leaves it unchanged. The pump bench therefore also prints that lag. At the zero-charge skew of each vctrl level it takes b's turn-on edge minus a's and b's turn-off edge minus a's, and their mean is the lag (`source_lag_ps`, worst level). Row `pump_source_lag` holds it to 5 ps, the share that the static phase error budget gives to the asymmetry of the UP and DN paths.

Each node is timed where its source device starts to conduct, node a at 90 % of VDD and node b at 10 %. In the schematic, with the source devices' drain currents probed, the pfet carries 0.4 to 4.7 uA of its 20 uA at that point of a and the nfet 0.1 to 1.4 uA at that point of b, while at the 50 % points neither conducts. We did not use the currents themselves. The extracted netlists renumber the devices, so the bench can't probe them, and the pump's output current can't separate them: at every edge it carries about 1.2 fC from the source devices' channels and the coupling of a and b to OUT, worth about 60 ps of pump current. That pair is the same whichever node carries the capacitor (the planted fault moves it by 2 to 6 ps), so neither the windowed output charge nor the vctrl ripple can see the capacitor.

## Balancing capacitor

CB was swept in the extracted pump, with only the capacitor's size changed and its wiring as drawn. The table gives the lag at the worst level (positive when b is later) and the worst zero-charge skew, at the calibrated codes (16, 21 and 19).

| CB (um) | lag tt (ps) | lag ss (ps) | lag ff (ps) | zero-charge skew tt / ss / ff (ps) |
|---|---|---|---|---|
| none | -4.5 | -4.3 | -4.1 | -25.1 / -43.8 / -8.0 |
| 1.0 x 1.0 | -3.0 | -1.7 | -3.3 | -27.2 / -47.1 / -9.2 |
| 1.3 x 1.3 | -2.3 | +0.9 | -2.8 | -28.5 / -48.9 / -10.0 |
| 1.6 x 1.6 | -1.2 | +2.5 | -2.2 | -30.0 / -51.1 / -10.9 |
| 2.0 x 2.0 | +1.3 | +5.0 | -1.1 | -32.6 / -54.7 / -12.4 |
| 2.5 x 2.5 | +3.5 | +8.7 | +1.4 | -36.4 / -60.3 / -14.8 |

The worst corner is ff below 1.5 x 1.5 and ss above it, and the two meet near 1.55 x 1.55 at about 2.3 ps. We kept 1.6 x 1.6, which is within 0.3 ps of that. With CB moved to node a (fault `cp_balancing_node_a`) the lag is -9.8, -13.1 and -7.4 ps at tt, ss and ff, while the zero-charge skew improves to 10.9, 28.6 and 7.2 ps. That is why the fault is aimed at the lag.

Device mismatch moves the lag more than the capacitor does. In the bench's ten mismatch samples the worst lag is 8.9, 13.9 and 6.2 ps at tt, ss and ff (nominal 1.2, 2.5 and 2.2 ps), so the row holds the nominal design, as `pump_balance` does, and the sampled zero-charge skew stays with `spe_mismatch` (at most 37.9, 62.8 and 16.4 ps against 80).

## Zero-charge skew with the divider's FB

With FB driven through a copy of the divider's output stage, the zero-charge skew is -30.0, -51.1 and -10.9 ps at tt, ss and ff (extracted, worst level), against 6.0, 13.2 and 7.4 ps with the former 100 ps ramp at code 18, so row `pump_balance` fails at tt and ss. The stage's FB edge in this bench is 196, 250 and 159 ps from 10 to 90 % against REF's 80 ps. Giving REF a ramp as slow as FB's returns the tt figure to -2.6 ps, so the cause is the unequal edges at the detector's inputs and not the pump. No capacitor size mends it (-25.1 and -43.8 ps with none). The fix belongs in front of the detector, where REF and FB should arrive with matched edges, for instance through equal buffers.
