# The logic's flow: the detailed router's Metal2 violations and its cost

**What was found.** The first whole run of the flow (flow/run.sh by hand, build/flow-try1 of the
h-flow worktree, the flow settings of commit 09a783f) finished clean (0 routing and 0 antenna
violations, every slack positive) in 1469 CPU seconds (user 1436 + sys 33, /usr/bin/time around
the script). Run F1 (signoff sim, e5d35b7) cost 1485 CPU s and run F2 (make flow, c202055) 1373.
The steps' own CPU times (their logs, F1): detailed routing 1194 s (1075 s of it the router's five
passes, 922, 499, 386, 9 and 0 violations), global routing 129 s, clock tree 21 s, placement
about 45 s, synthesis 14 s. Pin access alone takes about 110 CPU s, once in global routing and
again in detailed routing.

**Cause.** Not the tracks and not congestion:
- The tracks (flow/make_tracks.tcl) are on the cells' grid: the floorplan snaps the core's origin
  to the site and the row (17.76 = 37 x 0.48 in x, 18.90 = 5 rows of 3.78 = 45 x 0.42 in y, in
  6_final.def of F1), the tracks start at 0.48 and 0.42 from the die's origin, and 270 of the 278
  signal pins of the LEF's cells hold a Via1 centred on a 0.48 column (a script over
  sg13g2_stdcell.lef; the 8 others are in and4_1, dlhrq_1, dllr_1 and sdfbbp_1). The
  platform's own make_tracks.tcl has 0.48 x 0.48 on Metal1 and Metal3, 0.42 on Metal2 and Metal4
  and 3.48 in x on Metal5: off the grid, as `signoff help closing` says.
- Global routing of F1 used 26 % of Metal2 and 21 % of Metal3, with no overflow; Metal4 2.5 %,
  Metal5 1 %.
- The violations are Metal2's: after the first pass 312 spacing, 361 short and 165 recheck on
  Metal2 of 922. Run D1 (build/diag1: F1's 5_1_grt.odb, `detailed_route -droute_end_iter 1` by
  hand, 826 CPU s) wrote the report after the second pass: 499 violations, 490 of them on Metal2
  (266 spacing, 233 short), between a pin's Via1 stub and another net's vertical wire on the
  same or the next 0.48 column (e.g. nets _1788_ and _1890_ shorted on Metal2 beside pin A2, net _1890_, of an a21oi_1), in the
  placed rows.
Every Metal1 pin is reached by a Via1 up to Metal2 (the router found no planar access point), so
over each row many of Metal2's vertical tracks are taken by the pins' own stubs; the global
router does not count them and, with the same 30 % adjustment on every layer, left nearly all
the vertical wiring on Metal2 (32.6 mm against 3.6 mm on Metal4), where it crosses the stubs.

**Change 1, kept: 80 % layer adjustment on Metal2** (flow/fastroute.tcl; 30 % stays on Metal3 to
Metal5). A global route alone on F1's 4_cts.odb (build/diag1/grt.tcl, seconds): Metal2 demand
4329 -> 1671, Metal4 358 -> 2833, no overflow (0.7 gave 2758 and 1804). Run A (flow/run.sh with
this change alone, build/flow-a, commit 220fb1c plus flow/fastroute.tcl of 0071062): the
router's passes 349, 142, 93, 1, 0 violations (first pass: Metal2 111 spacing, 46 short, 73
recheck), 474 CPU s for the passes and 616 s for the step; the whole script 964 CPU s (user 919 +
sys 45), 695 s of wall time. Figures, all met: setup slow 1.8022, hold slow 0.2948, setup fast
3.6150, hold fast 0.1226 ns, violations 0. The RTL changed between F2 and run A (the
behaviour-preserving refactors d41de73, 359d759: synthesis gives 2,097 cells in place of 2,197),
so run B0 is the comparison: flow/run.sh with the flow files of 220fb1c (Metal2 at 0.3, fillers
after routing) on the same RTL (a copy in build/base0, run folder build/base0/build/flow): router
passes 829, 483, 350, 6, 0 violations (first pass: Metal2 252 spacing, 321 short, 146 recheck),
891 CPU s for the passes and 1009 s for the step; the whole script 1338 CPU s (user 1297 + sys
42), 797 s of wall time; setup slow 1.6617, hold slow 0.2947, setup fast 3.5853, hold fast
0.1244 ns, violations 0. The change: 1338 -> 964 CPU s for the bench, 891 -> 474 for the router's
passes, every figure met (setup slow 1.66 -> 1.80, the others within 10 ps).

**Change 2, kept: fillers before detailed routing** (flow/pre_route_fill.tcl as the stock flow's
PRE_DETAIL_ROUTE_TCL hook; no stock file edited): filler_placement with FILL_CELLS, then
global_connect for their supply pins and check_placement; the router then routes and checks with
the fillers in place, so 5_route_drc.rpt covers them, and the stock fill step after routing
finds no gap (it placed 0). Run F3 (`signoff sim signoff/sspll.toml flow -j 1 --out
build/flow-final`, commit 0071062, both changes): 13,734 fillers placed before the router; its
passes 349, 141, 98, 1, 1, 0 violations, 612 CPU s (pin access 164 s in place of 127: the fillers
are instances to it too), the step 740 s; the whole bench 1095 CPU s (user 1044 + sys 50), 673 s
of wall time; setup slow 1.7706, hold slow 0.2948, setup fast 3.6136, hold fast 0.1233 ns,
violations 0 (the router's report, fillers included, and the antenna check). The fillers before
routing cost about 130 CPU s (964 -> 1095) for a DRC report that covers the finished rows.

**Where it stands.** 1338 -> 1095 CPU s on the same RTL (-18 %), with the stronger report. The
rest: the router's passes about 610 s, pin access twice (global routing about 110 s, detailed
routing 164 s), the other steps about 150 s. Not tried for lack of time: a Metal2 adjustment
above 0.8, and cell padding.

**Tried before.** A lower placement density (PLACE_DENSITY 0.45 in place of 0.60, build/flow-try2,
stopped after two router passes): 1067 and 590 violations after the first two passes, at 4.7 CPU
minutes each. Spreading the cells leaves the pins' stubs where they were, so it could not help.
