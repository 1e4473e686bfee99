# UP and DN edges of the PFD

With REF and FB arriving together, the drawn PFD loaded by the pump raised UP 8.6 ps before DN and
dropped it 8.2 ps after DN at tt (-10.5 / +7.1 ps at ss, -7.1 / +7.4 ps at ff), so UP was 10 to
18 ps wider than DN. The static phase error budget gives the PFD 5 ps, and the pump's edge trims
had been centred on this difference, so neither cell could be judged alone (review finding
RV-22). There were two causes, and both are fixed.

## Causes

The larger one is the pump's inputs. UP drives the gates of the up NAND, while DN drives the
always-on transmission gate that stands in for an inverter in the down path, and through it the
down NAND. Ramping each input from 0 to 1.8 V with the other held low, DN takes 13.6 fF of charge
against 6.8 fF for UP on the pump's schematic, and 21.2 fF against 8.8 fF on its extraction. The
PFD's single output inverter (W 4 / 2) was slowed by that difference, DN most on its rising edge.

The smaller one is the reset NOR. Its pull-up was one series stack with upb on the top device and
dnb on the bottom one, whose drain is rst. dnb therefore saw the Miller charge of rst and upb did
not, and the two bar nodes were loaded differently. With both PFD outputs given the same load (a
second pump with UP and DN crossed), the old schematic gave +1.9 ps on the rising edges and +3.8 ps
on the falling edges at tt. Swapping the stack order flipped both signs exactly.

## Fix

The NOR pull-up is now two stacks of W 1.5 in opposite order (MPR1 and MPR2 from upb to dnb, MPR3
and MPR4 from dnb to upb), so each bar node drives one top and one bottom device. The drive and the
gate load equal those of the old W 3 stack. With the crossed pumps the two halves then agree to
within 0.01 ps.

The PFD can't equalise the pump's inputs while its two halves stay mirror images, so each output
now goes through three inverters (W 3 / 1.5, 6 / 3, 12 / 6) instead of one. The last stage is
strong enough that 12 fF more on DN moves its edges by about 2 ps. The first stage is smaller than
the old output inverter, which takes load off the reset loop and keeps the overlap close to its old
value. The chain adds about 80 ps from REF and FB to UP and DN at tt, the same on both sides.

In the layout each half holds its own stack's top device and the other stack's bottom device, both
driven by its bar node. The stack nodes ru and rd cross the centre above the PMOS row on the same
track, ru in metal1 and rd in li1, so they are the only nets that are not mirror images (1.43 and
1.38 fF). The wider stages are drawn as single-finger devices side by side, because the kit's
generator staggers the gate contacts of short multi-finger devices to both sides of the row. The
cell grew from 14.2 to 25.6 um wide, and its tap contacts had to be drawn 0.2 um inside the tap
diffusion, because over the longer strip Magic's contact array left less than the 0.12 um of
licon.7 at the ends.

## Runs

The figures below are from `signoff sim signoff/pfdcp.toml pfd_reset --corner C` with PFD and pump
extracted (capacitance only), before the change at `c6d168e` and after it at `d087843`. Rise and
fall are UP minus DN at half swing. The row pfd_edges holds the larger magnitude of the two to
5 ps.

| Corner | Rise before (ps) | Fall before (ps) | Overlap before (ps) | Rise after (ps) | Fall after (ps) | Overlap after (ps) |
|---|---|---|---|---|---|---|
| tt | -8.6 | 8.17 | 154.5 | -1.85 | -0.51 | 160.0 |
| ss | -10.5 | 7.1 | 195.9 | -2.32 | -1.2 | 197.1 |
| ff | -7.1 | 7.43 | 128.3 | -1.51 | -0.34 | 135.0 |
| ss, -40 C | | | | -2.44 | -0.62 | 223.7 |

`signoff run signoff/pfdcp.toml` at `d087843` gave the same tt, ss and ff figures and signed off
with PASS. The drawn PFD has no DRC violation, LVS matches its 28 devices and 6 ports, and it
carries 53.4 fF of wiring on 249.6 um2 (25.6 x 9.75 um), against 24.6 fF and 138 um2 before.

The overlap was the width of DN before, because UP started earlier and ended later. At tt the old
pulses were 155 ps (DN) and 171 ps (UP) wide, and both are now 161 to 162 ps wide. At no corner is
a pulse shorter than the old DN pulse, so the pump's turn-on is covered as before.

The pump's zero-charge skew moved with the PFD, because its trims had absorbed the old edge
difference. The pump bench (`signoff sim signoff/pll.toml pump --corner C --samples 0`, PFD and
pump extracted) gives at 0.75, 0.95 and 1.15 V:

| Corner | Before, `c6d168e` (ps) | After, `d087843` (ps) |
|---|---|---|
| tt | -5.97 / -4.01 / -2.03 | 8.18 / 10.33 / 12.46 |
| ss | -13.20 / -11.15 / -8.05 | 2.92 / 5.12 / 8.46 |
| ff | 3.57 / 5.48 / 7.35 | 15.31 / 17.36 / 19.44 |

Every corner moved by 12 to 16 ps the same way, and the spread over the corners fell from 16.6 to
12.2 ps at 0.95 V. The pump needs its up path re-centred, and its middle up inverter is the trim
for that. In a copy of the extracted pump netlist with MUBP widened from 1.85 to 2.2 um (not
drawn), the same bench gave -2.62 / -0.42 / 1.91 ps at tt, -9.49 / -7.12 / -3.59 ps at ss and
5.55 / 7.73 / 9.89 ps at ff.
