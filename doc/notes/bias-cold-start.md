# Bias dead state at ss, -40 C

The start-up of the bias cell senses the core through MS3 (gate on NB) against a weak pull-up on node X. While X is high, the kick device MS4 turns on and sinks current out of PB, which turns on the PMOS mirror and pushes current into the NB diode. Once the core runs, MS3 pulls X to a few millivolts and MS4 is off.

## Cause

In the earlier cell MS4 connected PB to NB instead of pulling PB to VSS. With MS4 on, the two core nodes are tied together, so the only current path is a PMOS diode (MP2) stacked on an NMOS diode (MN1). At ss, -40 C and 1.71 V these two gate-source drops need more than the supply, so the stack carries about 0.1 uA. At that current MS3 cannot overcome the pull-up, X stays at 1.36 V and MS4 stays on. This is a second stable state, not a slow start. The same netlist started from a nodeset near the proper operating point settles at 7.84 uA, so both states exist at that crossing.

| Run (scratch decks of the bias fix, ss, -40 C, 1.71 V) | IB_LDO | X |
|---|---|---|
| `op_ss_cold_old.sp`, DC operating point | 0.11 uA | 1.36 V |
| `ramp_ss_cold_old.sp`, 1 us VDD ramp, read at 20 us | 0.08 uA | 1.49 V |
| `op_ss_cold_ns_old.sp`, DC with nodeset near the proper point | 7.84 uA | 1.8 mV |

Every output was loaded with a diode PMOS (W 2 L 1) to VDD in these runs.

## Fix

The source of MS4 now goes to VSS. The kick current then flows through one PMOS diode only, which conducts well at every corner, and it raises NB through MP1 in the same direction as the core's positive feedback. At low current the core's loop gain is about four (the MN2 to MN1 ratio), so a small kick is enough and the core runs away to its proper point. The sense device, pull-up and power-down switches are unchanged.

With the fix the same decks give 7.84 uA from the DC point, from the 1 us ramp (`ramp_ss_cold.sp`) and from the old dead-state nodeset (`op_ss_cold_dead.sp`). A 100 us ramp and a DC sweep of VDD (`slow_ss_cold.sp`) reach 7 uA at VDD 1.57 V and end at 7.84 uA. At tt, 27 C and 1.8 V the DC point is 9.73 uA per output (`op_tt.sp`). MS4 is off in every settled state, so where its source goes does not move the output current.

## Corner matrix

The script `matrix.py` writes and runs one deck for every process (tt, ss, ff, sf, fs), temperature (-40, 27, 125 C) and supply (1.71, 1.89 V). Each run ramps VDD over 1 us, holds PD high from 10 to 13 us and releases it. A DC run with PD high gives the power-down current. Every one of the 30 schematic runs started up, and X settled below 4 mV. The table below gives the range over process and supply.

| Temperature | Settled IB | 90 % after ramp start | 90 % after PD falls | VDD current with PD high |
|---|---|---|---|---|
| -40 C | 6.95 to 8.24 uA | 0.92 us or less | 42 ns or less | 50 pA or less |
| 27 C | 8.92 to 10.59 uA | 0.93 us or less | 46 ns or less | 2.6 nA or less |
| 125 C | 11.48 to 13.82 uA | 0.94 us or less | 59 ns or less | 125 nA or less |

The ramp figure is dominated by the ramp itself, because the output follows VDD up. The current rises with temperature by about 65 % from -40 to 125 C, which is the beta multiplier's own temperature coefficient with res_high_po and is not changed by this fix. At -40 C every corner is below 9 uA. The power-down current at 125 C is leakage of the PD inverter PMOS MI1 (L 0.15).

The pump and preset outputs have since moved to a V/R reference in the same cell (note on the pump current over temperature). IB_LDO and IB_LS remain copies of this core, whose devices did not change, and the new reference takes its amplifier's tail from PB, so it starts whenever the core does. With the reference in place, the 1 us ramp at ss, -40 C, 1.71 V settles the pump current within 1% 0.51 us after the ramp ends (scratch transient, schematic).
