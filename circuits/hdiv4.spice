* hdiv4 -- the helper's CML divide-by-4 of one 8 GHz phase: two divide-by-2 stages of npn13G2 latches
*
* Topology
*   Two static master-slave dividers in series, each two CML latches in a ring with one inversion
*   (as div2): stage 1 (latches xqam*, xqas*) divides the 8 GHz input to 4 GHz, stage 2 (xqbm*,
*   xqbs*) divides stage 1's master output to 2 GHz; outp/outn is stage 2's master latch.
*   Each stage's clock pair is driven through npn13G2 emitter followers (xqa1/xqa2 from inp/inn,
*   xqb1/xqb2 from stage 1's master), which shift the CML level (2.2-2.5 V) down by one VBE to the
*   clock pair's bases (1.43-1.69 V), so the clock pair keeps VCB near 0 under the latch pairs, as
*   in div2. The input is DC-coupled: no coupling capacitor, no vcm string, so the div2 output
*   sees two follower bases and their wire, and the block has no node that draws current with en low.
*   Bias: the reference current comes from en itself (the block has no 1.2 V supply pin) through
*   rppd xrr into the npn13G2 diode xqb over rppd xrbe; every tail (four latch tails, four follower
*   sinks) is an npn13G2 mirror of xqb over its own rppd, and each of those rppd returns to vss
*   through its own sg13_lv_nmos switch (xs*, gate en), scaled with its current so that the mirror
*   ratios hold. en = 0: no reference current, nb at 0 V, every tail and switch off.
*   Voltage limits: the sg13_lv devices see at most en (1.26 V at fast) gate to source and under
*   0.05 V drain to source when on (hdiv4_op.sp: 0.041 / 0.045 / 0.046 V on the stage-1 tail
*   switch at typ / slow / fast); when off their drains stay at 0 V (below 0.1 mV), since the npn
*   above them has its base at 0 V. With en low the tails' collectors float up to 1.64-1.92 V
*   (hdiv4_op.sp) with their bases at 0 V; the kit's HBT breakdown ratings were not checked here.
*
* Ports (in the order of the blocks page)
*   vddh  supply, 2.5 V +-5 %: 2.31 mA at typ with en high, 0.11 nA with en low (figures below).
*   vss   ground.
*   inp, inn  in: one 8 GHz CML phase from div2 (DC 2.30 V typ, 2.17 slow, 2.42 fast, about
*         0.47 V single-ended peak-to-peak); DC-coupled to one follower base a side. Load per side,
*         at 8 GHz with 1.7 fF of pin wire (hdiv4_cin.sp):
*                                        typ     slow    fast
*           en high, small-signal, fF    3.95    4.66    3.59
*           en low,  small-signal, fF    5.79    6.31    5.29
*           en high, large-signal, fF    5.27    6.41    3.99   (0.47 V pk-pk drive, dividing)
*           en low,  large-signal, fF    5.81    6.33    5.31
*           DC base current, en high     0.22 uA typ, 0.51 uA slow, 0.11 uA fast; en low under 1 nA
*         So the I instance (en high) and the Q instance (en low) differ by at most 1.3 fF a side
*         (fast, large-signal), and by nothing with the helper off (both en low).
*   en    in: fll_en, 1.2 V CMOS. 1 runs, 0 powers down (no current beyond leakage). The pin
*         also supplies the reference: 23.7 / 23.3 / 27.6 uA at typ / slow / fast (hdiv4_op.sp),
*         which its driver must source; the Q instance has en tied to vss and draws nothing.
*         Start-up (the wake), measured: benches/hdiv4/hdiv4_wake.sh (the chain as in the macro:
*         a 16 GHz drive through 231 ohm a side -> div2, running from t = 0 -> this block on I ->
*         cml2cmos -> fbhf (tspc4 and the counter's prescaler on it) -> tspc4 -> fb into the pfd's
*         fb divider; fll_en rising at 2 ns + phase through a kit buffer; a 2 uA imbalance on each
*         latch stage standing in for mismatch; trap at 2 ps at most; run folders
*         build/wake/CORNER-i2-tT-pPHASE). Times from fll_en's rise (vdd / 2), in ns: fbhf's first
*         rising edge and the first from which every period is 0.5 ns within 1/4 source period;
*         fb's first rising edge and the first from which every period is 2 ns within the same;
*         "early": fb rises before the regular ones; "off": the first rise against the steady grid
*         (ps, wrapped to +-1 ns):
*           corner  T C  phase  fbhf 1st  fbhf reg.   fb 1st   fb reg.  early     off  CPU s
*           typ     27     0        7.8        8.3       9.1       9.1      0       0    101
*           typ     27    83        7.8        8.2       9.1       9.1      0       0     91
*           typ      0     0        8.1        8.6       9.4       9.4      0       0    203
*           typ    100     0        7.0        7.0       8.4       8.4      0       0    119
*           slow   100     0       10.1       14.1      14.5      16.6      1     -30    100
*           slow   100    83       10.2       14.1      14.6      16.6      1     -30    117
*           slow   100    42       10.1       14.0      14.5      16.5      1     -31     86
*           slow     0     0       13.6       27.0      28.0      28.0      0       0    189
*           fast     0     0        5.5        5.5       6.8       6.8      0       0    120
*           fast     0    42        5.7        5.7       7.0       7.0      0       0    133
*           fast   100     0        4.8        4.8       6.0       6.0      0       0    108
*         fb's first rising edge: 6.0 to 28.0 ns after fll_en over these runs; regular from
*         6.0 to 28.0 ns. The range is set by process and temperature; the start phase (0, 42
*         and 83 ps of div2's 125 ps period) moves it by at most 0.21 ns. At slow and 0 C cml2cmos
*         holds its output at vdd for about 10 ns after hdiv4's output is up (note "helper wake:
*         at slow and 0 C fb's first rising edge comes 28 ns after fll_en"): the chain's start,
*         not this block's bias, sets the longest figure. This block's output first passes 50 mV
*         differential 7.4 / 9.6 / 11.1 / 5.3 ns after fll_en (typ, slow 100 C, slow 0 C, fast 0 C,
*         phase 0). With no imbalance on stage 2 (the deck's earlier form, runs build/wake/typ-p0,
*         typ-p42, slow-p0, fast-p0, slow-t0-p0) the typ figure was the same (9.15 / 9.10 ns at
*         phases 0 and 42 ps), fast 7.0 ns, slow 100 C 11.8 ns but off the grid by 0.98 ns
*         (regular from 16.8 ns), and slow 0 C gave no second fb edge within 30 ns. Before these
*         runs: the bias line nb charges through xrr with a time constant of about 2.5 ns at slow
*         (build/h1-helper/optest-slow/h).
*   outp, outn  out: the input / 4 (2 GHz at 8 GHz in), CML, DC 2.37 V typ (2.26 slow,
*         2.47 fast); single-ended peak-to-peak 0.32 V at typ with an 8 GHz input, 0.27 / 0.25 V at
*         slow with 10 / 12 GHz (hand runs of the chain before the wire loads were added,
*         build/h1-helper/chain-typ, chain-slow-10, chain-slow-12), 0.25 V at slow with 9.84 GHz and
*         0.26 / 0.18 / 0.31 V at 22 GHz (hdiv4_range.sp); drive cml2cmos (13.2 fF at 2 GHz,
*         cml2cmos.spice) and wire. With en low both sit at vddh.
*
* Sizes and the reason for each (npn13G2 table doc/tables/npn13g2.txt, made by scripts/tables.sh;
* rppd values from benches/hdiv4/hdiv4_res.sp at typ, build/h1-helper/hdiv4_res-typ; currents from
* the operating point, benches/hdiv4/hdiv4_op.sp, at typ with slow / fast in brackets,
* build/h1-helper/hdiv4_op-*)
*   Reference: rppd w 0.5 um, l 23 um (about 12 kOhm) from en into xqb Nx=1 over rppd 0.5/11 um
*     (5.7 kOhm, 0.12 V of degeneration): 20.9 uA (16.9 / 26.2). The 1.2 V on en less the
*     0.92 V of the bias line leaves 0.28 V across xrr, so the current moves with VBE, vdd and the
*     rppd corner, by -19 % / +25 % at slow / fast; at slow the lower current is still far above
*     what the speed needs (figures below).
*   Stage-1 latch tails xqam7, xqas7: Nx=2, m=8 over rppd 4/3.2 um (225 Ohm): 0.53 mA
*     (0.44 / 0.66). One Nx=1 data transistor carries the whole tail when switched: at 0.53 mA the
*     table gives fT near 300 GHz (0.577 mA: 315 GHz), far more than a 9.84 GHz clock needs; the
*     current is set by the swing instead: 0.53 mA into the 397 Ohm loads gives about 0.21 V single-ended,
*     enough to steer stage 2's clock pair (more than 4 VT differential) through its followers.
*   Stage-1 loads rppd w 2 um, l 2.8 um: 397 Ohm. With about 20 fF on each latch output (two bases,
*     two collectors, two follower bases on the master, 3.4 fF of wire) the time constant is about
*     8 ps against the 51 ps half period at 9.84 GHz.
*   Stage-2 latch tails xqbm7, xqbs7: Nx=2, m=5 over rppd 4/5 um (342 Ohm): 0.34 mA (0.28 /
*     0.42); loads rppd 1/2.8 um (789 Ohm): 0.27 V single-ended into cml2cmos, which converts
*     0.28 V peak-to-peak rail to rail at 2.5 GHz at every corner (cml2cmos.spice). fT near 250 GHz
*     at 0.35 mA (table); time constant about 20 ps against the 102 ps half period at 4.92 GHz.
*   Followers xqa1/xqa2 (stage 1) and xqb1/xqb2 (stage 2): Nx=1; sinks xqa3/xqa4 Nx=2, m=3 over
*     rppd 2/6 um: 0.17 mA (0.14 / 0.21); xqb3/xqb4 Nx=2, m=2 over rppd 2/9 um: 0.12 mA (0.10 /
*     0.14). At 0.17 mA the follower's 1/gm is about 150 Ohm, which drives two clock bases and
*     2.6 fF of wire with a time constant of a few ps; the follower base is the small load that
*     div2 sees (above).
*   Tail and sink npn13G2 as m copies of Nx=2 (the kit model's substrate capacitor goes negative
*     above Nx = 15, div2.spice); the clock pairs Nx=1 (one emitter's worth of base on the follower).
*   Switches sg13_lv_nmos L 0.13 um: 8 um for a stage-1 tail, 5 um stage-2 tail, 4 um and 3 um for
*     the follower sinks, 0.3 um for the reference: about 15 um per mA, 0.03-0.05 V on.
*   Wire loads (estimates, marked cw*, below): latch outputs 20 um of Metal2, follower outputs
*     15 um, input pins 10 um of Metal3, emitter and tail nodes 6 um of Metal1, the bias line 80 um
*     of Metal2, all at 0.17 fF/um (the kit platform's layer capacitance).
*
* Figures (schematic, with the wire loads below; benches/hdiv4/, run with scripts/sim; run folders
* build/h1-helper/<bench>-<corner>)
*                                      typ          slow         fast
*   vddh current, en high, op, mA      2.31         1.90         2.87     (hdiv4_op.sp)
*   vddh current, en high, dividing
*     an 8 GHz 0.47 V pk-pk input, mA  2.35         1.95         2.90     (hdiv4_cin.sp, ih_on)
*   en current, en high, uA            23.7         23.3         27.6     (hdiv4_op.sp)
*   vddh current, en low, op, nA       0.11         0.85         0.12     (hdiv4_op.sp)
*   vddh current, en low, with the
*     8 GHz input swinging, nA         4.8          9.2          10.9     (hdiv4_cin.sp, ih_off)
*   en current, en low, nA             0.03         0.07         0.03     (hdiv4_op.sp)
*   divides by 4 correctly (benches/hdiv4/hdiv4_range.sp: driven by the real div2 from a sine at
*   twice the phase frequency through 231 ohm a side, both cmlbufs into 30 fF, the held-off twin on
*   Q, a cml2cmos on the outputs; after 8 output periods, each of the next 6 output periods equal to
*   8 source periods within 1/4 of one):
*     at 9.84 GHz (8.2 GHz x 1.2) at slow: yes (build/h1-helper/hdiv4_range-slow-9.84)
*     at 22 GHz: yes at typ, slow and fast (hdiv4_range-typ-22, -slow-22, -fast-22), the highest
*       point run: stage 1 divides 22 GHz and stage 2 11 GHz at slow, 2.2 times the 9.84 and
*       4.92 GHz that they need (more than the 20 % asked). Output swing at 22 GHz, single-ended
*       peak-to-peak: 0.26 / 0.18 / 0.31 V (typ / slow / fast); vddh current 2.43 / 1.96 / 2.99 mA.
*   Earlier runs without the wire loads at slow: pass at 18 and 22 GHz (settling count 8) and at
*   12 GHz (count 4); 14 GHz with a count of 4 failed only on the first period checked, still in
*   the start-up (notes/hdiv4-bench-settle.md).
*   In the helper's whole chain (div2 -> hdiv4 -> cml2cmos -> tspc4 -> pfd fb; bench model,
*   benches/model.sh with benches/model.sp, run by signoff sim at each corner, run folders
*   build/h1-helper/signoff-model-typ, -slow, -fast): fb_fmax_ghz = 12.0 / 12.0 / 12.0 GHz, the
*   search's bound at each corner (points run: 8.0 and 12.0 GHz; the chain was not run above
*   12.0 GHz); worst fb period error 0.06 / 0.07 / 0.05 source periods at 8.0 GHz and
*   0.09 / 0.14 / 0.07 at 12.0 GHz (tolerance 0.25); hdiv4 draws 2.32 / 1.91 / 2.88 mA there.
*   The slow and fast runs were made with the deck's earlier options (rshunt, itl1), slow also
*   with div2 and cmlbuf as they were before their later sizes (notes/model-op-convergence.md);
*   benches/model.sh with the final deck and circuits at slow, run outside signoff with the same
*   environment and without the decision script (build/h1-helper/slowcheck): 12.0 GHz again,
*   worst errors 0.07 / 0.13 source periods, 417 s of one core for the two points.
* Not run: mismatch, supply ripple, noise.
.subckt hdiv4 vddh vss inp inn en outp outn
* --- bias: reference current from en through rppd into an npn13G2 diode; every tail mirrors it
xrr  en nb vss rppd w=0.5u l=23u b=0
xqb  nb nb nbe vss npn13G2 Nx=1
xrbe nbe nbs vss rppd w=0.5u l=11u b=0
xsb  nbs en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* === stage 1: divide-by-2 of the 8 GHz input =====================================
* clock level shift: emitter followers from inp/inn
xqa1 vddh inp ackp vss npn13G2 Nx=1
xqa2 vddh inn ackn vss npn13G2 Nx=1
xqa3 ackp nb aef1 vss npn13G2 Nx=2 m=3
xra3 aef1 aes1 vss rppd w=2u l=6u b=0
xsa3 aes1 en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqa4 ackn nb aef2 vss npn13G2 Nx=2 m=3
xra4 aef2 aes2 vss rppd w=2u l=6u b=0
xsa4 aes2 en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* master latch: aip/ain
xram1 vddh aip vss rppd w=2u l=2.8u b=0
xram2 vddh ain vss rppd w=2u l=2.8u b=0
xqam1 ain aqn amt vss npn13G2 Nx=1
xqam2 aip aqp amt vss npn13G2 Nx=1
xqam3 ain aip amh vss npn13G2 Nx=1
xqam4 aip ain amh vss npn13G2 Nx=1
xqam5 amt ackp amx vss npn13G2 Nx=1
xqam6 amh ackn amx vss npn13G2 Nx=1
xqam7 amx nb ame vss npn13G2 Nx=2 m=8
xram7 ame ams vss rppd w=4u l=3.2u b=0
xsam7 ams en vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* slave latch: aqp/aqn
xras1 vddh aqp vss rppd w=2u l=2.8u b=0
xras2 vddh aqn vss rppd w=2u l=2.8u b=0
xqas1 aqn aip ast vss npn13G2 Nx=1
xqas2 aqp ain ast vss npn13G2 Nx=1
xqas3 aqn aqp ash vss npn13G2 Nx=1
xqas4 aqp aqn ash vss npn13G2 Nx=1
xqas5 ast ackn asx vss npn13G2 Nx=1
xqas6 ash ackp asx vss npn13G2 Nx=1
xqas7 asx nb ase vss npn13G2 Nx=2 m=8
xras7 ase ass vss rppd w=4u l=3.2u b=0
xsas7 ass en vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* === stage 2: divide-by-2 of stage 1's master output (4 GHz) ======================
xqb1 vddh aip bckp vss npn13G2 Nx=1
xqb2 vddh ain bckn vss npn13G2 Nx=1
xqb3 bckp nb bef1 vss npn13G2 Nx=2 m=2
xrb3 bef1 bes1 vss rppd w=2u l=9u b=0
xsb3 bes1 en vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqb4 bckn nb bef2 vss npn13G2 Nx=2 m=2
xrb4 bef2 bes2 vss rppd w=2u l=9u b=0
xsb4 bes2 en vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* master latch: outp/outn
xrbm1 vddh outp vss rppd w=1u l=2.8u b=0
xrbm2 vddh outn vss rppd w=1u l=2.8u b=0
xqbm1 outn bqn bmt vss npn13G2 Nx=1
xqbm2 outp bqp bmt vss npn13G2 Nx=1
xqbm3 outn outp bmh vss npn13G2 Nx=1
xqbm4 outp outn bmh vss npn13G2 Nx=1
xqbm5 bmt bckp bmx vss npn13G2 Nx=1
xqbm6 bmh bckn bmx vss npn13G2 Nx=1
xqbm7 bmx nb bme vss npn13G2 Nx=2 m=5
xrbm7 bme bms vss rppd w=4u l=5u b=0
xsbm7 bms en vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* slave latch: bqp/bqn
xrbs1 vddh bqp vss rppd w=1u l=2.8u b=0
xrbs2 vddh bqn vss rppd w=1u l=2.8u b=0
xqbs1 bqn outp bst vss npn13G2 Nx=1
xqbs2 bqp outn bst vss npn13G2 Nx=1
xqbs3 bqn bqp bsh vss npn13G2 Nx=1
xqbs4 bqp bqn bsh vss npn13G2 Nx=1
xqbs5 bst bckn bsx vss npn13G2 Nx=1
xqbs6 bsh bckp bsx vss npn13G2 Nx=1
xqbs7 bsx nb bse vss npn13G2 Nx=2 m=5
xrbs7 bse bss vss rppd w=4u l=5u b=0
xsbs7 bss en vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* wire: latch output nets, each to the other latch's track pair, its own hold pair and (stage 1's
* master) the stage-2 followers, about 20 um of Metal2 at 0.17 fF/um (the kit platform's layer
* capacitance) = 3.4 fF
cwaip aip vss 3.4f
cwain ain vss 3.4f
cwaqp aqp vss 3.4f
cwaqn aqn vss 3.4f
cwbqp bqp vss 3.4f
cwbqn bqn vss 3.4f
cwop  outp vss 3.4f
cwon  outn vss 3.4f
* wire: follower outputs to four clock-pair bases, about 15 um of Metal2 = 2.6 fF
cwackp ackp vss 2.6f
cwackn ackn vss 2.6f
cwbckp bckp vss 2.6f
cwbckn bckn vss 2.6f
* wire: the input pins to the two follower bases, about 10 um of Metal3 = 1.7 fF
cwinp inp vss 1.7f
cwinn inn vss 1.7f
* wire: latch emitter and tail nodes, about 6 um of Metal1 = 1 fF
cwamt amt vss 1f
cwamh amh vss 1f
cwamx amx vss 1f
cwast ast vss 1f
cwash ash vss 1f
cwasx asx vss 1f
cwbmt bmt vss 1f
cwbmh bmh vss 1f
cwbmx bmx vss 1f
cwbst bst vss 1f
cwbsh bsh vss 1f
cwbsx bsx vss 1f
* wire: the bias line nb to twelve tail bases, about 80 um of Metal2 = 14 fF
cwnb nb vss 14f
.ends hdiv4
