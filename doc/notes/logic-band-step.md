# Band output stepped during the count

In the first sequencer the band output was decremented on every cycle of a band count instead of
once at its end, because the output logic tested only the present step and not the step being
entered. Every count after band 7 therefore ran across several bands, and at tt N = 20 the logic
chose band 3 with code 15 where the emulated calibration chose band 2 with code 12 (logic bench,
case `startup_tt_n20`, RTL). The same case showed the bias step one cycle short, because the
reset value of the step timer did not count the edge on which `pd` falls.

The band now changes only on the edge that leaves a count for the next settle, and the timer
leaves reset one count higher. The bench checks the length of every step at tt N = 20 (bias 64,
precharge 128, 128 a band, 320 for each gain step) and compares band, tap and code with the
emulation for every table and N.
