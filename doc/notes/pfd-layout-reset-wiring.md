# PFD reset overlap after extraction

The reset overlap of the drawn PFD grows with the wiring on the nodes of its reset loop. The first layout had its columns 1.6 um apart, a 2.4 um channel between the rows, 0.29 um metal1 tracks and metal1 on every source and drain strip that the generator draws. It carried 29.0 fF of wiring and passed DRC and LVS, but it raised the overlap by about a third over the schematic and left only 33 ps of margin at ss.

Each node of the loop is driven by a small device (the NOR's series pull-ups, the W 1.5 discharge devices, the W 1.25 clear devices), so every femtofarad there costs about 10 ps at tt. We removed each net's wiring capacitance in turn from the extracted netlist of the first layout (tt, pfd_reset deck):

| Wiring removed | Overlap (ps) |
|---|---|
| none | 172.3 |
| rst | 143.8 |
| upb and dnb | 146.4 |
| xu and xd | 154.6 |
| rn | 169.7 |
| UP and DN | 172.2 |
| all | 122.1 |

The second layout moved the columns to 1.4 um and shortened the channel to 2.0 um (tracks 0.4 um apart and 0.23 um wide). Only strips that a metal1 wire reaches keep the generator's metal1, and the precharge drain and MPR2's drain get a single contact at the strip's end. The wiring fell to 24.6 fF (rst from 2.69 to 2.10 fF, upb from 2.99 to 2.77 fF, xu from 2.03 to 1.60 fF) and the area from 160.4 to 138.5 um2.

## Runs

The comparison of the two layouts keeps the pump on its schematic, so that only the PFD's wiring differs. The schematic figures come from `signoff sim signoff/pfdcp.toml pfd_reset --schematic` at each corner. For the layouts, the same generated decks were run in ngspice under the sign-off start-up file with the PFD's subcircuit replaced by `build/extracted/pfd.spice` (from `signoff extract signoff/pfdcp.toml pfd`), because `signoff sim` needs a layout of every cell and the pump had none yet.

| Corner | Schematic, no wire loads (ps) | First layout (ps) | Second layout (ps) |
|---|---|---|---|
| tt | 130.2 | 172.3 | 164.5 |
| ss, 125 C, 1.71 V | 164.2 | 217.1 | 207.9 |
| ff, -40 C, 1.89 V | 108.5 | 142.5 | 136.0 |

At ss and -40 C, where the earlier pump bench gave 214 ps with the schematic's estimated wire loads, the second layout gives 222 ps and the schematic without wire loads 171 ps.

Once the pump was drawn, `signoff sim signoff/pfdcp.toml pfd_reset --corner CORNER` ran on both extracted cells and gave 150.0 ps at tt, 190.9 ps at ss and 128.3 ps at ff. These are lower than the comparison above because the pump is not the same one. Its schematic and its drawing were still changing at the time. 