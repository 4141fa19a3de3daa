# The logic's flow: the detailed router is three quarters of its cost

**What was found.** The first whole run of the flow (flow/run.sh by hand, build/flow-try1, the
flow settings of commit 09a783f; its per-corner read-back was then run by hand) finished clean (0
routing and 0 antenna violations, every slack positive) in 1469 CPU seconds (user 1436 + sys 33,
/usr/bin/time around the script; 1190 s of wall time on a machine loaded about 2 to 1). The steps'
own CPU times (their logs): detailed routing 1156 s, global routing 137 s, the finish report 19 s,
clock tree 21 s, placement about 45 s, synthesis 14 s. The detailed router needed five passes:
922, 499, 386, 9 and 0 violations, most of them on Metal2 (after the first pass: 312 spacing, 361
short and 165 recheck violations on Metal2 of 922), each of the first three passes 4.6 to 5.8 CPU
minutes; its pin access alone took 113 CPU seconds in global routing and again in detailed routing.

**Tried.** A lower placement density (PLACE_DENSITY 0.45 in place of 0.60 on the make command
line, build/flow-try2, stopped after two router passes): 1067 and 590 violations after the
first two passes, at 4.7 CPU minutes each. Spreading the cells did not ease Metal2, so 0.60 stays.

**Where it stands.** The tracks on the cells' grid and the 0.3 layer adjustment (`signoff help
closing`) are in; no setting tried here cut the router's passes further. About 25 CPU minutes
is what the bench costs in CI (its time-out is 60 minutes of wall time).
