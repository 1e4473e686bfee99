# Lock co-simulation fed from a node that did not exist

Once divcnt gave the logic its own FB copy, the lock co-simulation's bridge was pointed at the
copy inside the FB stage as `xfb.fbl`. In a top-level element ngspice takes a dotted name as a new
node of that name, not as the subcircuit's node, so the RTL's FB input hung on an unconnected node
and saw no edge at all. `make lock-cosim CORNER=tt` at commit c89f14d (fresh clone, 23:26 UTC)
settled as the loop bench does (-0.67 ps, lock after 4.50 us, 256 FB edges in each of its five
windows), while the RTL lock detector never raised lock, and the bench failed.

Fix: the FB stage brings FBL out as a port, the settling and pump decks connect it, and the
bridge takes the top-level node `fbl`. A unit test checks that every RTL input of the
co-simulation deck is a node that a top-level element drives.
