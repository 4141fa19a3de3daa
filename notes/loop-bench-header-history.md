# Loop bench: its header as it stood at commit 5554fab

benches/loop.sh's header before it was cut to what the bench is, the reasons for its counts and its current figures (the header kept more than 80 lines of detail and history). Kept here whole as it stood, the text of the clean-clone CI run of commit 5554fab's bench: the views' detail, the run's counts, the agreement's method, the figures against the CI run of commit e861a4a and the by-hand cost measurements (run folders under build/, not committed).

```
Bench `loop`: the closed sub-sampling loop on transistors at one corner, and the loop model's
agreement with it on a reference phase step.

It writes the corner's transistor deck in $SIGNOFF_DIR from $SIGNOFF_HEADER (the kit's models
for the corner, .temp, vdd and vddh), $SIGNOFF_NETLIST (every leaf block) and the levels above
the leaves (tspc4, refdiv4, and a copy of sspll in the run folder, sspll-loop.spice), then
benches/loop.sp (sources, loads, the run), runs ngspice, and measures with
build/bin/sspll-measure over the final 20 reference cycles. In the copy of the macro nine
instances take the views of benches/views.spice, for the deck's cost (the deck's cost goes with
its devices: notes/loop-views.md, notes/loop-cost-cut.md, notes/loop-cost-cut-2.md); each view
says what it stands for:
  pfd_off, fcount_off  the helper's pfd and counter, digital and still in this run (fll_en =
            fcp_en = cnt_en = 0): outputs held at their off states; the pfd's ref pin keeps its gate
  cml2cmos_off, tspc4_off  the helper's level converter and divider, powered down (fll_en = 0):
            outputs held at their off states; cml2cmos_off keeps each chain's input network up to
            its first gate on transistors (the load on hdiv4's outputs), tspc4_off its clock
            pin's gates as about 5 fF
  retime_off  the helper's retiming flops, whose inputs up / dn stand still: dec_up, dec_dn held
            low; clk125 and up / dn loaded by the block's measured pin capacitances at the corner
            (benches/retime/retime_cin.sp: 8.3 / 8.0 / 8.7 fF, up / dn 10.1 / 9.9 / 10.3 fF)
  lockdet_reads  the lock detector's front end and first flops on transistors, whose reads the
            bench retimes by the block's back-end rule (below)
  hdiv4_off (both hdiv4: the helper's, fll_en = 0, and its Q twin, en at vss)  powered down: what
            each puts on div2's outputs, its two input followers with their off sinks and the
            wire, and its output loads; 8 of its 37 npn13G2 (0.07 to 0.11 fF, 1.5 %, less load on
            each div2 output than the block's at 8 GHz), as benches/params/bands.sp has it
  fllcp_off  the helper pump, off (fcp_en = 0, hold = 0): every device on vctl and its bias on
            transistors as in the block, the seven kit cells that drive its switch gates by
            10 kohm to the levels they hold
Where those blocks run whole on transistors: pfd, cml2cmos, tspc4 (tspc2), retime, fcount, hdiv4
and fllcp in the model bench's decks (benches/model.sh, benches/model-decisions.sh,
benches/params/) and their own benches; the lock detector in benches/params/lockdet.sh and
benches/lockdet/. Every other block on the tank, on vctl, on the reference path and on the four
phases (bias, pulser, sspd, lpf, vco, coil, div2, both cmlbuf, refdiv4) is the transistor netlist
of circuits/.
  lock_ppm  |f_osc / (32 f_ref) - 1| from the oscillator's and the reference's crossing times
  spur_dbc  the larger reference sideband of the differential tank voltage, relative to the carrier
  power_mw  both supplies, helper off (fll_en = 0, ss_en = 1), the four phases into 30 fF; without
            the lock detector's back end and the idle helper blocks' draw, about 0.11 mW at typ
            (88 uA of vdd, notes/loop-views.md, and retime's clocked flops, 3.4 uA:
            notes/loop-cost-cut.md; the held-off hdiv4's and the idle pump's cells' leakage,
            about 1 and 10 nA, notes/loop-cost-cut-2.md)
and the lock detector's retimed reads (its front end on the tank in the macro; ld_hi / ld_lo
formed from its first flops by benches/loop-reads.awk, each the OR of four reference edges as
circuits/lockdet.spice's back end makes it, counted at each rising clk125 edge as the logic's
input flops take them; both low = in the window):
  ld_reads_final, ld_out_final  the reads over the final 20 reference cycles and how many were
            not in the window (the loop is locked there and its timing static: rows
            lockdet_reads, at least 4 of the 5, and lockdet_locked, at most 0)
  ld_reads_step, ld_out_step    the same over the LOOP_AFTER cycles from the step edge (5 or 6
            reads, as clk125's edges fall in that span; the step takes the timing past the
            window's upper edge, +3.3 / +5.5 / +3.3 ps at typ / slow / fast: row lockdet_step,
            at least 1 out)
  cpu_s     the bench's own CPU time (user + sys of every program it ran and waited for: the
            transistor run, the side run with its runs, the measurement and the model; bash's
            times), with its parts on a # line of stderr; not a row
The deck (benches/loop.sp) runs KLU, and again with ngspice's default solver where KLU's
operating point fails (with the nine views it passed at every corner, notes/loop-cost-cut-2.md;
with three it failed at typ and fast: notes/loop-op-klu.md); the side run's vctl load deck
(benches/params/vctl-load.sp) runs the default solver.
The run, by counts of reference cycles (2 ns each, 1.25 ps trap step):
  start     the loop starts from a preset band code and control voltage (benches/corners.sh:
            what the band search and the helper's pull-in leave) with every block at its
            operating point, near lock: the oscillator starts from a kick at t = 0 and the
            reference's first edge comes REF_DELAY_PS later (corner_loop_delay_ps), at about
            the loop's lock timing. phase_err0_ps is the starting error (|e| at the first edge;
            the bench fails over 4 ps) and settle_ns the time from the first edge to the last
            edge before the step more than 1 ps off lock. The sampler's start-up from its
            operating point (its zero crossing some 5 ps early in its first cycles,
            notes/agreement-sampler-startup.md) still pulls the oscillator early by 1.3 to 5.3 ps
            over the first 5 edges (pre_step_dev_ps below; notes/loop-cost-cut.md).
  step      at reference edge 6 (LOOP_STEP_EDGE), after the sampler's and the oscillator's
            start-up of about 6 cycles, every later edge of the reference's PWL comes 12 ps
            (LOOP_REF_STEP_PS) earlier: the oscillator then lies 12 ps late. The step is the
            run's acquisition. The bench fails if the step is under 10 ps or the error's jump at
            the step edge (phase_step_ps) is under 10 ps. pre_step_dev_ps is the largest |e| over
            the 4 edges before it (what is left of the start), step_settle_ns the step edge to
            the last edge more than 1 ps off lock.
  after     24 cycles (LOOP_AFTER) for the step's response to settle, then the window of 20
            (LOOP_WINDOW) for lock_ppm, spur_dbc, power_mw and phase_dev_ps (the largest |e|):
            50 reference cycles in all.
At each edge e = (edge to the next rising crossing of tp - tn) less the settled lock timing (the
circular mean of that time over the window), wrapped into one carrier period.

Agreement with the loop model (row agreement, figure step_err_pct): a side run makes the
corner's model parameters in $SIGNOFF_DIR/agree/ (benches/model-params.sh --bands CODE
--step-only --points V1,V2,V3: the preset band's table from benches/params/bands.sp at the three
points of its rule that the step's model reads (band_pts below), the sampler's entries from
benches/sspd-char.sh and the filter's, the entries that sspll-model step reads; every other
entry is written as not measured, and the block decks that only the helper, the hold divider
and the lock detector read are not run; one ngspice deck at a time), then the vctl load deck
(benches/params/vctl-load.sp: this deck with a source in place of the loop filter, the pump
off, vctl stepped by 20 mV at 4 ns, 6.6 ns in all; the charge over the step, averaged over whole
oscillator periods from 0.1 to 2.5 ns after it, is the load on vctl besides the filter's C2: the
varactors, both pumps' outputs and the wire). By default the side run goes beside the
transistor run (2 ngspice at once); LOOP_SIDE=after runs it after the transistor run (1 at
once, same figures).
Then build/bin/sspll-model step runs the model on the same band from the settled state, with the
sub-sampling pump alone (ss_en = 1, fll_en = 0, hold = 0): the filter at rest at the transistors'
vctl before the step (the mean over the 4 cycles before it), the band's table shifted by a
constant so that it gives 32 f_ref at the transistors' vctl over the window (their own lock: the
oscillator bench's table comes from a 1 ps step and this bench's 1.25 ps step lowers the
frequency by about 1000 to 1400 ppm; the shift keeps the model on the table's slope at the
transistors' vctl), its phase at its own lock, then the same reference step (its first error =
step_ps), with lpf_c2 plus the measured vctl load, for the edges from the step on, and prints
  step_err_pct  the largest |e_model - e_transistors| over the edges from the step on, as a
                percentage of step_ps; each side's error counted from its own settled lock
                timing, so a fixed difference of lock timing does not count
with its context on stderr (the model's lock timing, settling, overshoot, the edge of the
largest difference, the load figures, the figure from the model's own lock voltage plus the
transistors' offset with its table unshifted, and the figure with lpf_c2 alone) and per edge in
model-step.txt. Any failure of ngspice or of the measurement exits non-zero; a failure of the side
run or of the model after the transistor figures are made leaves step_err_pct unmade (row
agreement then fails as not measured) and keeps those figures; signoff sim, though, took none of
them when the bench printed that error line (build/h-loop/try1-*, whose side runs were stopped:
every row "not measured").

Why these counts: the loop's cost is its devices times its time points (the matrix load is
about 85 % of the transient, 3.6 Newton iterations a point), so the run is as short as the rows'
windows allow. The 20-cycle window is the rows' definition, and the 24 cycles before it are the
step's response, which lock_ppm reads the slow tail of (the loop model's own response to a 12 ps
step drifts by 0.45 / 0.52 / 0.15 ps over a window that starts 24 cycles after the step at typ /
slow / fast, about 11 / 13 / 4 ppm; 0.91 / 0.86 / 0.32 ps after 18) and over which
lockdet_step counts. Before the step, 6 cycles: the sampler's and the oscillator's start-up.
The run used to start 14 to 16 ps early of lock and step at edge 16 (60 cycles), the first 16
cycles being the start's own acquisition; starting near lock, the step is the acquisition, which
takes 10 cycles off the run (notes/loop-cost-cut.md says what that moved: lock_ppm now reads the
step's own tail, where the start's tail of the other sign had taken part of it away, and the
start's pull by the sampler's start-up is 1.3 to 4.6 ps at the step edge).

Figures (schematic with the extracted sampler; presets 6 / 3 / 11; the clean-clone CI run of
commit 5554fab, typ / slow / fast): phase_err0_ps 0.160 / 0.477 / 0.194, settle_ns 10 / 10 / 10,
pre_step_dev_ps 5.269 / 2.555 / 3.293, phase_step_ps 13.064 / 12.079 / 12.806, step_settle_ns
20 / 36 / 18, phase_dev_ps 0.028 / 0.339 / 0.036, lock_ppm 1.2710 / 12.7826 / 0.6279, spur_dbc
-44.467 / -43.854 / -44.318, power_mw 33.4451 at typ, ld_reads_final 5, ld_out_final 0,
ld_reads_step 5 and ld_out_step 1 at every corner, step_err_pct 29.01 / 20.64 / 21.59 % (over the
20 % limit at every corner; at typ the largest difference is at the step edge itself, where the
transistors start 3.5 ps short of the step). The same at typ as the signoff sim run
build/h-loop2/sim-typ2 of the same deck (vctl load 216.4 fF there). Against the six-view deck of
the clean-clone CI run of commit e861a4a (typ / slow / fast: phase_err0_ps 0.243 / 0.401 / 0.057,
pre_step_dev_ps 5.280 / 2.577 / 3.264, phase_step_ps 13.056 / 12.096 / 12.814, lock_ppm 1.2402 /
12.7386 / 0.6458, spur_dbc -44.472 / -43.857 / -44.323, power_mw 33.4449, step_err_pct 29.30 /
20.68 / 21.56; the other figures as now): the views move the oscillator's start from its kick by
0.1 to 0.2 ps, as every change of the circuit tried did while the tank is small and the first
sampler kick meets it (-0.083 ps at the first edge at typ), and the loop pulls that in: +0.034 ps
at the step edge at typ (so step_err_pct -0.29 points), under 0.001 ps from edge 30 on, which
over the 40 ns window is 0.03 ppm of lock_ppm and 0.005 dB of spur; power_mw +0.2 uW of vddh
with the window's vctl 48 uV higher (every row keeps its status; notes/loop-cost-cut-2.md). What
moved against the former 60-cycle run and why: notes/loop-cost-cut.md.
Cost (the same CI run, 8 cores busy): cpu_s 2207 / 2136 / 2336 s, the transistor run's ngspice
1655 / 1599 / 1766 s (KLU, 81 071 time points at typ), the side run 550 / 536 / 569 s, against
2541 / 2548 / 2674 s (transistor runs 1927 / 1872 / 2044 s, side runs 613 / 675 / 629 s) in the
CI run of commit e861a4a; the benches whose work did not change cost 1.03 to 1.26 times as much in
the later run (the README's cost section), so the cut in work is larger than these figures show.
On one machine, one at a time, the former deck's first 3 ns took 51.0 / 51.3 s and this deck's
39.8 / 39.0 s (build/h-loop2/prof/pA1, pN1, pN2, pA2: 23 % less), slow's and fast's 32 and 23 %
less (build/h-loop2/prof/sA-CORNER, sN-CORNER); at typ alone, build/h-loop2/sim-typ2, cpu_s 1338
s (transistor run 1025 s, side run 312 s: sspd-char.sh 133 s, the band's three points 102 s,
the vctl load deck about 77 s). Run histories: notes/loop-cost-cut-2.md, notes/loop-cost-cut.md,
notes/loop-agreement-step.md, notes/agreement-sampler-startup.md,
notes/loop-presets-drawn-sampler.md, notes/loop-step-presets.md, notes/loop-sim-cost.md.

Run outside signoff with: scripts/loop-by-hand CORNER [RUNDIR] (it sets what signoff would set).
```

## The Figures paragraph as it stood at commit 72cbd79

Replaced in the header by the figures of the clean-clone CI run of commit 72cbd79. These are the
clean-clone CI run of commit 5554fab's (the rows' figures the same to their printed digits in
that of commit de78cad, its costs not), of the design before the sampler's own sampling-edge
drivers, the pulser's chain of inverters, the re-centred filter and the lock detector's drivers;
not rerun. Run folders are under build/ and not committed.

```
Figures (schematic with the extracted sampler; presets 6 / 3 / 11; the clean-clone CI run of
commit 5554fab, typ / slow / fast): phase_err0_ps 0.160 / 0.477 / 0.194, settle_ns 10 / 10 / 10,
pre_step_dev_ps 5.269 / 2.555 / 3.293, phase_step_ps 13.064 / 12.079 / 12.806, step_settle_ns
20 / 36 / 18, phase_dev_ps 0.028 / 0.339 / 0.036, lock_ppm 1.2710 / 12.7826 / 0.6279, spur_dbc
-44.467 / -43.854 / -44.318, power_mw 33.4451 at typ, ld_reads_final 5, ld_out_final 0,
ld_reads_step 5 and ld_out_step 1 at every corner, step_err_pct 29.01 / 20.64 / 21.59 % (over the
20 % limit at every corner; at typ the largest difference is at the step edge, where the
transistors start 3.5 ps short of the step: the sampler's own start-up pull). Cost in that run
(8 cores busy): cpu_s 2207 / 2136 / 2336 s, the transistor run 1655 / 1599 / 1766 s (81 071 time
points), the side run 550 / 536 / 569 s. What moved against earlier runs and why, and the costs
before: notes/loop-cost-cut-2.md, notes/loop-cost-cut.md, notes/loop-bench-header-history.md.
```

The same header's reads paragraph gave, for that design, how far the 12 ps step took the timing
(+8.5 / +9.5 / +11.5 ps at typ / slow / fast, from the start's pull; notes/loop-cost-cut.md); it
now gives the CI run of commit 72cbd79's beside them.

## The figures of the clean-clone CI run of commit 72cbd79 (before the loop-gain calibration), moved from the header

```
# Figures (schematic with the extracted sampler; presets 6 / 3 / 11; the clean-clone CI run of
# commit 72cbd79, run folders build/signoff/sspll/spec/loop/CORNER, command.log, typ / slow /
# fast): phase_err0_ps 0.011 / 0.174 / 0.406, settle_ns 10 / 10 / 0, pre_step_dev_ps 1.030 /
# 3.597 / 0.870, phase_step_ps 12.496 / 11.891 / 12.379 (step_ps 12; the first error after the
# step 13.526 / 15.447 / 12.089 ps), step_settle_ns 12 / 24 / 22, phase_dev_ps 0.160 / 0.041 /
# 0.050, lock_ppm 6.7514 / 1.9307 / 1.7918 (f_osc_ghz 16.0001080 / 16.0000309 / 15.9999713),
# spur_dbc -47.266 / -44.182 / -47.586 (the other sideband -49.650 / -58.391 / -53.484 dBc),
# power_mw 33.7292 / 31.6993 / 40.9982 (the row power reads typ's), ld_reads_final 5 and
# ld_out_final 0 at every corner, ld_reads_step 5 at every corner, ld_out_step 2 / 2 / 1,
# step_err_pct 20.75 / 57.51 / 9.22 % (over the 20 % limit at typ and slow): the largest
# difference 2.490 / 6.901 / 1.106 ps at edge 3 / 4 / 8 from the step, the transistors' error
# there 8.225 / 8.395 / -2.184 ps against the model's 5.735 / 1.493 / -1.078 ps, the transistors
# settling in 12 / 24 / 22 ns and the model in 10 / 22 / 18 ns; the vctl load 213.7 / 206.8 /
# 205.4 fF; as context, the model at its own lock voltage 20.75 / 57.56 / 9.47 % and with lpf_c2
# alone on vctl 23.70 / 58.67 / 10.38 %. At slow the transistors meet the step from 3.6 ps off
# lock (pre_step_dev_ps) and the model's error falls faster over the first edges after the step;
# why was not traced. Cost in that run (8 cores, the bench scripts' ngspice runs in 5 run slots):
# cpu_s 962.7 / 934.2 / 1108.8 s, the transistor run's ngspice 736.6 / 711.9 / 794.7 s (KLU at
# every corner; 81 183 / 81 083 / 81 198 time points), the side run 225.4 / 221.7 / 313.4 s.
```
