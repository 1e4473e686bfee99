# Balancing the pump edges

The pump switches its current sources on their source side, following "A 4224 MHz low jitter phase-locked loop in 0.13-um CMOS technology" (sections 2.2 and 3.2). Each source node is driven by a plain inverter. On the up side MSWP pulls node a to VDD and MSHP empties it when UP falls, so no charge is left on a to leak out later. On the down side MSWN pulls node b to VSS and MSHN refills it. The charge-sharing devices MSHP and MSHN set the turn-off edges, the switches set the turn-on edges, and CB adds load on node b, which is lighter than node a because the nfet source is smaller than the lvt pfet.

We judged every size by the net charge per cycle with REF and FB aligned, rather than by the 50 % crossings of a and b. The pfet only conducts once a is above vbp plus its threshold (about 80 % of the swing), while the nfet conducts once b is below about 10 % of the swing, so equal crossings do not mean equal charge. At the final sizes the 50 % crossing of b trails a by about 32 ps at both edges, while the turn-on times, each measured from its own pump input to 90 % current, differ by under 2 ps at tt (deck `ton_tt.sp`).

## Runs

All runs use deck `q95_tt.sp` (tt, OUT held at 0.95 V, CODE 16) with skews of -20, 0 and +20 ps. The zero-charge skew is the net charge with aligned inputs divided by the slope of charge against skew, and a positive value means FB lags REF.

| Change from final sizes | Net charge, aligned (fC) | Zero-charge skew (ps) |
|---|---|---|
| none (MSHP W 4, MSHN W 8, CB 2 x 2) | +0.043 | -2.2 |
| MSHP W 2 | +0.265 | -14.4 |
| MSHP W 8 | -0.203 | +10.1 |
| MSHN W 4 | -0.141 | +7.2 |
| MSHN W 16 | +0.277 | -14.5 |
| CB 1.5 x 1.5 | -0.062 | +3.2 |
| CB 3 x 3 | +0.284 | -14.5 |
| CB 4 x 4 | +0.622 | -31.7 |

A stronger MSHP ends the up current sooner and a stronger MSHN ends the down current sooner, so the two move the result in opposite directions by 10 to 12 ps per doubling. CB is the fine trim, worth about 12 ps per 10 fF. The null lies near CB 1.8 x 1.8, and we kept 2 x 2 (about 10 fF).

## Corners

The same sizes give the following zero-charge skews (deck `tran_<corner>.sp`, CODE 16).

| OUT (V) | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| 0.75 | -6.6 | -14.0 | +4.1 |
| 0.95 | -2.2 | -8.4 | +8.6 |
| 1.15 | +2.3 | +1.0 | +13.1 |

The down path has one more inverter than the up path, so the edge balance drifts with corner. Its sign flips between ss and ff.

## Device mismatch

Ten mismatch samples per corner were run with the kit's `_mm` model sections (deck `mc.sp`, seeds 1 to 10, OUT at 0.95 V, CODE 16). That deck steps the skew by 20 ps per cycle within one transient, because `alterparam` with `reset` draws a new sample on every run. The zero-charge skew stayed within -10.0 to +7.1 ps at tt, -25.0 to +5.0 ps at ss and -11.8 to +16.7 ps at ff.

## Later change

The sizes and corner figures above belong to the pump whose down path had one more inverter than its up path. The buffers were redrawn with three stages on each side, MSHP and MSHN kept their widths and CB became 1.5 x 1.5. The note "Pump source-node edges" gives the new figures. The `alterparam` remark above holds only for decks without `.option seed`: under `signoff`, which sets the seed, `reset` keeps the sample.
