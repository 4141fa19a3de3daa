# Bench model (benches/model.sh): its header's runs as they stood at commit 5554fab

The parts of benches/model.sh's header that it held until commit 5554fab, cut from it (it keeps what the bench prints, its steps, the streams, the divider points' check and reasons and the figures and cost of the CI run of commit 5554fab): the streams' first measured runs, the divider points' by-hand runs and the former cost table. Run folders are under build/ and not committed.

```
Parallel streams. MODEL_JOBS (default 4) is the most ngspice runs at once, each with one thread
(a count set here, never taken from the machine's load or the time); MODEL_JOBS = 1 is the bench
run one step after another. Why: the sign-off budget is CPU time, and streams leave it as it is,
but signoff runs a planted fault that reruns this bench at all three corners after every other
bench, and CI has 120 minutes for the whole run; one after another, a corner took 2621 to 2825 s
of CPU in the clean-clone CI run of 7dd083b (table below), so at least as long in wall time, and
three of them over two hours. With MODEL_JOBS = N > 1:
  - from the start, benches/model-params.sh --jobs N runs the band tables as min(N - 1, 16)
    ngspice runs of benches/params/bands.sp, each on its share of the codes (round robin; its
    header), each in its own folder model-params/osc-K;
  - from the start too, model-params.sh's lock detector's deck (benches/params/lockdet.sh, one
    ngspice run of 40.7 to 44.7 ns, about 710 to 720 s of CPU at CI's times);
  - beside them, one line of the other decks, one at a time: model-params.sh's block decks, its
    chain deck among them, and benches/sspd-char.sh (MODEL_DECKS_AFTER, the file through which
    the 8.0 GHz point once passed its traces on, is written empty at once: the chain deck gives
    the same div_delay, 5.986385e-10 s at typ both ways, run build/lead/chain against the 8.0 GHz
    traces of build/lead/model-typ, for 120 s of CPU against the point's 383 s);
  - and from the start a line of the divider points above 8.0 GHz (which nothing reads): 12.0 GHz,
    then, if it failed, 10.5 and 9.0 GHz side by side; it ends about when the band streams do,
    or beside the noise decks, so no point runs alone at the end (the search that it replaces
    ran seven points of about 5 minutes at slow one after another after step 2, alone on one core
    for about 40 minutes at the end of the CI run of commit 7b3088d);
  - once params.txt is made (the noise decks need it: the band and vctl of lock),
    benches/model-noise.sh beside what is left of the points' line, and sspll-model cold and
    openloop (under a second each); then sspll-model jitter.
So at most N + 3 ngspice at once (N - 1 band streams, the lock detector's walk and latency runs,
the block-deck line, the points' line; 7 with N = 4, on 8 cores), N + 4 while 10.5 and 9.0 GHz
run side by side (at a corner where 12.0 GHz fails, after its first sure miss: about a minute of
CPU at slow, benches/model.sp); with NGS_SLOTS set, as in CI, every one of them takes a run slot
first (benches/lib/ngspice.sh), so the bench scripts of every bench and corner together run no
more than the slots at once.
Every dependency of the list above holds. The decks
and their inputs are those of MODEL_JOBS = 1; only when they run changes. A band's points do not
depend on the bands run before them in the same ngspice run: band 3 alone and bands 8 and 9 alone
gave the oscpt lines of the all-band run of tests/cases/model/params-typ.txt (build/hm-par-test),
and the run below gave all 16 tables of that file, entry for entry. Every failure still fails the
bench as before: a band stream's makes model-params.sh exit non-zero (after the other streams
have ended), and the figures made so far are printed (on a failure of step 2, the divider points'
line ends first, for its figure). Every run, each stream's too, adds its line to cpu.txt.
Measured (`/usr/bin/time -v signoff sim signoff/sspll.toml model --corner typ`, MODEL_JOBS = 4,
run build/signoff/sspll.sim.model/spec/model/typ, copied to build/hm-modelpar-j4-typ; a machine
of 8 cores shared with other runs, load 5 to 13): 424 s wall, 1303 s of CPU (1296 s of it ngspice:
divider 124 s, block decks 41 s, sspd-char 130 s, osc 902 s in streams of 298 / 293 / 311 s,
noise 98 s), figures those of the CI run of 7dd083b at typ (serial): fb_fmax_ghz 12.0,
lock_us 3.1097, bw_mhz 45.108, pm_deg 60.04, jitter_ps 0.1099. The same bench with MODEL_JOBS = 1
on the same machine, the same header and netlist (run build/hm-par-serial-typ, benches/model.sh
with signoff's environment set by hand): 1304 s wall, 1304 s of CPU; every entry of its
params.txt and noise.txt, and every figure and # line, the same as the parallel run's. So a
corner takes a third of its serial wall time (0.33 here), about 15 minutes at CI's CPU times.

The divider points. Each point writes one deck in $SIGNOFF_DIR from $SIGNOFF_HEADER (the
kit's models for the corner, .temp, vdd and vddh), $SIGNOFF_NETLIST (every leaf block),
circuits/tspc4.spice (a level above the leaves) and benches/model.sp (sources, loads, the run and
the check), and runs ngspice.
The deck drives the real div2 with a differential sine at twice the phase frequency through
231 ohm a side, half the tank's parallel resistance (the source impedance that the tank presents;
model.sp says why), with both cmlbufs into 30 fF, the held-off hdiv4's input followers on the Q
pair and the chain loaded as in the macro (the pfd's fb pin with the pfd's fb divider behind it,
fcount's clock pin with the live part of the idle fcount behind it, and the wires of
sspll.spice; model.sp says why the rest of the held-off hdiv4, of the pfd and of fcount is left
out: nothing of theirs moves or reaches the chain).

The check of a point (in model.sp), all by counts: the first NSET = 5 fb periods of time
(80 phase periods) settle, NSET80 = 1 at 8.0 GHz; then the first NEDGE = 6 rising crossings of fb
at vdd/2 give 5 periods, each of which must equal 32 source periods (16 phase periods) within 1/4
of a source period, so a missing or an extra edge at any stage of the chain fails the point; fb
must also swing below 0.1 vdd and above 0.9 vdd over that window; a crossing that is not there
fails the point. Transient: trap, a fixed step of 1/50 of a source cycle but not below 1.25 ps
(50 steps a 16 GHz cycle): 1.25 ps at 9.0 to 12.0 GHz, 1/50 of a source cycle at 8.0 GHz and
below. The run is one transient in parts: from 1.6 fb periods after the settling on it pauses
once an fb period, and it ends there when the check of the part so far shows that the point has
failed whatever follows (a period already off, an edge already more than 32.25 source periods
late, or too little time left for the edges still to come); a point that passes runs whole and
its check is the whole window's, as before.
Why the counts: from the operating point the chain at 8.0 GHz divides correctly from its first
fb edge on: its first whole period was 32.37 source periods at typ and 32.13 at slow, every later
one 31.92 to 32.07 (alternating long and short; runs
build/hm-before-typ/trace-80.txt, build/hm-exp-div/slow-80), so one fb period of settling leaves
only settled periods in the window. At 12.0 GHz cml2cmos starts late (its AC-coupled stages
re-centre on hdiv4's running level): at slow fbhf missed edges until about 7.3 ns and fb's first
two periods were 88 and 95 source periods (build/hm-exp-div/slow-120), so every other point keeps
five fb periods (6.7 ns at 12.0 GHz). Fewer would change figures: on the stage traces of the
runs named below, one or two fb periods of settling put a period 0.70 source periods off 32 in
the window at slow 10.5 GHz (a fail), one put 0.48 at slow 9.0 GHz, and four left the verdicts
but moved slow 9.0 GHz's worst_period_err from 0.083 to 0.094 (notes/divider-points-cost.md).

The points: 12.0 GHz (the highest: 8.2 GHz,
the specification's limit, with 46 % to spare; the first divide-by-2 of hdiv4 is sized for
9.84 GHz at slow and divides to 22 GHz there, so the top is set by run time, not by the circuit),
and, only when 12.0 GHz fails, 10.5 and 9.0 GHz. All are printed on stderr with their result
("# fb_fmax_ghz points: ..."). fb_fmax_ghz is the highest point that passes below the lowest one
that fails; a pass above a fail is printed as such and not counted. When 12.0 GHz passes, it is
the figure (the chain may divide higher: it was not run there) and the points between are not
run: as the bisection before it, this takes the chain to divide below a point where it divides,
as a divider that fails from its speed does, and it keeps the cost of the corners where 12.0 GHz
passes at one point. 8.0 GHz runs only where none of the three passes (it ran first at every
corner before, for its traces, 383 s of CPU at typ in run build/lead/model-typ); if it fails too,
the points 7.0, 6.0, 5.0 and 4.0 GHz are run in turn down to the first that passes (an unmet
figure); if none passes, the bench fails.
Figures (schematic) and cost: each point run by hand through this deck on the header and netlist
of the clean-clone CI run of commit e861a4a (copied to build/h-div/ref), one or two ngspice at a
time on a machine of 8 cores loaded 5 to 7, runs build/h-div/new1-CORNER-F10:
  typ   12.0 GHz pass, worst_period_err 0.089072; 88 s of CPU
  slow  12.0 GHz fail (no fb edge after the settling by 8.8 ns, where the run ends), 52 s;
        10.5 GHz pass, 0.121034, 99 s; 9.0 GHz pass, 0.08294, 108 s: 259 s
  fast  12.0 GHz pass, 0.072968; 128 s
(this script's own step 1, point, upper_line side and fmax_decide, on the same files at slow:
run build/h-div/flow2-slow, the same lines and fb_fmax_ghz 10.5, 257 s); 8.0 GHz, which runs
only where no point above it passes, at typ: pass, 0.064896, 80 s (build/h-div/flow-typ-80)
fb_fmax_ghz 12.0 / 10.5 / 12.0 GHz at typ / slow / fast, as in that CI run (divider CPU there
583 / 1673 / 631 s). The deck before (the whole fcount, 1/50 of a source cycle, one run to the
end) on the same machine and load: 400 / 1159 / 426 s (12.0 GHz 402 s, 10.5 GHz 372 s, 9.0 GHz
385 s at slow; runs build/h-div/base-CORNER-F10), the same figures as the CI run's to every
printed digit. The stand-in of fcount alone gave them to every printed digit too (typ,
build/h-div/fc-typ-120); the deck now moves a passing point's worst_period_err by at most
0.0006 (slow 10.5 GHz: 0.121034 against 0.120425) and its currents by at most 0.01 %; the
failing point now prints the figures of the part that it ran (at slow 12.0 GHz worst_period_err
0 and i_tspc4_ua 18.9 over 6.7 to 8.8 ns, against 0.1595 and 51.2 over 6.7 to 15.3 ns)
(notes/divider-points-cost.md). Each point's deck and check are otherwise those of the bisection
that the points replace (the same counts); why the points, their checks against that search and
their earlier costs: notes/model-divider-points.md.

The whole bench's CPU time in the clean-clone CI run of commit 5554fab (cpu_s; its parts from
cpu.txt, s; 12 to 14 ngspice runs on 8 cores, the bench scripts' runs in 5 run slots):
                 divider  lock detector  block decks  sspd-char  osc (tables)  noise   in all
  typ            159      534            253          238        977           185     2398
  slow           459      545            243          222        1067          196     2790
  fast           218      494            286          203        1113          191     2564
and in that of commit e861a4a (about 30 ngspice runs on 8 cores for the first 40 minutes):
  typ            583      1031           250          238        930           167     3206
  slow           1673     1023           248          233        1038          173     4398
  fast           631      939            293          246        1834          185     4136
(the earlier versions' tables: notes/model-bench-cost.md)

The whole script is one brace group that ends in exit: bash reads all of it before it runs any of
it, so an edit of this file during a run cannot reach that run.
Priority: none of its own (it ran at nice 10 until the clean-clone CI run of commit ebbc823,
where, inside the sign-off's scheduler group, its divider points and block decks got 2 to 3 % of
a core for the first 24 minutes and would have tailed the run; CI now runs with the kernel's
autogroup off and every bench at the same priority: notes/ci-autogroup.md). The figures do not
depend on it.
```

## Moved from the header (2026-12-22, cut under 80 lines)

- Divider points in the clean-clone CI run of commit 72cbd79: at slow 12.0 GHz ends at its first
  sure miss (no fb edge after the settling count by 8.8 ns), and 10.5 and 9.0 GHz pass,
  worst_period_err 0.121 and 0.083; the same figures in the CI run of commit 5554fab, whose full
  12.0 GHz run at slow showed a late start: no fb edge from 4.1 to 11.7 ns, then correct division.
- In that run at fast the band tables' first phase took 2534 s against 333 / 375 s at typ / slow
  (the bench osc at fast 2842.5 s against 360.3 / 393.1 s): benches/osc.sp's fast .nodeset names
  nodes of the former sampler's extraction, which ngspice warns of and ignores (each deck's
  osc.err).

## The clean-clone CI run of commit aafe562 against that of commit 72cbd79 (from the header)

The band tables' first phase with five points a band cost 807 / 913 / 906 CPU-s at typ / slow /
fast against 333 / 375 / 2534 s with two (the last on the stale .nodeset at fast); the gain
sensor's parameter deck about 25 s. bw_mhz before the loop-gain calibration: 40.861 / 32.806 /
43.591 MHz (the run of commit 72cbd79).
