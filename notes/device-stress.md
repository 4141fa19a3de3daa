# Device stress: the oscillator at its tuning ends at every corner, and the loop at fast

Development benches for the datasheet (benches/datasheet/; not sign-off benches, not in
signoff/*.toml). Every figure here is from ngspice on the schematic blocks with the macro's
estimated wire loads and the sampler as its **extracted layout** (build/extracted/sspd.spice,
capacitance only; benches/vco/osc_dev.sh and benches/datasheet/lib.sh take it by default, as
scripts/loop-by-hand does; the run decks' sspd subcircuit is that file's). Corner fast: ff / bcs,
vdd 1.26 V, vddh 2.625 V, 0 C. Runs of 2026-12-20 from the worktree at commit f108a61 with
benches/datasheet/ as committed beside this note, but for the section "The oscillator at every
corner on the present circuits" (runs of 2026-12-23 on commit 5f3fd36, typ, slow and fast).

## Summary: what passes its limit, and what the design could do
The table's figures are at fast. The vco core and the powered-down hdiv4 tails pass vce_max at typ
and slow too (the oscillator runs at every corner, below); the cmlbuf tails at fast alone.
Only npn13G2 collector-emitter passes a limit; no sg13_lv terminal pair reaches 1.6 V, and no
npn13G2 base-emitter or base-collector pair comes near its limit (worst |Vbe| 1.076 V, worst
|Vbc| 2.214 V against 5.1 V).

| block, instances | worst Vce (oscillator runs / loop runs) | limit | what the design could do |
|---|---|---|---|
| vco core, xq1 xq2 | 2.013 V (code 15, vctl 0.95 V) / 2.000 V | 1.6 V | The crest is the tank's top (3.22 V: vddh plus the swing) over the common emitter (1.26 V): run the core from a lower rail of its own (about 2.1 V) or with less tail current and swing (at a cost in phase noise), or raise the base bias as far as the forward base-collector at the trough allows; npn13G2v (vce_max 2.2 V in its card) has the margin but less fT. |
| hdiv4, both (I with the helper off, Q held off for ever): xqb3 xqb4, xqa3 xqa4, xqbm7 xqbs7, xqam7 xqas7 | 2.213 / 2.041 / 1.830 / 1.634 V; loop 2.181 / 2.011 / 1.767 V (xqam7/xqas7 under 1.6 V there) | 1.6 V | These are the followers' and latches' tail transistors with en = 0: no current, base and emitter at 0 V, the collector on the followers' or latches' nodes (1.6 to 2.2 V). Cascode each tail (two devices share the 2.2 V), or pull the tails' emitters up to vdd when en = 0; the Q side's dummy could be a passive load (its follower bases, 5.8 fF a side) with no device left to stress; npn13G2v (2.2 V) would still be 13 mV short at fast. |
| cmlbuf tails, xqta xqtb xqtc (I and Q) | 1.721 V / 1.694 V | 1.6 V | The pair's common emitter (up to 1.82 V) sits on a tail with only 0.11 V across its degeneration: a larger degeneration resistor (lifting the tail's emitter by 0.15 V or more at the same current) or a lower input common mode from div2 brings it under. |

Near their limit but under it: the varactors' gate-to-bulk, 1.580 V (xv.xv2, code 0, vctl
0.95 V; a thick-oxide varactor or a lower gate bias from the vddh divider would add margin); the
reference divider's first TSPC stage in the loop, 1.565 V drain to source (its dynamic node
undershoots the ground on the clock edge; a smaller coupling device or a slower clock edge would
add margin).

The stress of the powered-down hdiv4 is static (over at every time point of every run, also in
the operating point); that of the core and the buffers' tails comes with the swing (the core
over at about 57 % of the time points, around the crests).

## How it is measured
- Limits (the kit's model cards): 1.6 V for every terminal pair of sg13_lv (the PSP model gives
  VGS_MAX to VSB_MAX; ngspice does not check them for an OSDI model); npn13G2 vbe_max 1.6 V,
  vce_max 1.6 V, vbc_max 5.1 V. The substrate pairs of npn13G2 have no limit in the model: they
  are printed, not judged.
- No device missed: each run writes ngspice's flattened netlist (`listing expand`) and
  benches/datasheet/stress.py takes every N device whose model is one of the kit's
  sg13g2_lv_nmos/pmos cards (the standard cells' transistors and the rfmode=1 varactors
  included) and every Q device of npn13G2's VBIC card, with npn13G2's substrate at the far end of
  its Rsub (the subcircuit's bn). In the loop deck the flattened netlist holds 622 N devices
  (532 sg13_lv, 74 rppd, 16 rhigh) and 114 Q devices: all 532 and all 114 are measured; the
  oscillator deck 194 sg13_lv and 114 npn13G2. The node voltages are saved (the loop deck saves
  exactly the terminal nodes: a first ngspice pass writes the listing and stress.py makes the
  .save line), and for each instance the largest |V| over the run between each pair of its
  terminals (d g s b; c b e substrate) is read with its time. A terminal node that was not saved
  fails the measurement. stress.py's tests: benches/datasheet/test_stress.sh (known answers,
  the worst picked in both orders, bad inputs fail).
- ngspice's own check: `.option warn=1` makes ngspice 45's built-in VBIC print, at every accepted
  time point, one line per npn13G2 and kind that passes its limit, e.g.
  `Instance: q.xh4q.xqbs7.qnpn13g2 Model: xh4q.xqbs7:npn13g2_nx_vbic Time: 0 |Vce|=1.82945 has exceeded Vce_max=1.6`.
  Its counters are one per kind (Vbe, Vbc, Vce) for the whole circuit, not per instance, and
  stop at `maxwarns`, whose default in ngspice's source is 5, so that a run with the default
  prints five Vce lines in all, however many devices pass (a check on one npn13G2 with
  maxwarns=3 printed exactly three). The benches set maxwarns=10000000
  and count the lines per instance. In every run below the lines were all |Vce| (no Vbe, no
  Vbc), the (instance, pair) that ngspice flagged were exactly those over the limit by the node
  voltages, and the worst |Vce| it printed agreed with the node figure within 0.01 mV for each.

## The oscillator: band code 0 and 15, vctl 0.25 and 0.95 V
`benches/datasheet/osc_stress.sh fast` (JOBS=1), run folder build/datasheet/osc-stress-fast:
the oscillator bench's netlist (vco, coil, bias, pulser, sspd, div2, both cmlbuf into 30 fF,
both hdiv4, cml2cmos; the helper off, fll_en = 0, as in the closed loop; the sampler's pump off,
ss_en = 0, as in that bench) at each point from the circuit's operating point and the bench's
24 mA, 10 ps kick, 3 ns at a 1 ps step. CPU 27.1 / 27.2 / 24.2 / 24.5 s for c0/0.25, c0/0.95,
c15/0.25, c15/0.95 (an identical earlier run, build/datasheet/osc-stress-fast-first, two at
once on a more loaded machine: 35 to 41 s). ngspice's SOA lines: 65043 / 64801 / 65767 / 65542,
for the same 24 (instance, Vce) at each point. The figures over the whole run and from 1 ns on
(after the kick) name the same instances over the limit; the worst values differ by 0.044 V at
most (the buffers' tails, higher in the first ns).

Over the limit (24 at every point; worst of the four points):

| instance | pair | worst V | limit V | worst in | over in |
|---|---|---|---|---|---|
| xh4i.xqb4 | vce | 2.213 | 1.6 | c0/0.95 | 4 of 4 |
| xh4i.xqb3 | vce | 2.213 | 1.6 | c0/0.95 | 4 of 4 |
| xh4q.xqb4 | vce | 2.212 | 1.6 | c0/0.95 | 4 of 4 |
| xh4q.xqb3 | vce | 2.212 | 1.6 | c0/0.95 | 4 of 4 |
| xh4i.xqa3 | vce | 2.041 | 1.6 | c0/0.95 | 4 of 4 |
| xh4q.xqa3 | vce | 2.040 | 1.6 | c0/0.95 | 4 of 4 |
| xh4q.xqa4 | vce | 2.040 | 1.6 | c0/0.25 | 4 of 4 |
| xh4i.xqa4 | vce | 2.040 | 1.6 | c0/0.25 | 4 of 4 |
| xv.xq1 | vce | 2.013 | 1.6 | c15/0.95 | 4 of 4 |
| xv.xq2 | vce | 2.013 | 1.6 | c15/0.95 | 4 of 4 |
| xh4i.xqbm7 | vce | 1.830 | 1.6 | c0/0.95 | 4 of 4 |
| xh4i.xqbs7 | vce | 1.830 | 1.6 | c0/0.95 | 4 of 4 |
| xh4q.xqbm7 | vce | 1.830 | 1.6 | c0/0.95 | 4 of 4 |
| xh4q.xqbs7 | vce | 1.830 | 1.6 | c0/0.95 | 4 of 4 |
| xbufq.xqta | vce | 1.721 | 1.6 | c0/0.95 | 4 of 4 |
| xbufq.xqtb | vce | 1.721 | 1.6 | c0/0.95 | 4 of 4 |
| xbufq.xqtc | vce | 1.721 | 1.6 | c0/0.95 | 4 of 4 |
| xbufi.xqta | vce | 1.720 | 1.6 | c0/0.95 | 4 of 4 |
| xbufi.xqtb | vce | 1.720 | 1.6 | c0/0.95 | 4 of 4 |
| xbufi.xqtc | vce | 1.720 | 1.6 | c0/0.95 | 4 of 4 |
| xh4i.xqas7 | vce | 1.634 | 1.6 | c0/0.95 | 4 of 4 |
| xh4i.xqam7 | vce | 1.634 | 1.6 | c0/0.95 | 4 of 4 |
| xh4q.xqam7 | vce | 1.634 | 1.6 | c0/0.95 | 4 of 4 |
| xh4q.xqas7 | vce | 1.634 | 1.6 | c0/0.95 | 4 of 4 |

The two figures inferred from the netlists, measured:
- The varactors' gate-to-bulk: 1.501 V at vctl 0.25 V (code 0; 1.484 V at code 15) and 1.580 V
  at vctl 0.95 V (code 0, xv.xv2; 1.548 V at code 15): under 1.6 V by 20 mV at worst, and
  largest at the high end of vctl, where the tank swings most. The gate sits on the vddh divider
  (nvg) plus the tank's swing through xcv1/xcv2, so gate-to-bulk hardly depends on vctl;
  gate-to-channel (vgs = vgd, drain and source on vctl) is what vctl moves: 1.254 V at 0.25 V,
  0.633 V at 0.95 V.
- The core's collector-emitter at its crest: 1.997 to 2.013 V over the four points (xv.xq1 at
  c15/0.95), over vce_max 1.6 V at every point and in the loop (2.000 V); flagged by ngspice at
  1659 to 1730 of the some 3040 time points of each run (at the crests).

Worst per block and terminal pair over the four points (`stress.py combine --md`, the run's
combined-all.md; t is the time of the worst in its run; bold: over the limit; xb is the bias,
xv the vco, xh4i/xh4q the two hdiv4, xc2c cml2cmos, xlfl the bench's stand-in for fllcp's
input diode):

| block | device | pair | worst V | instance | run | t ns | limit V |
|---|---|---|---|---|---|---|---|
| xb | sg13_lv | vdb | 1.260 | xb.xmipn | c15/0.95 | 0.07 | 1.6 |
| xb | sg13_lv | vds | 1.260 | xb.xmipn | c15/0.95 | 0.07 | 1.6 |
| xb | sg13_lv | vgb | 1.260 | xb.xmipp | c0/0.25 | 0.00 | 1.6 |
| xb | sg13_lv | vgd | 1.260 | xb.xmipn | c15/0.95 | 0.07 | 1.6 |
| xb | sg13_lv | vgs | 1.260 | xb.xmipp | c0/0.25 | 0.00 | 1.6 |
| xb | sg13_lv | vsb | 0.416 | xb.xmncb | c15/0.95 | 0.08 | 1.6 |
| xbufi | npn13G2 | vbc | 0.883 | xbufi.xqta | c0/0.95 | 0.27 | 5.1 |
| xbufi | npn13G2 | vbe | 0.946 | xbufi.xq1a | c0/0.95 | 0.10 | 1.6 |
| xbufi | npn13G2 | vbsub | 2.753 | xbufi.xq1a | c0/0.95 | 0.21 | none |
| xbufi | npn13G2 | vce | **1.720** | xbufi.xqta | c0/0.95 | 0.27 | 1.6 |
| xbufi | npn13G2 | vcsub | 2.639 | xbufi.xq2a | c15/0.95 | 0.13 | none |
| xbufi | npn13G2 | vesub | 1.824 | xbufi.xq1a | c0/0.95 | 0.21 | none |
| xbufq | npn13G2 | vbc | 0.884 | xbufq.xqta | c0/0.95 | 0.24 | 5.1 |
| xbufq | npn13G2 | vbe | 0.942 | xbufq.xq1a | c0/0.95 | 0.13 | 1.6 |
| xbufq | npn13G2 | vbsub | 2.751 | xbufq.xq1a | c0/0.95 | 0.24 | none |
| xbufq | npn13G2 | vce | **1.721** | xbufq.xqta | c0/0.95 | 0.24 | 1.6 |
| xbufq | npn13G2 | vcsub | 2.639 | xbufq.xq2a | c15/0.95 | 0.16 | none |
| xbufq | npn13G2 | vesub | 1.825 | xbufq.xq1a | c0/0.95 | 0.24 | none |
| xc2c | sg13_lv | vdb | 1.260 | xc2c.xap1 | c0/0.25 | 0.17 | 1.6 |
| xc2c | sg13_lv | vds | 1.260 | xc2c.xas1 | c0/0.95 | 0.10 | 1.6 |
| xc2c | sg13_lv | vgb | 1.260 | xc2c.xan1 | c0/0.95 | 0.10 | 1.6 |
| xc2c | sg13_lv | vgd | 1.260 | xc2c.xau1 | c0/0.95 | 0.10 | 1.6 |
| xc2c | sg13_lv | vgs | 1.260 | xc2c.xas1 | c0/0.95 | 0.10 | 1.6 |
| xc2c | sg13_lv | vsb | 1.260 | xc2c.xas1 | c0/0.95 | 0.10 | 1.6 |
| xdiv | npn13G2 | vbc | 0.718 | xdiv.xqs5 | c0/0.95 | 2.15 | 5.1 |
| xdiv | npn13G2 | vbe | 1.076 | xdiv.xqs3 | c0/0.95 | 0.11 | 1.6 |
| xdiv | npn13G2 | vbsub | 2.753 | xdiv.xqm3 | c0/0.95 | 0.21 | none |
| xdiv | npn13G2 | vce | 1.219 | xdiv.xqs5 | c0/0.25 | 2.79 | 1.6 |
| xdiv | npn13G2 | vcsub | 2.753 | xdiv.xqm2 | c0/0.95 | 0.21 | none |
| xdiv | npn13G2 | vesub | 1.998 | xdiv.xqs1 | c0/0.95 | 2.16 | none |
| xh4i | sg13_lv | vdb | 0.003 | xh4i.xsam7 | c0/0.95 | 0.09 | 1.6 |
| xh4i | sg13_lv | vds | 0.003 | xh4i.xsam7 | c0/0.95 | 0.09 | 1.6 |
| xh4i | sg13_lv | vgb | 0.000 | xh4i.xsb | c0/0.25 | 0.00 | 1.6 |
| xh4i | sg13_lv | vgd | 0.003 | xh4i.xsam7 | c0/0.95 | 0.09 | 1.6 |
| xh4i | sg13_lv | vgs | 0.000 | xh4i.xsb | c0/0.25 | 0.00 | 1.6 |
| xh4i | sg13_lv | vsb | 0.000 | xh4i.xsb | c0/0.25 | 0.00 | 1.6 |
| xh4i | npn13G2 | vbc | 2.214 | xh4i.xqb4 | c0/0.95 | 0.09 | 5.1 |
| xh4i | npn13G2 | vbe | 0.711 | xh4i.xqa1 | c0/0.95 | 0.21 | 1.6 |
| xh4i | npn13G2 | vbsub | 2.753 | xh4i.xqa1 | c0/0.95 | 0.21 | none |
| xh4i | npn13G2 | vce | **2.213** | xh4i.xqb4 | c0/0.95 | 0.11 | 1.6 |
| xh4i | npn13G2 | vcsub | 2.626 | xh4i.xqas1 | c0/0.95 | 0.49 | none |
| xh4i | npn13G2 | vesub | 2.257 | xh4i.xqam1 | c0/0.95 | 0.21 | none |
| xh4q | sg13_lv | vdb | 0.003 | xh4q.xsam7 | c0/0.95 | 0.04 | 1.6 |
| xh4q | sg13_lv | vds | 0.003 | xh4q.xsam7 | c0/0.95 | 0.04 | 1.6 |
| xh4q | sg13_lv | vgb | 0.000 | xh4q.xsb | c0/0.25 | 0.00 | 1.6 |
| xh4q | sg13_lv | vgd | 0.003 | xh4q.xsam7 | c0/0.95 | 0.04 | 1.6 |
| xh4q | sg13_lv | vgs | 0.000 | xh4q.xsb | c0/0.25 | 0.00 | 1.6 |
| xh4q | sg13_lv | vsb | 0.000 | xh4q.xsb | c0/0.25 | 0.00 | 1.6 |
| xh4q | npn13G2 | vbc | 2.214 | xh4q.xqb3 | c0/0.95 | 0.06 | 5.1 |
| xh4q | npn13G2 | vbe | 0.709 | xh4q.xqa1 | c0/0.95 | 0.24 | 1.6 |
| xh4q | npn13G2 | vbsub | 2.751 | xh4q.xqa1 | c0/0.95 | 0.24 | none |
| xh4q | npn13G2 | vce | **2.212** | xh4q.xqb4 | c0/0.95 | 0.14 | 1.6 |
| xh4q | npn13G2 | vcsub | 2.626 | xh4q.xqam1 | c0/0.95 | 0.08 | none |
| xh4q | npn13G2 | vesub | 2.257 | xh4q.xqam1 | c0/0.95 | 0.24 | none |
| xlfl | sg13_lv | vdb | 0.405 | xlfl | c15/0.95 | 0.08 | 1.6 |
| xlfl | sg13_lv | vds | 0.405 | xlfl | c15/0.95 | 0.08 | 1.6 |
| xlfl | sg13_lv | vgb | 0.405 | xlfl | c15/0.95 | 0.08 | 1.6 |
| xlfl | sg13_lv | vgd | 0.000 | xlfl | c0/0.25 | 0.00 | 1.6 |
| xlfl | sg13_lv | vgs | 0.405 | xlfl | c15/0.95 | 0.08 | 1.6 |
| xlfl | sg13_lv | vsb | 0.000 | xlfl | c0/0.25 | 0.00 | 1.6 |
| xpul | sg13_lv | vdb | 1.336 | xpul.xa2.xn0 | c0/0.95 | 1.11 | 1.6 |
| xpul | sg13_lv | vds | 1.431 | xpul.xb3.xp1 | c0/0.95 | 2.61 | 1.6 |
| xpul | sg13_lv | vgb | 1.336 | xpul.xg1.xn0 | c0/0.95 | 1.11 | 1.6 |
| xpul | sg13_lv | vgd | 1.323 | xpul.xa2.xn0 | c0/0.95 | 0.08 | 1.6 |
| xpul | sg13_lv | vgs | 1.325 | xpul.xa2.xn0 | c0/0.95 | 0.08 | 1.6 |
| xpul | sg13_lv | vsb | 1.291 | xpul.xtgn | c15/0.25 | 1.06 | 1.6 |
| xsspd | sg13_lv | vdb | 1.279 | xsspd.x19 | c15/0.95 | 1.14 | 1.6 |
| xsspd | sg13_lv | vds | 1.260 | xsspd.x39 | c0/0.95 | 0.16 | 1.6 |
| xsspd | sg13_lv | vgb | 1.325 | xsspd.x43 | c0/0.95 | 1.12 | 1.6 |
| xsspd | sg13_lv | vgd | 1.260 | xsspd.x50 | c0/0.95 | 0.16 | 1.6 |
| xsspd | sg13_lv | vgs | 1.261 | xsspd.x50 | c0/0.25 | 1.23 | 1.6 |
| xsspd | sg13_lv | vsb | 1.279 | xsspd.x20 | c15/0.95 | 1.14 | 1.6 |
| xv | sg13_lv | vdb | 1.255 | xv.xmt | c0/0.95 | 0.04 | 1.6 |
| xv | sg13_lv | vds | 1.255 | xv.xmt | c0/0.95 | 0.04 | 1.6 |
| xv | sg13_lv | vgb | 1.580 | xv.xv2 | c0/0.95 | 1.19 | 1.6 |
| xv | sg13_lv | vgd | 1.325 | xv.xqb0 | c15/0.95 | 1.17 | 1.6 |
| xv | sg13_lv | vgs | 1.331 | xv.xpa0 | c15/0.95 | 1.17 | 1.6 |
| xv | sg13_lv | vsb | 0.981 | xv.xs1 | c0/0.95 | 1.19 | 1.6 |
| xv | npn13G2 | vbc | 2.149 | xv.xq1 | c0/0.95 | 1.16 | 5.1 |
| xv | npn13G2 | vbe | 1.005 | xv.xq2 | c15/0.95 | 0.01 | 1.6 |
| xv | npn13G2 | vbsub | 2.188 | xv.xq1 | c0/0.95 | 0.03 | none |
| xv | npn13G2 | vce | **2.013** | xv.xq1 | c15/0.95 | 2.93 | 1.6 |
| xv | npn13G2 | vcsub | 3.217 | xv.xq2 | c0/0.95 | 1.19 | none |
| xv | npn13G2 | vesub | 1.255 | xv.xq1 | c0/0.95 | 0.04 | none |

## The oscillator at every corner on the present circuits
`benches/datasheet/osc_stress.sh typ`, `slow` and `fast` (JOBS=4; typ and slow side by side on 8
cores, then fast alone; run folders build/datasheet/osc-stress-typ, -slow and -fast-now), runs of
2026-12-23 on commit 5f3fd36: the circuits of the recorded run (the clean-clone CI run of commit
0431199) with the lock detector's front end and first flops on the tank (the view lockdet_reads),
and the sampler as that run's extracted netlist (its sign-off folder's netlists/sspd.spice, through
SSPD_CELL). The same four points and the same 3 ns from the kick as above; 496 instances a run (382
sg13_lv, 114 npn13G2), none left out; ngspice's SOA lines flag exactly the (instance, pair) over the
limit by the node voltages, their worst values within 0.01 mV. CPU 62 to 76 s a point at typ and
slow, 115 to 122 s at fast (no .nodeset here: every point's operating point by ngspice's dynamic
gmin stepping).

Worst collector-emitter over the four points (the whole run; the core's from 1 ns on, after the
kick, in brackets):

| group | typ (vdd 1.2 V, vddh 2.5 V, 27 C) | slow (1.14 / 2.375 V, 100 C) | fast (1.26 / 2.625 V, 0 C) | limit |
|---|---|---|---|---|
| vco core xv.xq1 xq2 (code 15, vctl 0.95 V) | **1.973** (1.967) V | **1.987** (1.986) V | **2.013** (2.013) V | 1.6 V |
| hdiv4 tails xqb3 xqb4, en = 0 | **2.150** V | **2.147** V | **2.213** V | 1.6 V |
| hdiv4 tails xqa3 xqa4 | **1.981** V | **1.950** V | **2.041** V | 1.6 V |
| hdiv4 tails xqbm7 xqbs7 | **1.831** V | **1.916** V | **1.830** V | 1.6 V |
| hdiv4 tails xqam7 xqas7 | **1.639** V | **1.681** V | **1.634** V | 1.6 V |
| cmlbuf tails xqta xqtb xqtc | 1.571 V | 1.466 V | **1.720** V | 1.6 V |
| (instance, pair) over the limit | 18 | 18 | 24 | |

- The core and the powered-down hdiv4 tails pass vce_max at every corner. The lower supplies of
  typ and slow do not bring them under: from fast to slow vddh falls by 0.25 V and the core's
  worst by 26 mV (typ's is the lowest of the three), the xqb tails' by 66 mV, and the xqbm7 /
  xqam7 tails read higher at slow than at fast. Why the core's crest hardly follows vddh was not
  traced; its fixes (above) are the same at every corner.
- The cmlbuf tails pass it at fast alone: at typ and slow they stay 29 and 134 mV under it.
- The fast figures are those of the runs on commit f108a61 above within 1 mV (the cmlbuf tails
  1.720 against 1.721 V); the varactor's gate-to-bulk reads 1.572 V against 1.580 V, the nearest
  sg13_lv pair to its limit at every corner (1.486 V at typ, 1.434 V at slow).
- At typ and slow no npn13G2 base-emitter or base-collector pair nears its limit (base-emitter
  1.066 V at most, in div2; base-collector 2.152 V, the hdiv4 tails).

## The loop: 10 reference cycles at fast, pump off and on
`benches/datasheet/loop_stress.sh fast off` and `... fast on`, run folders
build/datasheet/loop-stress-fast-off and -on: the loop bench's deck (benches/loop.sp with the
header, cells and levels that benches/loop.sh gives it; helper off, no hold, no pd) from the
fast presets (band 12, vctl 0.733 V, first reference edge at 498 ps, no phase step), 10
reference cycles (20.6 ns) at the bench's 1.25 ps step. With the pump off (ss_en = 0, as
scripts/loop-presets runs it) vctl stays at its preset and the oscillator runs free near
16 GHz; with the pump on (ss_en = vdd) the pump's pair and switches work and the loop pulls in
from the bench's starting error. Either way the loop sits near its preset, band 12 at 0.733 V,
not at the band or vctl ends (those are the oscillator runs above). CPU 311 s (off) and 370 s
(on), plus 1.3 and 1.7 s for the listing pass. ngspice's SOA lines: 297311 (off), 297783 (on),
for the same 20 (instance, Vce); from 4 ns on the same 20 stay over, their worst values within
0.02 V of the whole run's.

Over the limit (20 in each run; worst of the two):

| instance | pair | worst V | limit V | worst in | over in |
|---|---|---|---|---|---|
| xdut.xhd4i.xqb4 | vce | 2.180 | 1.6 | pump off | 2 of 2 |
| xdut.xhd4i.xqb3 | vce | 2.180 | 1.6 | pump off | 2 of 2 |
| xdut.xhd4q.xqb4 | vce | 2.180 | 1.6 | pump off | 2 of 2 |
| xdut.xhd4q.xqb3 | vce | 2.180 | 1.6 | pump off | 2 of 2 |
| xdut.xhd4i.xqa4 | vce | 2.011 | 1.6 | pump off | 2 of 2 |
| xdut.xhd4i.xqa3 | vce | 2.011 | 1.6 | pump off | 2 of 2 |
| xdut.xhd4q.xqa3 | vce | 2.011 | 1.6 | pump off | 2 of 2 |
| xdut.xhd4q.xqa4 | vce | 2.011 | 1.6 | pump off | 2 of 2 |
| xdut.xvco.xq1 | vce | 2.001 | 1.6 | pump off | 2 of 2 |
| xdut.xvco.xq2 | vce | 1.994 | 1.6 | pump on | 2 of 2 |
| xdut.xhd4i.xqbm7 | vce | 1.767 | 1.6 | pump off | 2 of 2 |
| xdut.xhd4i.xqbs7 | vce | 1.767 | 1.6 | pump off | 2 of 2 |
| xdut.xhd4q.xqbm7 | vce | 1.767 | 1.6 | pump off | 2 of 2 |
| xdut.xhd4q.xqbs7 | vce | 1.767 | 1.6 | pump off | 2 of 2 |
| xdut.xbufi.xqta | vce | 1.694 | 1.6 | pump off | 2 of 2 |
| xdut.xbufi.xqtb | vce | 1.694 | 1.6 | pump off | 2 of 2 |
| xdut.xbufi.xqtc | vce | 1.694 | 1.6 | pump off | 2 of 2 |
| xdut.xbufq.xqta | vce | 1.691 | 1.6 | pump off | 2 of 2 |
| xdut.xbufq.xqtb | vce | 1.691 | 1.6 | pump off | 2 of 2 |
| xdut.xbufq.xqtc | vce | 1.691 | 1.6 | pump off | 2 of 2 |

(xqam7/xqas7 of the hdiv4 read 1.634 V in the oscillator deck at code 0 and 15 and stay under
1.6 V at the loop's band 12.) No sg13_lv terminal pair passes 1.6 V in the loop; the nearest is
the reference divider's first TSPC stage (xdut.xrdiv.x1.xpex and .xp2, drain to source 1.565 V
with the pump on, 1.505 V off): its dynamic node x undershoots to about -0.30 V below ground on
the clock's edge (xpex's drain is x, its source vdd), 35 mV from the limit; then the varactors'
gate-to-bulk 1.503 V and the retiming flop's xpoaim/xpobim 1.462 V.

Worst per block and terminal pair over the two runs (`stress.py combine --md` of their
stress-all.tsv, build/datasheet/loop-combined-all.md; blocks are the macro's instances):

| block | device | pair | worst V | instance | run | t ns | limit V |
|---|---|---|---|---|---|---|---|
| xdut.xbias | sg13_lv | vdb | 1.260 | xdut.xbias.xmipn | pump off | 0.95 | 1.6 |
| xdut.xbias | sg13_lv | vds | 1.260 | xdut.xbias.xmipn | pump off | 0.95 | 1.6 |
| xdut.xbias | sg13_lv | vgb | 1.260 | xdut.xbias.xmipp | pump off | 0.00 | 1.6 |
| xdut.xbias | sg13_lv | vgd | 1.260 | xdut.xbias.xmipn | pump off | 0.95 | 1.6 |
| xdut.xbias | sg13_lv | vgs | 1.260 | xdut.xbias.xmipp | pump off | 0.00 | 1.6 |
| xdut.xbias | sg13_lv | vsb | 0.416 | xdut.xbias.xmncb | pump off | 0.30 | 1.6 |
| xdut.xbufi | npn13G2 | vbc | 0.862 | xdut.xbufi.xqta | pump off | 0.65 | 5.1 |
| xdut.xbufi | npn13G2 | vbe | 0.918 | xdut.xbufi.xq2a | pump off | 0.28 | 1.6 |
| xdut.xbufi | npn13G2 | vbsub | 2.689 | xdut.xbufi.xq1a | pump off | 0.65 | none |
| xdut.xbufi | npn13G2 | vce | **1.694** | xdut.xbufi.xqta | pump off | 0.65 | 1.6 |
| xdut.xbufi | npn13G2 | vcsub | 2.639 | xdut.xbufi.xq2a | pump off | 0.65 | none |
| xdut.xbufi | npn13G2 | vesub | 1.784 | xdut.xbufi.xq1a | pump off | 0.65 | none |
| xdut.xbufq | npn13G2 | vbc | 0.859 | xdut.xbufq.xqta | pump off | 0.62 | 5.1 |
| xdut.xbufq | npn13G2 | vbe | 0.917 | xdut.xbufq.xq1a | pump off | 0.25 | 1.6 |
| xdut.xbufq | npn13G2 | vbsub | 2.686 | xdut.xbufq.xq2a | pump off | 0.62 | none |
| xdut.xbufq | npn13G2 | vce | **1.691** | xdut.xbufq.xqta | pump off | 0.62 | 1.6 |
| xdut.xbufq | npn13G2 | vcsub | 2.639 | xdut.xbufq.xq1a | pump off | 0.62 | none |
| xdut.xbufq | npn13G2 | vesub | 1.780 | xdut.xbufq.xq1a | pump off | 0.62 | none |
| xdut.xc2c | sg13_lv | vdb | 1.260 | xdut.xc2c.xap1 | pump off | 0.84 | 1.6 |
| xdut.xc2c | sg13_lv | vds | 1.260 | xdut.xc2c.xas1 | pump off | 0.78 | 1.6 |
| xdut.xc2c | sg13_lv | vgb | 1.260 | xdut.xc2c.xan1 | pump off | 0.78 | 1.6 |
| xdut.xc2c | sg13_lv | vgd | 1.260 | xdut.xc2c.xau1 | pump off | 0.78 | 1.6 |
| xdut.xc2c | sg13_lv | vgs | 1.260 | xdut.xc2c.xas1 | pump off | 0.78 | 1.6 |
| xdut.xc2c | sg13_lv | vsb | 1.260 | xdut.xc2c.xas1 | pump off | 0.78 | 1.6 |
| xdut.xdiv | npn13G2 | vbc | 0.701 | xdut.xdiv.xqs5 | pump off | 2.67 | 5.1 |
| xdut.xdiv | npn13G2 | vbe | 1.012 | xdut.xdiv.xqm4 | pump off | 0.57 | 1.6 |
| xdut.xdiv | npn13G2 | vbsub | 2.689 | xdut.xdiv.xqm3 | pump off | 0.65 | none |
| xdut.xdiv | npn13G2 | vce | 1.198 | xdut.xdiv.xqs5 | pump on | 5.50 | 1.6 |
| xdut.xdiv | npn13G2 | vcsub | 2.689 | xdut.xdiv.xqm2 | pump off | 0.65 | none |
| xdut.xdiv | npn13G2 | vesub | 1.981 | xdut.xdiv.xqs1 | pump on | 1.68 | none |
| xdut.xdiv4 | sg13_lv | vdb | 1.260 | xdut.xdiv4.x1.xn2 | pump off | 0.85 | 1.6 |
| xdut.xdiv4 | sg13_lv | vds | 1.260 | xdut.xdiv4.x1.xn4 | pump off | 0.72 | 1.6 |
| xdut.xdiv4 | sg13_lv | vgb | 1.260 | xdut.xdiv4.x1.xp2 | pump off | 0.97 | 1.6 |
| xdut.xdiv4 | sg13_lv | vgd | 1.260 | xdut.xdiv4.x1.xp3 | pump off | 0.97 | 1.6 |
| xdut.xdiv4 | sg13_lv | vgs | 1.260 | xdut.xdiv4.x1.xpex | pump off | 0.00 | 1.6 |
| xdut.xdiv4 | sg13_lv | vsb | 1.088 | xdut.xdiv4.x1.xn2 | pump off | 0.85 | 1.6 |
| xdut.xfllcp | sg13_lv | vdb | 1.264 | xdut.xfllcp.xih.xn0 | pump on | 15.08 | 1.6 |
| xdut.xfllcp | sg13_lv | vds | 1.264 | xdut.xfllcp.xih.xn0 | pump on | 15.08 | 1.6 |
| xdut.xfllcp | sg13_lv | vgb | 1.260 | xdut.xfllcp.xud.xp0 | pump off | 0.94 | 1.6 |
| xdut.xfllcp | sg13_lv | vgd | 1.264 | xdut.xfllcp.xih.xn0 | pump on | 15.08 | 1.6 |
| xdut.xfllcp | sg13_lv | vgs | 1.260 | xdut.xfllcp.xud.xp0 | pump off | 0.94 | 1.6 |
| xdut.xfllcp | sg13_lv | vsb | 1.063 | xdut.xfllcp.xdx.xp2 | pump off | 0.95 | 1.6 |
| xdut.xhd4i | sg13_lv | vdb | 0.002 | xdut.xhd4i.xsam7 | pump on | 1.65 | 1.6 |
| xdut.xhd4i | sg13_lv | vds | 0.002 | xdut.xhd4i.xsam7 | pump on | 1.65 | 1.6 |
| xdut.xhd4i | sg13_lv | vgb | 0.000 | xdut.xhd4i.xsb | pump off | 0.00 | 1.6 |
| xdut.xhd4i | sg13_lv | vgd | 0.002 | xdut.xhd4i.xsam7 | pump on | 1.65 | 1.6 |
| xdut.xhd4i | sg13_lv | vgs | 0.000 | xdut.xhd4i.xsb | pump off | 0.00 | 1.6 |
| xdut.xhd4i | sg13_lv | vsb | 0.000 | xdut.xhd4i.xsb | pump off | 0.00 | 1.6 |
| xdut.xhd4i | npn13G2 | vbc | 2.181 | xdut.xhd4i.xqb3 | pump off | 0.51 | 5.1 |
| xdut.xhd4i | npn13G2 | vbe | 0.687 | xdut.xhd4i.xqa1 | pump off | 0.65 | 1.6 |
| xdut.xhd4i | npn13G2 | vbsub | 2.689 | xdut.xhd4i.xqa1 | pump off | 0.65 | none |
| xdut.xhd4i | npn13G2 | vce | **2.180** | xdut.xhd4i.xqb4 | pump off | 0.53 | 1.6 |
| xdut.xhd4i | npn13G2 | vcsub | 2.626 | xdut.xhd4i.xqas1 | pump off | 0.84 | none |
| xdut.xhd4i | npn13G2 | vesub | 2.211 | xdut.xhd4i.xqas1 | pump off | 20.59 | none |
| xdut.xhd4q | sg13_lv | vdb | 0.002 | xdut.xhd4q.xsam7 | pump on | 1.56 | 1.6 |
| xdut.xhd4q | sg13_lv | vds | 0.002 | xdut.xhd4q.xsam7 | pump on | 1.56 | 1.6 |
| xdut.xhd4q | sg13_lv | vgb | 0.000 | xdut.xhd4q.xsb | pump off | 0.00 | 1.6 |
| xdut.xhd4q | sg13_lv | vgd | 0.002 | xdut.xhd4q.xsam7 | pump on | 1.56 | 1.6 |
| xdut.xhd4q | sg13_lv | vgs | 0.000 | xdut.xhd4q.xsb | pump off | 0.00 | 1.6 |
| xdut.xhd4q | sg13_lv | vsb | 0.000 | xdut.xhd4q.xsb | pump off | 0.00 | 1.6 |
| xdut.xhd4q | npn13G2 | vbc | 2.181 | xdut.xhd4q.xqb3 | pump off | 0.54 | 5.1 |
| xdut.xhd4q | npn13G2 | vbe | 0.684 | xdut.xhd4q.xqa2 | pump off | 0.62 | 1.6 |
| xdut.xhd4q | npn13G2 | vbsub | 2.686 | xdut.xhd4q.xqa2 | pump off | 0.62 | none |
| xdut.xhd4q | npn13G2 | vce | **2.180** | xdut.xhd4q.xqb4 | pump off | 0.57 | 1.6 |
| xdut.xhd4q | npn13G2 | vcsub | 2.626 | xdut.xhd4q.xqas1 | pump off | 0.87 | none |
| xdut.xhd4q | npn13G2 | vesub | 2.211 | xdut.xhd4q.xqas1 | pump on | 20.51 | none |
| xdut.xpfd | sg13_lv | vdb | 1.444 | xdut.xpfd.xdr1.xn1 | pump on | 4.63 | 1.6 |
| xdut.xpfd | sg13_lv | vds | 1.337 | xdut.xpfd.xdr1.xn4 | pump on | 7.68 | 1.6 |
| xdut.xpfd | sg13_lv | vgb | 1.444 | xdut.xpfd.xdr1.xn2 | pump on | 4.63 | 1.6 |
| xdut.xpfd | sg13_lv | vgd | 1.444 | xdut.xpfd.xdr1.xpex | pump on | 4.63 | 1.6 |
| xdut.xpfd | sg13_lv | vgs | 1.355 | xdut.xpfd.xdr1.xn5 | pump off | 12.64 | 1.6 |
| xdut.xpfd | sg13_lv | vsb | 1.307 | xdut.xpfd.xdr1.xn2 | pump off | 0.63 | 1.6 |
| xdut.xpul | sg13_lv | vdb | 1.378 | xdut.xpul.xa2.xn0 | pump on | 3.02 | 1.6 |
| xdut.xpul | sg13_lv | vds | 1.431 | xdut.xpul.xb3.xp1 | pump off | 19.11 | 1.6 |
| xdut.xpul | sg13_lv | vgb | 1.378 | xdut.xpul.xg1.xn0 | pump on | 3.02 | 1.6 |
| xdut.xpul | sg13_lv | vgd | 1.376 | xdut.xpul.xa2.xn0 | pump on | 11.02 | 1.6 |
| xdut.xpul | sg13_lv | vgs | 1.335 | xdut.xpul.xg2.xn0 | pump on | 12.63 | 1.6 |
| xdut.xpul | sg13_lv | vsb | 1.292 | xdut.xpul.xpgn | pump on | 5.02 | 1.6 |
| xdut.xrdiv | sg13_lv | vdb | 1.565 | xdut.xrdiv.x1.xp2 | pump on | 13.63 | 1.6 |
| xdut.xrdiv | sg13_lv | vds | 1.565 | xdut.xrdiv.x1.xpex | pump on | 13.63 | 1.6 |
| xdut.xrdiv | sg13_lv | vgb | 1.455 | xdut.xrdiv.x1.xn1 | pump off | 8.63 | 1.6 |
| xdut.xrdiv | sg13_lv | vgd | 1.565 | xdut.xrdiv.x1.xpex | pump on | 13.63 | 1.6 |
| xdut.xrdiv | sg13_lv | vgs | 1.455 | xdut.xrdiv.x1.xni1 | pump off | 8.63 | 1.6 |
| xdut.xrdiv | sg13_lv | vsb | 1.102 | xdut.xrdiv.x1.xn2 | pump off | 14.63 | 1.6 |
| xdut.xret | sg13_lv | vdb | 1.319 | xdut.xret.xnick | pump on | 4.93 | 1.6 |
| xdut.xret | sg13_lv | vds | 1.319 | xdut.xret.xnick | pump on | 4.93 | 1.6 |
| xdut.xret | sg13_lv | vgb | 1.457 | xdut.xret.xpoaim | pump on | 16.91 | 1.6 |
| xdut.xret | sg13_lv | vgd | 1.462 | xdut.xret.xpoaim | pump off | 16.92 | 1.6 |
| xdut.xret | sg13_lv | vgs | 1.457 | xdut.xret.xpoaim | pump on | 16.91 | 1.6 |
| xdut.xret | sg13_lv | vsb | 1.457 | xdut.xret.xpoatm | pump on | 16.91 | 1.6 |
| xdut.xsspd | sg13_lv | vdb | 1.322 | xdut.xsspd.x1 | pump on | 0.97 | 1.6 |
| xdut.xsspd | sg13_lv | vds | 1.322 | xdut.xsspd.x1 | pump on | 0.97 | 1.6 |
| xdut.xsspd | sg13_lv | vgb | 1.325 | xdut.xsspd.x43 | pump on | 1.62 | 1.6 |
| xdut.xsspd | sg13_lv | vgd | 1.260 | xdut.xsspd.x50 | pump off | 2.65 | 1.6 |
| xdut.xsspd | sg13_lv | vgs | 1.262 | xdut.xsspd.x16 | pump on | 4.75 | 1.6 |
| xdut.xsspd | sg13_lv | vsb | 1.322 | xdut.xsspd.x8 | pump on | 0.97 | 1.6 |
| xdut.xvco | sg13_lv | vdb | 1.188 | xdut.xvco.xmt | pump off | 1.08 | 1.6 |
| xdut.xvco | sg13_lv | vds | 1.188 | xdut.xvco.xmt | pump off | 1.08 | 1.6 |
| xdut.xvco | sg13_lv | vgb | 1.503 | xdut.xvco.xv2 | pump on | 15.22 | 1.6 |
| xdut.xvco | sg13_lv | vgd | 1.330 | xdut.xvco.xqb2 | pump on | 1.68 | 1.6 |
| xdut.xvco | sg13_lv | vgs | 1.336 | xdut.xvco.xpa2 | pump on | 1.68 | 1.6 |
| xdut.xvco | sg13_lv | vsb | 0.938 | xdut.xvco.xs0 | pump off | 1.76 | 1.6 |
| xdut.xvco | npn13G2 | vbc | 2.020 | xdut.xvco.xq1 | pump off | 1.66 | 5.1 |
| xdut.xvco | npn13G2 | vbe | 0.994 | xdut.xvco.xq2 | pump off | 1.65 | 1.6 |
| xdut.xvco | npn13G2 | vbsub | 2.120 | xdut.xvco.xq1 | pump off | 1.14 | none |
| xdut.xvco | npn13G2 | vce | **2.001** | xdut.xvco.xq1 | pump off | 4.72 | 1.6 |
| xdut.xvco | npn13G2 | vcsub | 3.143 | xdut.xvco.xq2 | pump off | 1.76 | none |
| xdut.xvco | npn13G2 | vesub | 1.188 | xdut.xvco.xq1 | pump off | 1.08 | none |


## Not covered, and a failure met
- The helper on (fll_en = vdd: the band search's pull-in, with hdiv4, cml2cmos, tspc4, pfd,
  retime and the dead-zone pump working) was not measured: `HELPER=on
  benches/datasheet/loop_stress.sh fast off` failed in the operating point (gmin stepping, then
  source stepping failed; "singular matrix: check node n.xdut.xfllcp.xr1.nr1#i1", then "Transient
  op failed, timestep too small"; build/datasheet/loop-stress-fast-off-helper, stress.err); a
  second try with `.option noopiter` added to the run deck failed the same way (same folder,
  manual.out). Cause not found: no transistor bench runs the macro with fll_en = 1 (the loop
  bench holds the helper off; cold start and the band search run in the model), so no run of
  this deck with the helper on had converged before. Fix not made; a start from a .nodeset of the helper's
  nodes (the divider bench's and the fllcp bench's operating points) is the first thing to try.
- The loop runs were made at fast alone; the oscillator runs at every corner (above). pd = 1
  and hold = 1 were not run; the hdiv4 figures above are the powered-down state that pd and
  fll_en = 0 share for that block.
- The oscillator stress bench had stopped running on the present oscillator deck: since the lock
  detector joined benches/osc.sp, its netlist carries two relative includes (the lock detector's
  file and the views) and a `.save v(tp) v(tn)` line. osc_stress.sh first ended on "Could not
  find include file ../circuits/lockdet.spice", then on stress.py's "node xb.pdb (a device
  terminal) was not saved". Fix (commit 5f3fd36): benches/vco/osc_dev.sh leaves the two includes
  out and writes benches/views.spice itself (the lock detector is among the leaf blocks it
  writes), as benches/lib/oscdecks.sh does for the bench osc; osc_stress.ctl adds `.save all`.
  benches/datasheet/osc_pushing.sh goes through the same osc_dev.sh and was not rerun.
