# Bench model: parallel streams for its wall time

What: the bench `model` ran all its ngspice decks one at a time, about 2700 s of CPU and about as
long in wall time a corner in the clean-clone CI run of 7dd083b (benches/model.sh's header). Sign-off
runs a planted fault that reruns the bench at three corners after every other bench, and CI has 120
minutes for the whole run, so three serial corners (over an hour) would not fit beside the rest.

Change: MODEL_JOBS (default 4) caps the ngspice runs at once, each with one thread; MODEL_JOBS = 1 is
the former serial bench. With N > 1, benches/model-params.sh --jobs N runs the 16 band tables as
N - 1 ngspice runs of benches/params/bands.sp (round robin over the codes, each run in its own
folder model-params/osc-K with its own deck copy), beside one line of the other decks (the 8.0 GHz
divider point, then the block decks and sspd-char, which wait for it); once params.txt is made, the
rest of the divider search runs beside benches/model-noise.sh. The decks and their inputs are
unchanged. benches/lib/ngspice.sh now writes .spiceinit aside and renames it into place, since the
divider points and the noise decks share the run folder and the noise script rewrites that file
when it starts.

Checks (runs named here, all schematic blocks with the drawn sampler's extracted netlist, typ):
- Band independence: bands.sp restricted to band 3 alone and to bands 8 and 9 alone
  (build/hm-par-test/b3, b89) printed the oscpt lines of the all-band run that made
  tests/cases/model/params-typ.txt, digit for digit.
- `/usr/bin/time -v signoff sim signoff/sspll.toml model --corner typ`, MODEL_JOBS = 4 (run
  build/signoff/sspll.sim.model/spec/model/typ, copied to build/hm-modelpar-j4-typ; 8 cores
  loaded with about 13 runs): 424 s wall, 1303 s CPU; band streams of 12 points each (298 / 293 /
  311 s of CPU); fb_fmax_ghz 12.0, lock_us 3.1097, bw_mhz 45.108, pm_deg 60.04, jitter_ps 0.1099,
  the CI run's figures at typ. Its 16 band tables equal those of tests/cases/model/params-typ.txt
  entry for entry. That file's other entries differ a little (pfd_delay by 0.002 ps, refdiv_delay
  by 0.01 ps, div_delay by 0.001 ps, sspd_lock_timing by 0.0005 ps, sspd_current's negative side by
  up to 0.07 uA): the helper, chain and sspd-char decks changed after that file was made (commits
  b17d602, 228a2e4, 7388928, each header giving the same size of change), while circuits/ changed
  only in comments since.
- MODEL_JOBS = 1 (benches/model.sh with signoff's environment set by hand, the same header and
  netlist; run build/hm-par-serial-typ): 1304 s wall, 1304 s CPU; every entry of params.txt and
  noise.txt, every figure and every # line on stderr the same as the parallel run's. A first try of
  it failed (model-params.sh: a syntax error at line 410) because model-params.sh was edited while
  that run was reading it: bash reads a script as it runs, and model-params.sh, unlike model.sh, is
  not one brace group; the run was made again with the file left alone (build/hm-par-serial-typ.failed).
- Failures (a copy of the scripts under /tmp with a deck that errs on band 4 and sspd-char
  replaced by its printed output): a failing stream makes model-params.sh exit 1 with the stream's
  error, after the other stream ended, both counted in the CPU log; an early exit (a bad vdd, a
  writer of MODEL_DECKS_AFTER that is gone) and a TERM leave no stream's ngspice running.
