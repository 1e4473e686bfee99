# Drawn pump charge

The cp_charge row holds the drawn pump's net charge a cycle under 0.5 fC, with UP and DN overlapping for 250 ps and the output held at 0.75, 0.95 and 1.15 V through the loop filter (code 16). On the schematic, with its 3.4 pF MOS bypass devices and estimated wire loads, the pump gave 0.175, 0.130 and 0.266 fC at tt, ss and ff. The first drawing, with a 30 x 30 MIM capacitor (about 1.8 pF) on each of vbp and vbn, gave 0.321, 0.280 and 0.407 fC on its extracted netlist. That met the row, but with under a fifth of the limit to spare at ff.

The worst level is 1.15 V at every corner. There the down current exceeds the up current by a few percent through the sources' output conductance (note "Pump output leakage and current match over the codes"), and the drawing shifts all three levels by about the same amount.

## Source node wiring

The extraction put about 10 fF of wiring on each source node, where the schematic had assumed 2 fF. The balance is sensitive to it. Deleting a's wiring capacitors from the first extracted netlist moved the worst charge at tt from 0.321 to 0.068 fC, and deleting b's moved it to 0.473 fC, or roughly 0.025 fC per fF on a and 0.018 fC per fF on b.

The first drawing was also not symmetric. The vbn bypass covered only the UP half of the core, and MPS sat nearly 4 um below the track that carries a while MNS sat right beside its own, so a carried 10.7 fF and b 8.6 fF. We centred the vbn bypass over the core so that both halves lie under it alike, moved CB below the core to the end of the b lane, and raised the pfet sources to the top of their row. Now a carries 10.2 fF and b 10.9 fF, of which about 1 fF is the lane and via stack that reach CB. The charge hardly moved (0.328 fC at tt).

## Bypass size

The bypass size moves the balance. The smaller the bypass, the more positive the net charge, which we take to mean that the kick from b on vbn cuts the down current during the pulse more than the kick from a on vbp cuts the up current. vbn also carries less wiring of its own (49 fF against 109 fF on vbp, as drawn). In the table, 30 x 30 is the centred drawing before the change and 20 x 20 is the drawing as it stands. The 25 x 25 and 15 x 15 rows are the 20 x 20 drawing's extracted netlist with both capacitors resized.

| Bypass, each | tt (fC) | ss (fC) | ff (fC) |
|---|---|---|---|
| 30 x 30, about 1.8 pF | 0.328 | 0.276 | 0.421 |
| 25 x 25, about 1.3 pF | 0.260 | 0.213 | 0.338 |
| 20 x 20, about 0.8 pF (drawn) | 0.208 | 0.173 | 0.262 |
| 15 x 15, about 0.45 pF | 0.104 | 0.092 | 0.119 |

We kept 20 x 20. A 15 x 15 bypass nets less charge still, but it is less than twice the gates and wiring it would hold (about 0.25 pF on vbp), so the balance would rest mostly on the kicks. On the schematic without wire loads, 20 x 20 gives 0.087, 0.062 and 0.138 fC.

The loop configuration now simulates the extracted pump in the pump, model and loop benches. There the zero-charge skew without mismatch is 5.97, 13.20 and 7.35 ps at tt, ss and ff (row `pump_balance`, against 2.67, 8.5 and 9.60 ps on the schematic with its wire loads), and the loop locks at every corner (`doc/runs/loop-bench.md`, extracted front end).

## Runs

Extracted figures come from `signoff sim signoff/pfdcp.toml cp_charge --corner C`, and schematic figures from the same command with `--schematic`. The wiring and resizing experiments edited copies of the run's `cells.spice` and reran its deck in ngspice under the sign-off start-up file. The drawing as it stands gave 0.208, 0.173 and 0.262 fC in a full `signoff run signoff/pfdcp.toml`.
