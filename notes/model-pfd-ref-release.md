# Model: the pfd's ref-side release moved the helper's first comparison by a divided period

**What failed.** With the loop model's pfd releasing its ref-side divide-by-4 at fb / 4's first
divided edge (src/model/loop.hpp, E5, pfd_ref_release = 1, the model's default), four of the model's
older tests failed (tests/model/test_model.cpp on the test parameters, model): "retime: the pfd
compares ref 300 ps ahead of fb" read a separation of -6300 ps instead of -300 ps, the fb-first case
-7700 ps, and the frequency ramp through the pfd read dec_dn on 66.7 % of the fast half (at least
90 % asked).

**Cause.** Under that rule fb / 4's first edge starts no comparison: it only releases the ref side,
and the first comparison is ref / 4's first edge after it (the pfd_first_edge-th reference edge)
against fb / 4's second edge, one divided period (8 ns) later. So at equal frequencies the first
comparison reads the reference ahead by 8 ns less the reference edge's lag d after fb / 4's first
edge: 7.7 ns with d = 0.3 ns and pfd_first_edge = 1 (tests/model/test_lockcount.cpp, "pfd (E5)",
model: -7700.0 ps with the release, +300.0 ps without). With pfd_first_edge = 3 (the corner files)
d lies between 4 and 6 ns, and the reference leads by 2 to 4 ns. fllcp, if enabled (fcp_en = 1),
pumps up over most of that first comparison whatever the frequency error's sign.

**Fix.** The older tests were written for the pfd whose dividers leave reset together: their
parameter text now states pfd_ref_release = 0, and they pass again (61 of 61). The release rule is
a named option of the model's parameter file (pfd_ref_release, 0 or 1), to be set to the rule that
circuits/pfd.spice states once its run gives it; until then the model takes the rule above. The
control logic decides its band search on fcount's counts, not on the pfd's decisions, so the first
comparison's sign matters only to fllcp's pull-in.

**Later.** circuits/pfd.spice now states its rule ("First comparison"), and the model's
pfd_ref_release = 1 follows it in place of the rule above (src/model/loop.hpp, E5): the ref-side
divider counts the reference edges later than fb's first rising edge + pfd_release_delay (t_rel,
a required entry with that rule: 1.50 / 1.71 / 1.36 ns at typ / slow / fast, placeholders in the
corner files from the pfd's header until they are regenerated), and the first comparison pairs
fb's 3rd edge with the 2nd counted reference edge. tests/model/test_lockcount.cpp ("pfd (E5)")
reads +0.3, +2.3 and -0.3 ns for known edge layouts and both sides of the release boundary.
