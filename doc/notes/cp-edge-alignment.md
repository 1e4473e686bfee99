# Pump source-node edges

The first pump drove node a from UP through two inverters and node b from DN through three, so b switched 24 to 46 ps after a at every corner. The balance was then made by trimming charge at tt, and it drifted with the corner. A plain count of inverters cannot fix this. Both PFD outputs rise when their phase leads, but a must rise while b must fall, so from the same edge the two paths always differ by one inversion.

Both paths now have three stages, and the first stage of the down path is an always-on transmission gate that stands in for an inverter:

| Path | Stage 1 | Stage 2 | Stage 3 | Switches |
|---|---|---|---|---|
| up | NAND with EN (u1) | inverter (u2) | inverter (upd) | MSWP, MSHP on node a |
| down | transmission gate (d0) | NAND with EN (d1) | inverter (dnd) | MSWN, MSHN on node b |

The gate comes first on purpose. Counting the device that carries each edge, a turn-on edge then passes two nfet and two pfet transitions on both sides (the gate passes DN's rise through its pfet), and so does a turn-off edge. Process and temperature therefore move both paths alike. We first tried the gate between the NAND and the inverter. There the down turn-on edge passed three nfet transitions and the up edge two, and the zero-charge skew at 0.95 V spread by about 23 ps over tt, ss, ff and the two crossings (single-edge deck `edge2.sp`), against about 16 ps with the gate first. The two NANDs are the same size, the gate loads DN with one NAND input as the up NAND loads UP, and EN gates both NANDs, so no extra stage sits in either path. The middle up inverter (W 1.85/1.1) and CB (1.6 x 1.6) were then trimmed together to centre the crossings and the charge over the five corners. MSHP and MSHN kept their widths.

## Runs

The figures come from the pump bench's run without mismatch on the schematic (`signoff sim -j 1 signoff/pll.toml pump --corner C`, code 18; ss at -40 C and ff at 125 C and 1.71 V with `--at`). The a-to-b figures are the differences of the 50 % points of a and b at zero skew, positive when b is later.

| Corner | a to b, turn-on (ps) | a to b, turn-off (ps) | zero-charge skew at 0.75 / 0.95 / 1.15 V (ps) |
|---|---|---|---|
| tt | 3.1 | 3.2 | -2.8 / -0.7 / 1.4 |
| ss | 7.3 | 7.3 | -8.9 / -6.5 / -3.8 |
| ff | -4.1 | 3.6 | 5.8 / 7.7 / 9.6 |
| ss, -40 C, 1.71 V | 11.5 | 3.8 | -10.1 / -6.5 / -2.8 |
| ff, 125 C, 1.71 V | -0.7 | 4.5 | -2.0 / -0.2 / 2.2 |

The same runs drew ten mismatch samples at each of tt, ss and ff. The worst zero-charge skew of a sample was 12.1 ps at tt, 20.3 ps at ss and 17.8 ps at ff, against the specification's 80 ps. The old pump gave 24 to 46 ps between the crossings.

The largest remaining shift is at ff, where the zero-charge skew moves by about 8 ps between -40 C and 125 C. We think it comes from the sources themselves. The pfet source only conducts once node a is within its overdrive of VDD, and the nfet source once node b is within its overdrive of ground, and temperature moves the two overdrives differently. Bringing the two overdrives closer (nfet sources at half width, or pfet sources at twice the width) took about 20 % off the spread in the single-edge deck, at the cost of a new centre, and we did not pursue it.
