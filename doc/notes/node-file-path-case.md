# Node file lost in a folder with capitals

The loop runs hand their node voltages to the next run through a file that ngspice's `wrnodev`
writes in the run folder. ngspice lowercases the path that `wrnodev` is given, quoted or not,
while `wrdata` and `.include` keep theirs. In CI the clone sits in a lowercase folder, so nothing
showed. `make watchdog-cosim` in a fresh clone under `/work/rel/relA` ran its 164 s lead-in, then
stopped because `lead_in.ic` had gone to `/work/rel/rela/...`, which does not exist. `make lock`,
`make lock-whole` and `make lock-cosim` carry the same hazard.

Fix: the run's control block changes into the run folder with `cd`, whose path keeps its case,
and writes the node file by its own name there. A name with capitals fails the bench. A unit test
writes a node file in a folder with capitals.
