# The model's parameter file (benches/model-params.sh): its header as it stood at commit 5554fab

benches/model-params.sh's header before it was cut to what the script runs, its options and its current cost (it held more than 80 lines). Kept here whole: each deck's measurement in detail, the definitions where the model's and the circuit's figures differ (the reference edge at the pulser's ref pin; refdiv_phase as the run's own start state, refdiv4 having no reset; retime_setup the larger of a rising and a falling capture's, floored at 0; the dead zone's 1 fC criterion and the pump's charge beyond it; pfd_min_pulse near zero offset), the streams' first runs and the earlier costs. Run folders are under build/ and not committed.

```
The loop model's parameter file at one corner, measured on the project's own circuits:
  benches/model-params.sh OUT [--bands all|B1,B2,...] [--jobs N] [--step-only] [--points V1,V2,...]
  (default: all 16 bands, N = 1, every deck)
Run with the sign-off environment: SIGNOFF_DIR (run folder), SIGNOFF_HEADER (the kit's models
for the corner, .temp, vdd and vddh), SIGNOFF_NETLIST (every leaf block of circuits/),
SIGNOFF_CORNER (typ, slow or fast). Outside signoff: scripts/params-by-hand CORNER RUNDIR.
Every deck and log goes to $SIGNOFF_DIR/model-params/ (with a .spiceinit of one thread and the
kit's OSDI models). OUT gets every scalar of src/model/params.hpp, the table sspd_current and
one table vco_band_N for each band asked for, each entry after a comment line that says where it
comes from; the decks and folders those lines name are relative to the run folder (SIGNOFF_DIR),
e.g. "deck model-params/lpf.sp", and files of the project relative to the project. What is run (all at the corner, trap, fixed steps or step limits, no random source):
  osc      the tables vco_band_N (vctl in V -> frequency in Hz, sorted by vctl), from the oscpt
           lines (one a point) of two decks with the corner's header and netlist, restricted to the
           bands asked for by a sed on their "foreach cd" line (notes/band-tables-points.md):
           - with all bands, two phases. Phase 1: benches/osc.sp, the oscillator bench's deck
             (points of 0.8 ns, the sampler's hold after its own edge), its rule cut to the band
             edges (adapt = 0): every code at 0.25 and 0.95 V, 32 points. Phase 2: for each code
             whose two edges lie either side of 16 GHz (two or three codes a corner),
             benches/params/bands.sp (points of 3 ns, one whole reference period: its header says
             why the model keeps them where slopes matter) with those edges given (given = 1),
             its rule from there: v1 on the line between the edges, v2 0.1 V on, v3 where needed,
             so that the segment that holds 16 GHz is about 0.1 V wide and both its ends are
             3 ns points; where v2 would reach an edge, that edge is run again at 3 ns (phase 3).
             A 3 ns point replaces a 0.8 ns one at the same vctl; each row of a table names its
             deck. So the model reads 3 ns points where its figures need a slope (the lock band's
             Kvco at its lock point: bw_mhz, pm_deg, jitter_ps), and the 0.8 ns edges elsewhere
             (the band search's value at the hold voltage, the other bands' ranges), which read
             up to 5 MHz from the 3 ns deck, most of them below (0.033 %, benches/osc.sp's header).
           - with some bands (the loop bench's side run) or --points: bands.sp alone, its rule
             (the edges and up to three points for a code that reaches 16 GHz) or the --points
             list; all points 3 ns.
  sspd     benches/sspd-char.sh, with the same environment and SIGNOFF_DIR set to a subfolder:
           sspd_lock_timing, sspd_t_sample, sspd_td, sspd_tp and the table sspd_current, copied
           as it prints them. The script fails if sspd-char.sh is not there or fails.
  lpf      benches/params/lpf.sp: circuits/lpf.spice alone, .ac of its admittance at vctl 0.6 V at
           1 kHz and 100 MHz; lpf_r1, lpf_c1, lpf_c2 solved from the two points. lpf_c2 is the
           block's own capacitor: the other loads on vctl (its wire, the varactors' and pumps'
           junctions) are not in it.
  fllcp    benches/params/fllcp.sp: the DC measurement of benches/fllcp/fllcp_dc.sp with the bias
           block's ib_fll: fllcp_i_up, fllcp_i_dn at vctl 0.6 V (the model's currents do not
           depend on vctl; fllcp.spice gives them at 0.25 and 0.95 V), hold_v_mid, hold_r.
  helper   benches/params/helper.sp: the detector path of benches/model-decisions.sp at 500 MHz
           (ref through 50 ohm -> pulser -> refo -> pfd and refdiv4; the sampler's loads on the
           pulser in place of the sampler; fb from a source through
           tspc2's output stage; fllcp into 0.6 V; retime; the logic's loads), fll_en rising at
           the start, 2 comparisons with fb's source edges at the reference source's (the
           separation at the pfd's outputs is printed), trap at 20 ps at most:
           pfd_first_edge, pfd_delay, pfd_reset_delay, pfd_min_pulse (the measurements of
           benches/pfd/pfd_timing.sp), refdiv_delay and refdiv_phase (the delay of
           benches/tspc2/tspc_refdiv4.sp).
  deadzone benches/params/deadzone.sp: fllcp (ib from the bias block, vctl held at 0.6 V behind an
           ammeter) with up and dn from sources through kit buffers on their macro loads, one
           comparison a 3 ns slot, |up - dn| 100 to 500 ps in 20 ps steps each way, both
           falling the helper deck's pfd_min_pulse after the later rise:
           fllcp_dead_zone, the 1 fC criterion of benches/pfd/pfd_sweep.sp (with the pfd
           stood in by the sources: notes/params-helper-deck-cost.md).
  retime   benches/params/retime.sp: retime alone, up/dn through kit buffers and clk125 through
           refdiv4's output inverters: retime_resolution and retime_capture_delay (the
           capture-state criterion of benches/retime/retime_res.sp, |up - dn| 20 to 220 ps in
           10 ps steps each way), retime_setup (sync 1 against clk125, stepped by 20 ps) and
           retime_clk_to_q (clk125 to dec_up / dec_dn into the logic's loads).
  chain    benches/params/chain.sp: the divider chain of benches/model.sp (div2, hdiv4,
           cml2cmos, tspc4 into the pfd's fb pin and fb divider; the held-off hdiv4 as its input
           followers) from a 16 GHz source at 1.25 ps for 6.1 ns: div_delay, the tank's rising
           crossing to fb's rise, traced one stage at a time, and a check that fb's period is 32
           source periods. With MODEL_CHAIN_TRACE set (benches/model.sh), the deck is not run:
           the bench's 8.0 GHz divider point, the same circuit, drive and step, wrote the same
           traces, and the same fb edges (2 to 6.1 ns) are read from them.
--jobs N (benches/model.sh gives its MODEL_JOBS; default 1, every deck one at a time, as the loop
bench's side run --bands CODE has it): at most N ngspice at once. The osc step's bands (phase 1
with all bands: benches/osc.sp; else bands.sp) then run as
min(N - 1, bands asked) ngspice runs started first, stream k of S with the asked codes
in places k, k + S, ... of their sorted list (round robin: the bands that reach 16 GHz, and so
get extra points, lie next to each other and fall into different streams), each its own copy of
the deck and .spiceinit in $SIGNOFF_DIR/model-params/osc-k; every other deck runs beside them, one
at a time in the order above; the osc step waits for the streams and reads their oscpt lines
into the same tables in the same order and format (a table's rows are sorted by vctl either way);
phase 2's codes (two or three) then run at once, up to N - 1, each in its own folder osc-bC.
Why: signoff reruns the bench model at three corners for a planted fault after every other bench,
and CI has 120 minutes; the tables are two thirds of the bench's CPU time (benches/model.sh's
header). With --jobs 4 inside the bench at typ (run build/signoff/sspll.sim.model/spec/model/typ,
copied to build/hm-modelpar-j4-typ): 3 streams of 12 points each, 298 / 293 / 311 s of CPU, about
300 to 320 s of wall time for the 902 s of one after another; all 16 tables as in
tests/cases/model/params-typ.txt, entry for entry. A failed stream fails the script (after the
others have ended); an early exit ends the streams (each runs in its own session).
MODEL_DECKS_AFTER=FILE (set by benches/model.sh): every deck but the band streams waits for FILE,
which holds the path of the chain traces or nothing (then the chain deck runs here).
Each run's time in OUT's comments is its CPU time (user + sys, benches/lib/ngspice.sh, which
also appends it to $NGS_CPU_LOG when that is set).
--points V1,V2,... (with --bands, 2 to 5 vctl values; benches/loopgain.sh): each asked band at
those vctl values alone in bands.sp (adapt = 0), 3 ns points, no point of its rule.
--step-only (the loop bench's side run: benches/model-params.sh OUT --bands CODE --step-only): only
what `sspll-model step` reads is measured: the sampler (sspd-char.sh: sspd_lock_timing,
sspd_t_sample, sspd_td, sspd_tp, sspd_current), the filter (lpf deck: lpf_r1, lpf_c1, lpf_c2) and
the bands asked for (osc step); f_ref, div_ratio, pfd_div and pump_v_high as below. step runs the
loop core with ss_en 1, fll_en 0 and hold 0 (src/tools/model/step.cpp): with fll_en 0 the model
drops fb's edges before the pfd, so neither div_delay nor the pfd, retime or fllcp's pump act, with
hold 0 the hold divider is off, and the lock detector's reads and clk125's edges are only recorded
(src/model/loop.cpp). So the fllcp, helper, deadzone, retime, chain and lockdet decks are not run
(about 125 CPU-s at typ without lockdet, run build/model-typ) and their entries, which read_params
still requires, are written as placeholders (the model's test parameters, tests/model/test_model.cpp,
the blocks' typ header figures; the lock detector's as with --bands), after comment lines that say
NOT MEASURED and why. The file parses as any other (openloop below).
Taken from circuit headers or the corner, not measured: f_ref = 500e6 (the specification's
reference), pump_v_high = the corner's vdd (SIGNOFF_VDD, else the header's .param vdd),
div_ratio = 32 (div2 x hdiv4 x tspc4: div2.spice, hdiv4.spice, tspc4.spice; the chain deck
checks that fb's period is 32 source periods), pfd_div = 4 (pfd.spice: two tspc2 on each
input; the helper deck checks that each comparison comes 4 edges after the one before).
Left out, so that the model's defaults hold (they are optional in params.hpp): pump_v_knee (not
measured), fb_restart_random and fb_restart_seed (model options), fb_start_delay (hdiv4's
start-up after fll_en rises: not run, as hdiv4.spice says; the chain deck starts with en high).
Definitions where the model's and the circuit's differ (the comments of OUT give the figures):
  - the model's reference edge is the ref pin of the pulser (after its 50 ohm), as in
    sspd-char.sh; pfd_delay is from the pfd's own input pins (refo, fb) as params.hpp defines
    it, so the pulser's ref -> refo delay (printed as a comment) is not in the model's ref side;
    refdiv_delay is from the ref pin.
  - refdiv_phase and pfd_first_edge come from the states that refdiv4 and the pfd's dividers
    take at the operating point and at fll_en's rise in this deck; refdiv4 has no reset, so
    refdiv_phase is this run's, not a property of the circuit.
  - retime_setup is the larger of the setups of a capture rising and falling, floored at 0
    (params.hpp asks for one non-negative value); the raw figures are printed as comments.
  - fllcp_dead_zone is where the charge of a comparison crosses 1 fC; past it the charge grows
    about as the pump current times (|up - dn| less a smaller intercept), since the switch's
    drain node dumps a few fC at once (fllcp.spice): the line through the larger points is
    printed as a comment, and the model's hard switch gives less charge than it for wide
    pulses.
  - pfd_min_pulse is the later output's width near zero offset (the model's outputs both fall
    min_pulse after the later rise).
Cost, measured (CPU time of each ngspice run, user + sys; inside the bench model, all 16 bands,
runs build/model-typ and build/model-slow, a machine of 8 cores loaded with 10 to 16 runs):
                             typ          slow
  block decks                87 s         101 s
    lpf / fllcp              0.5 / 2.5 s  0.4 / 2.2 s
    helper / deadzone        25 / 21 s    32 / 22 s
    retime                   38 s         44 s
    chain                    (the divider search's 8.0 GHz point's traces, MODEL_CHAIN_TRACE)
  sspd-char.sh               248 s        248 s
  osc (16 bands)             1683 s       1682 s    (before its two phases: bands.sp alone, 35 to
                                                    38 points of 3 ns; see the osc step above)
The osc step in two phases (all bands, --step-only, --jobs 1, scripts/params-by-hand typ
build/h-b2/tp-typ on a machine loaded with 11 to 15 runs): phase 1 624 s (32 points of 0.8 ns, on
a trial of osc.sp with the held-off hdiv4 by a stand-in; the whole blocks, which osc.sp keeps,
cost about a quarter more), phase 2 245 s (codes 6 and 7, 2 points each); bands.sp alone took
2059 s at slow on that machine (1620 s in the CI run of commit 7b3088d); the other corners and
the estimates for CI's machine (about 810 / 950 / 1390 s at typ / slow / fast) in
notes/band-tables-points.md.
Run alone, the chain deck takes about 37 s at typ (build/hm-exp-blocks/chq). Before the cuts of
notes/model-bench-cost.md (build/hm-before-typ): helper 28 s, chain 98.5 s, sspd-char 316 s. The
osc deck, the signoff bench's own, sets the cost.
It exits non-zero on any ngspice failure, a missing or unparsed result, or a file that
read_params would reject: with all bands, build/bin/sspll-model openloop OUT must run (it
parses OUT); with some bands, it may fail only for want of a band that reaches 32 f_ref.
```
