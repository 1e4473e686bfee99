# Slow pump enable

EN used to switch off the pump's reference: it opened the DAC's 10 uA input, grounded vdac and vbn, and lifted vbp to VDD. At every enable the bias nodes restarted from the rails through their 3.4 pF bypass devices, so the pump needed 150 to 180 ns to deliver its current, and the up current came about 70 ns before the down current.

Now the bias runs whenever the bias block does, and EN gates only the switches. It enters the NAND in each buffer, so EN low holds upd high and dnd low. Node a then sits at ground and node b at VDD, and both sources are off. The enable switch MIBE and the devices MOFFD, MOFFN, MOFFP, MENP and MENN are gone.

## Runs

Deck `en.sp` holds UP (or DN) high, OUT at 0.95 V, code 18, and steps EN. The time is from the EN edge until the output current reaches 95 % of its settled value.

| Corner | up (ns) | down (ns) |
|---|---|---|
| tt | 0.15 | 0.10 |
| ss | 0.23 | 0.16 |
| ff | 0.12 | 0.07 |
| ss, pump before this change | 188 | 254 |
