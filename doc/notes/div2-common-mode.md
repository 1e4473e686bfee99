# div2: halves running in step

The balanced divider has two TSPC halves that must run in antiphase (d against db). In the first version the only link between them was a weak cross-coupled keeper on d and db, and the frequency sweep on `work/div/tb_div2.sp` at tt showed the keeper holding the divider to 2 GHz (3.6 GHz without it). Without the keeper, the clock-load run `work/div/tb_load.sp` at tt (2 GHz) showed d and db moving together: each half divided on its own, and the clock load differed by 20% between alternate edges, which is the imbalance the design is meant to remove.

We now regenerate y/yb with a cross-coupled PMOS pair on a shared evaluation tail, and add one weak NMOS (MNS, W 0.42 L 0.5) that pulls db low whenever d and db are both high. A common-mode start is then broken within a few cycles, and the keeper on d/db is gone. In the power-up run `work/div/tb_start.sp` (supply ramped from 0 V, clock at 0.3, 1.6 and 2.5 GHz) d + db stays near VDD after 20 ns at tt, ss and ff. In `tb_load.sp` at tt the charge per rising edge is now equal on alternate cycles to within 0.1%.
