# Co-simulation image lost in a folder with capitals

`make lock-cosim CORNER=tt` in fresh clones under `/work/rel/relA` (commit c89f14d) and
`/work/rel/relE` settled as the loop bench does (-0.67 ps, lock after 4.50 us, 256 FB edges in
each of five windows), but the RTL lock detector never raised lock and the bench failed. The log's
first line shows why: ngspice lowercases the path in a d_cosim model's `sim_args`, so it looked for
`/work/rel/rela/.../lock_top.vvp`, found nothing, and ran with a co-simulator of no inputs and no
outputs, after a warning only. `make watchdog-cosim` under `/work/rel/relD` lost its RTL the same
way, so the pump enable never reached the core and that run reported that the pump was not enabled
before the reference stopped. CI's clone sits in a lowercase folder, where neither shows.

While this was traced, the bridge's input was first blamed: it took the logic's FB copy as
`xfb.fbl`, a node inside the FB stage. ngspice does connect such a dotted name to the subcircuit's
node (a 1 Mohm load on `x1.mid` of a divider moves it, in a five-line deck), so that was not the
fault. The FB stage now brings FBL out as a port all the same, and the bridge takes the top-level
node `fbl`.

Fix: the co-simulation benches name the image by its file name alone and start ngspice in the run
folder (`loop_simulate_here`); a name with capitals fails the bench. A unit test runs a d_cosim
inverter from a folder with capitals and checks its output.
