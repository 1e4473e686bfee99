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

The block decks met the same hazard once they took their waves file through a control-language
variable: ngspice lowercases the value of `set` too, and `make model CORNER=tt` in a fresh clone
under `/work/rel/relI` stopped after its first ring run with no waves file. The top file of a block
deck now changes into the run folder with `cd` and names the waves file alone, and the ring-table
test runs in a folder with capitals.
