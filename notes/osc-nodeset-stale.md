# Oscillator deck: the fast corner's .nodeset went stale with the redrawn sampler

- What: in the clean-clone CI run of commit 72cbd79 the bench osc cost 2842.5 CPU-s at fast
  against 360.3 / 393.1 s at typ / slow, and the bench model's band tables' first phase 2534 s
  against 333 / 375 s; together about 4400 CPU-s more at fast than the run of commit de78cad's
  figures there would give (README, What the sign-off costs). Every figure of both benches held.
- Cause: the fast corner's operating point in benches/osc.sp starts from a .nodeset block that
  scripts/osc-nodeset generated from two operating-point runs of the former deck. It names nodes of
  the former drawn sampler's extraction (xsspd.net_49_51_20_38 and others, Magic's names), which
  the redrawn sampler does not have; ngspice warns "Nodeset on non-existent node" and ignores them
  (each deck's osc.err), and every point's operating point falls back to dynamic gmin, true gmin
  and source stepping (12 times in a stream at fast, its osc.err); the block's other values hold
  the sampler's nodes at the former vcm (0.85 V, now 1.04 V at fast). Which of the two makes the
  direct iteration fail was not tried.
- Fix, not made in this run: generate the block again (benches/vco/osc_dev.sh with
  benches/vco/osc_op.ctl at typ and fast, then scripts/osc-nodeset, as its docstring says) whenever
  the sampler is redrawn, and check the oscpt lines unchanged; the next CI run then records the cost.
