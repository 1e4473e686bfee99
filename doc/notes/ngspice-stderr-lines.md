# A figure line cut by ngspice's stderr

`make model CORNER=tt` in a fresh clone under `/work/rel/relI` (commit ca219d8) stopped at the
pump current run at 125 C: the log held `up_c9_v2 =Note: Starting dynamic gmin stepping`, and the
value followed on a later line. ngspice wrote stdout and stderr into one file; stdout is buffered
and stderr is not, so a note on stderr lands wherever a buffer of stdout ends, and that depends on
the length of everything printed before it, paths included. The same deck had passed in other
folders. The temperature check of the block decks already counted only whole lines for that
reason.

Fix: every ngspice run writes stderr to a file of its own beside the log (`NAME.err`). Figures are
read from the log alone, and an error line in either file fails the bench. A unit test checks both.
