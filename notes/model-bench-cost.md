# model bench: its own simulations cut from about 25 to about 14 CPU-minutes a corner

What was too slow: the bench `model` cost about 40 CPU-minutes a corner; the parts other than the
oscillator's band tables (the divider search, the block decks of benches/model-params.sh,
benches/sspd-char.sh and benches/model-noise.sh) took 25.6 CPU-minutes at typ, against the
10 aimed at.

How it was measured: the CPU time (user + sys) of every ngspice run, on a machine of 8 cores that
carried 10 to 16 ngspice runs at once throughout (CPU times on it read higher than on an idle
machine; each comparison below was run under that load). Before: the decks of commit 499761c run
from a clean copy (build/hm-pristine) with a timing wrapper, at typ, in build/hm-before-typ (the
header and netlist that signoff wrote for the baseline's run folder runs/model-typ); the one
band of osc that the script needs to run at all is not counted. The bench now logs every run's
CPU time itself (benches/lib/ngspice.sh, cpu.txt of the run folder; its last # line sums them by
part).

Before, typ (build/hm-before-typ, cpu.log), CPU s:

| part | runs | CPU s |
|---|---|---|
| divider search | 8.0 GHz point (351 s); 12.0 GHz point, the same 18 400 steps (not rerun) | about 700 |
| block decks | lpf 0.5, fllcp 2.5, helper 29, deadzone 21, retime 39, chain 98.5 | 190 |
| sspd-char | two full copies, 20 reference cycles | 316 |
| noise | osc_f0 22.6, osc_isf 224.4, 32 held-phase decks 44.3, ktc / pump / R1 2.3 (script: 298.1) | 298 |
| in all | | about 1500 |

## The cuts, each against the deck it replaces

1. The chain deck is not run by the bench. benches/model.sp at a 16 GHz source (the divider
   search's 8.0 GHz point) is the circuit, the drive and the step of benches/params/chain.sp, run
   longer: that point now writes the chain's traces, and model-params.sh reads div_delay from them
   (MODEL_CHAIN_TRACE; alone, as for the loop bench, it still runs its chain deck), from the same
   fb edges (2 to 6.1 ns). Check at typ: the 8.0 GHz point's traces (build/hm-before-typ/trace-80.txt)
   gave div_delay 5.809540e-10 s, the chain deck 5.809540e-10 s, the same fb edges (3.3374 and
   5.3334 ns). Saves the chain deck, 98.5 s.
2. The divider decks (model.sp, chain.sp) keep only the pfd's fb divider (xdf1 -> xdf2, two tspc2
   with their wires) behind the fb pin; the pfd's ref divider (ref held low), its flops and its
   reset gate are left out. Check, chain deck: typ 59.6 s against 98.5 s, the same fb edges and
   div_delay 5.809540e-10 s (build/hm-exp-blocks/chs); slow: div_delay 8.108660e-10 s, the same
   as the baseline's chain deck at slow (the baseline's runs/model-slow, chain-figures.txt), from the
   stand-in's 8.0 GHz run (build/hm-exp-div/slow-80).
3. The held-off hdiv4 on div2's Q pair (en = vss) stands in as its input followers and their off
   tails (the load on qp/qn). With no hdiv4 there at all the chain deck's edges moved by at most
   0.07 ps after start-up (fb 0.069 ps, div2 0.070 ps; 3 ns at typ, build/hm-exp-blocks/chs3
   against chq3) at 0.82 of the CPU time (26.6 against 32.6 s). Check of the stand-in with the
   pfd's (2.): the chain deck at typ 37.3 s, div_delay 5.809550e-10 s, fb edges the same to 0.1 ps
   (build/hm-exp-blocks/chq); in the bench, the 12.0 GHz points at typ and slow gave the
   baseline's worst period error and supply currents to every printed digit, and div_delay came
   within 0.001 ps at all three corners (tables below).
4. The divider decks and sspd-char save only the vectors they read (.save): the chain deck with
   every vector saved took 69.0 s against 59.6 s (build/hm-exp-blocks/chn against chs), the same
   figures.
5. The 8.0 GHz point settles one fb period, not five (NSET80 = 1). From the operating point the
   chain at 8.0 GHz divides from its first fb edge on: its first whole period was 32.37 source
   periods at typ and 32.13 at slow, every later one 31.92 to 32.07 (build/hm-before-typ/trace-80.txt;
   build/hm-exp-div/slow-80). The other points keep five: at 12.0 GHz at slow cml2cmos missed
   edges until about 7.3 ns and fb's first two periods were 88 and 95 source periods
   (build/hm-exp-div/slow-120); at typ the first was 32.27 and then 31.90 to 32.09
   (build/hm-exp-div/typ-120).
6. The helper deck has the sampler's loads in place of the extracted sspd (its switch gates on
   trk, trkb, pls, plsb and its wire capacitance from them; an nmos diode on ib_ss): refo comes
   off the pulser's own buffer. Check at typ: 22.4 s against 28.2 s; pfd_delay 585.0603 against
   585.0625 ps, refdiv_delay 560.113 against 560.123 ps, ref -> refo 143.510 against 143.517 ps,
   the rest the same (build/hm-exp-blocks/hns against build/hm-before-typ/p2/model-params).
7. sspd-char's copy B (the walk down) is clocked by ideal copies of copy A's trk, trkb, pls, plsb
   and fed a copy of the current A's bias block gives A's sspd, and is timed against A's ref pin:
   no second pulser and bias block. Check at typ: 242 s against 316 s (every vector saved in both);
   sspd_lock_timing 52.4048 against 52.4053 ps; the table on A's side the same, on B's side within
   0.15 uA (0.56 % of the 27 uA peak, 0.69 % of that point's own value, at -10 ps); Kpd 2.623
   against 2.624 uA/ps (build/hm-exp-sspd/rep against build/hm-before-typ/p2/model-params/sspd; the
   pulser timing line of rep was not measured, its probe names had changed).
8. Noise: 24 kicks, 11 cycles apart (NK, NCYC), against 32 kicks 12 cycles apart: the kicked
   transient 19.5 against 26.9 ns. 11 cycles is the fewest that isf.awk's windows allow (a kick's
   after-window, crossings 6 to 10, is the next one's before-window). Check at typ, one parameter
   file (build/hm-before-typ/params.txt), 32 held phases both: jitter_ps 0.1078 against 0.1077
   (0.09 %), white part 37.04 against 37.24 rad^2 Hz, Gamma_rms 0.380 against 0.383, the
   sampler's, pump's and R1's shares unchanged; the script 197.6 against 298.1 s
   (build/hm-exp-noise/v2-typ against build/hm-before-typ). 20 kicks 11 apart moved jitter_ps to
   0.1092 (1.4 %, white part 31.79, build/hm-exp-noise/v3-typ): not taken.

Tried and not taken:
- deadzone.sp and retime.sp at 40 ps at most a step (against 20): 27 % and 30 % less CPU time,
  but fllcp_dead_zone moved from 248.5 to 256.9 ps and retime_clk_to_q by 1.35 ps, retime_resolution
  by 1.0 ps (build/hm-exp-blocks/dz40, rt40). Both keep 20 ps. Their time points are mostly at
  the 20 ps bound (6237 of 9941 and 5996 of 7286), so the step, not the edges, sets their cost.
- Noise at 20 kicks, 11 cycles apart, and 16 held phases (against 32, 12 and 32): 184.5 s against
  298.1 s, but the jitter estimate moved from 0.1077 to 0.1095 ps (1.7 %): the white part read 28.5
  against 37.2 rad^2 Hz and the bound on the 1/f^3 part moved with the held phases
  (build/hm-exp-noise/v1-typ).
- The helper deck's operating point alone (a 10 ps run) takes 4.1 s of its 22 s.

## After

The whole bench, `signoff sim signoff/sspll.toml model --corner C -j 1 --out build/model-C`, with
/usr/bin/time around it (build/model-C.time; the oscillator's tables still at benches/osc.sp's
points of commit 499761c), CPU s from the bench's own cpu.txt:

| corner | divider (8.0 + 12.0 GHz) | block decks | sspd-char | noise | these four | osc | bench in all |
|---|---|---|---|---|---|---|---|
| typ | 296 (106 + 190) | 87 | 248 | 229 | 860 (14.3 min) | 1683 | 2559 (42.7 min) |
| slow | 291 (97 + 193) | 101 | 248 | 257 | 896 (14.9 min) | 1682 | 2594 (43.2 min) |
| fast | 432 (165 + 266) | 88 | 269 | 221 | 1011 (16.8 min) | 1957 | 2984 (49.7 min) |

Against about 1500 s (25 min) at typ before. These four parts stay above the 10 CPU-minutes aimed
at on this machine's load; on it the oscillator's 16 bands also took 1683 s against about 840 s
(14 minutes) in the osc bench's own header, so an unloaded machine may read about two thirds of
these times. What is left is set by counts that the checks above keep: the 12.0 GHz point's five
settling periods (190 s), sspd-char's 10 lead-in cycles (the 4 % settling check), the kicked
transient's 200 steps a cycle, and the 20 ps step of the retime and dead-zone decks.

Figures against the baseline (its runs/model-CORNER at typ and slow; its runs were stopped
during their osc step, so its bench printed no figures; at fast the decks of commit 499761c run
in build/hm-before-fast on this run's header and netlist, chain 139 s, helper 25 s, sspd-char
380 s of CPU): its block-deck figure files and sspd-char table, put into
this run's parameter file in place of this run's own (build/hm-mkbase.py, the osc tables being the
same deck's), give the model's figures below. Block figures, this run against the baseline:

| corner | pfd_delay ps | refdiv_delay ps | div_delay ps | sspd_lock_timing ps | sspd table, largest change |
|---|---|---|---|---|---|
| typ | 585.060 / 585.063 | 560.113 / 560.123 | 580.955 / 580.954 | 52.4048 / 52.4053 | 0.151 uA (0.56 % of the peak) |
| slow | 813.454 / 814.061 | 774.929 / 774.616 | 810.865 / 810.866 | 41.2985 / 41.3004 | 0.140 uA (0.78 % of the peak) |
| fast | 425.938 / 425.945 | 417.799 / 417.811 | 410.493 / 410.492 | 18.2351 / 18.2351 | 0.160 uA (0.50 % of the peak) |

fllcp_dead_zone, the retime figures, pfd_reset_delay, pfd_min_pulse, pfd_first_edge and
refdiv_phase are the same to the digit (decks not changed); the sampler stand-in moves pfd_delay
by 0.6 ps at slow, within the 1 ps aimed at.

Model figures, this run / the baseline's block figures with the same osc tables:

The jitter's second figure: benches/model-noise.sh of commit 499761c (32 kicks 12 cycles apart) on
this run's parameter file (build/hm-before-noise-typ, -slow: 315 and 349 s of CPU, against this
run's 233 and 261 s, cost.txt; band 7 at typ and 4 at slow, as in the bench); with the baseline's
block figures in the parameter file it reads the same.

| corner | fb_fmax_ghz | lock_us | bw_mhz | pm_deg | jitter_ps |
|---|---|---|---|---|---|
| typ | 12.0 / 12.0 | 3.1097 / 3.1097 | 45.108 / 45.115 | 60.04 / 60.04 | 0.1099 / 0.1099 |
| slow | 12.0 / 12.0 | 3.1097 / 3.1097 | 31.424 / 31.431 | 62.11 / 62.10 | 0.1088 / 0.1087 |
| fast | 12.0 / (not run) | 3.5036 / 3.5036 | 40.097 / 40.085 | 61.67 / 61.67 | 0.1098 / 0.1098 (this run's noise file with the baseline block figures; 32 kicks not run at fast) |

## The bench's CPU before the divider's fixed points and the tables' two phases

From the header of benches/model.sh as it stood until commit ebbc823:

```
The whole bench's CPU time (its ngspice runs, cpu.txt), runs build/model-CORNER on a machine of 8
cores loaded with 10 to 16 runs, the oscillator's tables from the 3 ns points that
benches/params/bands.sp now holds (notes/model-band-tables.md); in the clean-clone CI run of commit
7dd083b (8 cores, 8 to 10 runs): 2621 / 2667 / 2825 s in all, of which the tables 1801 / 1844 /
1916 s:
                 divider  block decks  sspd-char  noise   these four   osc     in all
  typ            296 s    87 s         248 s      229 s   14.3 min     1683 s  42.4 min
  slow           291 s    101 s        248 s      257 s   14.9 min     1682 s  43.0 min
  fast           432 s    88 s         269 s      221 s   16.8 min     1957 s  49.5 min
(before the cuts of notes/model-bench-cost.md, at typ: about 700, 190, 316 and 298 s, 25 min).
#
```
