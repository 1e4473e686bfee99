# Pump output leakage and current match over the codes

With the pump's switches off, node a sits at ground and the up source's channel sees vctrl on its other side. The first pump used pfet_01v8_lvt sources, whose gate (vbp) sat only about 0.2 V below vctrl at the top of the window at ff, 125 C and 1.71 V. The channel then conducted in reverse from vctrl into node a, and the pump sank 55 nA at 1.15 V and code 16. The same current flows between pump pulses in normal operation and while the reference watchdog holds the pump off.

The reverse current grows as vctrl comes within one source overdrive of VDD, so only a smaller overdrive, a lower vctrl or a device with a steeper off-state helps. We moved MPS and its copies MPD and MPR to pfet_01v8. The current sources keep L 1, with MPS at W 5.1 against W 5 for MPD, which centres the up/down match near 0.95 V.

## Runs

Deck `cur.sp` (DC, OUT held by a source, bias block included, code 16) gave the current into the pump output with both switches off:

| Corner | 0.75 V (nA) | 1.15 V (nA) |
|---|---|---|
| tt | 0.0003 | -0.001 |
| ss | -0.003 | -0.16 |
| ss, -40 C, 1.71 V | 0.0002 | -0.001 |
| ff, 125 C, 1.71 V | -0.003 | -0.36 |

Before the bias rework, with about 1.5 times the present pump current, the regular-Vt source still sank 12.6 nA at ff, 125 C, 1.71 V and 1.15 V. The current grows quickly with the overdrive, so this figure should be taken again whenever the pump's unit current changes.

A vctrl held on C1 (40 pF) for the 10 us that the watchdog may hold it droops by 0.09 mV at 0.36 nA, and by 3.2 mV at 12.6 nA. Even 3.2 mV moves the ring by about 10 MHz at the ff gain of 3 GHz/V. Recovery restarts the calibration, and the preset sets vctrl again, so the hold only has to keep the ring running inside its band while the divider-domain watchdog counts. A droop of tens of millivolts would still do that.

The up/down mismatch, (up - down) over their mean, from the same deck at codes 4, 6, 10, 16, 18, 24 and 31 (code 18 is the tt code, and code 10 at 0.75 V is missing from the deck's print):

| Corner | codes 6 to 31, 0.75 V | 0.95 V | 1.15 V |
|---|---|---|---|
| tt | +0.3 to +2.2 % | -2.2 to +0.4 % | -4.7 to -1.6 % |
| ss | -0.1 to +1.9 % | -2.4 to 0.0 % | -4.8 to -2.1 % |
| ff | +0.6 to +2.5 % | -2.1 to +0.6 % | -4.7 to -1.3 % |
| ss, -40 C, 1.71 V | +0.6 to +2.4 % | -2.3 to +0.4 % | -5.2 to -1.8 % |
| ff, 125 C, 1.71 V | +0.1 to +2.1 % | -2.2 to +0.2 % | -4.5 to -2.1 % |

Most of the spread is the output conductance across the window. The codes add about 2.5 %, because the down diode's drain follows its gate voltage while the output sits at vctrl. Code 4 reaches -6.2 % at 1.15 V (ss, -40 C).
