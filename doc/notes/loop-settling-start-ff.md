# Settling run at ff slips a cycle after closing

## What went wrong

After the counter's keeper mend the divider's latency at ff fell, and in the clean-clone run at
`3d1d884` the settling run at ff slipped a cycle after closing. Its figures still locked (6.18 ps
after 3.94 us), but `model_agreement` read 994% at ff, against 38% in the run before.

## Cause

The settling deck places the first reference edge `phase0` (1 ns) ahead of the first feedback
edge, and when that time falls below 0.1 ns it moves the reference a whole period later. The
first feedback edge at ff now comes at 0.99 ns (half an output period, the 0.44 ns latency and the
bridge), so the reference's first edge came at 19.99 ns, after it. The PFD then pairs every
feedback edge with the reference edge that follows it, and reads the 1 ns late feedback as 19 ns
early. The skew of the feedback edges after closing ran 1.0, 7.0, -8.3, -4.8, -2.0 ns: DN slowed the
oscillator until it slipped a cycle, and only then did the loop settle. The deck's own comment
names this hazard. The loop bench's transistor runs start from a cleared PFD and are not affected.

## Fix

When the reference must move a period, the deck now adds one reference pulse at 50 ps, before the
first feedback edge, so that the PFD pairs each reference edge with the feedback edge after it, as
intended. The pulse source sits in series with the periodic one and is zero when nothing moved. In
a copy of that run's deck with the extra pulse (ff, stopped 880 ns after closing) the feedback
edges after closing ran 1.02, 1.25, 1.52, 1.69, 1.72 ns late and then fell steadily, with no slip.
