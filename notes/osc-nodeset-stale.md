# Oscillator deck: the fast corner's .nodeset went stale with the redrawn sampler

- What: in the clean-clone CI run of commit 72cbd79 the bench osc cost 2842.5 CPU-s at fast
  against 360.3 / 393.1 s at typ / slow, and the bench model's band tables' first phase 2534 s
  against 333 / 375 s; together about 4400 CPU-s more at fast than the run of commit de78cad's
  figures there would give (README, What the sign-off costs). Every figure of both benches held.
- Symptom (that run's folders, build/signoff/sspll/spec/osc/CORNER of its clone): at fast each
  stream's osc.err warns "Nodeset on non-existent node" for three nets of the former drawn
  sampler's extraction (xsspd.net_49_51_20_38, net_51_71_20_38, net_n2_8_n5_48; Magic's names),
  and all 12 points of a stream fail dynamic and true gmin stepping and converge by source
  stepping. At typ and slow: no such warning (their only .nodeset is the divider's, on ip, in, qp,
  qn, which exist), and every point takes dynamic gmin stepping, their designed path (noopiter).
  So the fast block alone was stale; typ and slow have no table of their own to regenerate.

## Fix (2026-12-22)

- The fast block of benches/osc.sp was generated again as scripts/osc-nodeset's docstring says:
  `benches/vco/osc_dev.sh benches/vco/osc_op.ctl typ|fast RUN NETDECK`, then
  `scripts/osc-nodeset build/x/he/op-typ/run.log build/x/he/op-fast/run.log`. 358 nodes now
  (346 before): the three former nets are replaced by today's xsspd.net_55_63_21_38,
  net_68_69_21_38 and net_n2_8_0_52, and the table gains xsspd.gtp/gtn, xld.xfe.gtp/gtn (the
  sampling-edge drivers) and xpul.dl0..dl7 (the pulser's gate-delay chain), all nodes of today
  that the former table lacked. The sampler's nodes moved with its vcm (xsspd.vcm 0.8895 ->
  1.0409 V, the lock detector's front end 0.887 -> 1.034 V); of the other nodes (the typ
  point's values) only trkb and pls moved, by 23 nV and 0.3 nV.
- Sampler: build/extracted/sspd.spice, the same lines as the sspd subcircuit of the CI run's
  cells.spice (diff empty), and neither circuits/sspd.spice nor the layout changed since commit
  72cbd79 but in comments; no new extraction was run.
- Trap: osc_dev.sh does not work on today's deck as it stands. The deck's two relative includes
  (`.include ../circuits/lockdet.spice`, `../benches/views.spice`) do not resolve from the run
  folder ("Could not find include file"), so NETDECK was a copy, build/x/he/osc-noblock.sp: the
  fast block left out (as the docstring has the block made from the deck without it), the lockdet
  include dropped (osc_dev.sh already puts every circuits/*.spice in) and views.spice included by
  its absolute path. osc_dev.sh itself was not changed.
- scripts/osc-nodeset needed no change.

## Checks

- Operating points alone, fast, osc_op.ctl's 6 points (codes 0, 7, 15 at 0.25 and 0.95 V), one
  ngspice each:
  - source-stepped (noopiter, no block; build/x/he/op-fast): 42.0 CPU-s; every point fails
    dynamic and true gmin stepping and converges by source stepping;
  - the new block with the direct iteration (noopiter=0 as the bench's control block sets it;
    build/x/he/opd-fast, control file build/x/he/op-direct.ctl): 5.2 CPU-s, no gmin or source
    stepping, no warning; every node within 0.5 mV of the source-stepped solution (largest on
    the sampler's device-internal nodes xsspd.x8.1, x67.1), thermal nodes within 0.64 mK.
- Which of the two made the direct iteration fail (the open question before): tests with the
  direct iteration, fast, build/x/he/opd-T-fast, decks build/x/he/osc-testT.sp:
  - A, the former block as it was: the direct iteration failed at each of the 3 points started
    (about 55 CPU-s a point by gmin and source stepping; stopped after 2 points);
  - B, today's values on the former block's 343 names of today (none of the 12 new nodes):
    failed the same way; so the stale values (vcm) were not the cause;
  - C, the former values plus the 12 new nodes with today's values: 6 of 6 converged directly,
    5.7 CPU-s;
  - C2, the former values plus xpul.dl0..dl7 alone: 6 of 6 converged directly, 5.2 CPU-s;
    C1 (plus the sampler's three nets alone) and C3 (plus the four gtp/gtn alone) failed at
    their first point (stopped there).
  So what sent the fast corner to source stepping was the pulser's new delay chain (eight inv_1,
  commit 6b9221d), which the table did not name, not the sampler's renamed nets; the three
  warnings were the visible sign only.
- The bench, `signoff sim signoff/sspll.toml osc --corner C --out build/x/he/osc-C`, one corner
  at a time, machine load about 2 to 4.5 (other workers' runs beside it); cells.spice and
  header.spice identical to the CI run's at each corner:

  |                      | fast            | typ           | slow          |
  |----------------------|-----------------|---------------|---------------|
  | cpu_s CI / here      | 2842.5 / 339.1  | 360.3 / 427.2 | 393.1 / 347.5 |
  | streams' CPU-s here  | 111.4, 115.4, 112.3 | 163.5, 142.1, 121.6 | 138.6, 92.0, 116.9 |
  | wall s CI / here     | 2042 / 115      | 420 / 164     | 1369 / 138    |
  | oscpt lines          | 36, f all equal; 5 amp differ by 1e-5 V | 36, diff empty | 37, diff empty |
  | measure.txt          | diff empty      | diff empty    | diff empty    |
  | osc.err              | nothing but the stdcell redefinitions | dynamic gmin stepping, as CI | the same |

  The five fast amplitudes that move in their sixth digit (codes 0, 3, 10, 12, 15 at 0.25 V,
  e.g. 1.25949 -> 1.25948 V) are the operating point's tolerance; none is amp_min_v (1.2205 V,
  the same). The printed figures at fast: f_low_ghz 15.2752, f_high_ghz 17.9925, overlap_mhz
  190.9, bands16 2, band16 11, vctl16 0.696965, kvco_mhz_v 592, kvco16 b10 477 / b11 592,
  amp_min_v 1.2205, as the CI run's. The typ and slow decks run the same path as before (the
  block sits under `.if (vdd > 1.23)`); their CPU differs from the CI run's by the machine's
  hour and load only (typ +19 %, slow -12 %).
- Not run: the bench model's band tables (benches/model-params.sh, phase 1, the same deck at
  adapt = 0), whose fast cost should fall the same way; the next CI run records both.

## Left

- benches/vco/osc_dev.sh: strip or resolve the deck's relative includes (as
  benches/lib/oscdecks.sh does), so that the regeneration runs on benches/osc.sp itself.
- benches/osc.sp's header table "Figures and cost now" still gives earlier runs' figures
  (build/h-osc/after-C: bands16 3 at fast, with b12); today's are the CI run's above.
- Regenerate the block whenever any block of the deck gains, loses or renames nodes (the pulser
  and the lock detector too, not only the sampler), and check for the warning and for "source
  stepping" in a fast osc.err.
