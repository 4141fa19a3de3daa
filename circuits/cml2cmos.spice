* cml2cmos: hdiv4's 2 GHz CML pair to a 1.2 V CMOS clock for tspc4 (the helper's chain).
* Topology: pseudo-differential, two identical chains (inp -> chain a -> out, inn -> chain b, whose
*   output b4 stays unloaded inside), so both CML outputs see the same load. Each chain:
*   cap_cmim coupling (5x5 um, about 37 fF) -> self-biased inverter (rhigh feedback, 15 um x 0.5 um,
*   about 40 kOhm) -> cap_cmim coupling (3x3 um) -> second self-biased inverter -> two inverters.
*   The second coupling capacitor stops the first stage's trip-point offset from being amplified by
*   the DC gain of the following stages (see notes/tspc-cml2cmos-dc-offset.md).
* Ports: vdd (1.2 V supply), vss (ground),
*   inp, inn (in): CML at vddh levels from hdiv4 (DC 2.26-2.47 V over the corners, 0.27-0.32 V
*     single-ended peak-to-peak at 2 GHz); AC-coupled inside, so any DC level is accepted;
*     13.2 / 11.3 / 15.9 fF at 2 GHz (typ / slow / fast, figures below);
*   en (in, 1.2 V CMOS, = fll_en): 1 runs; 0 pulls every coupled gate node to vdd through a PMOS,
*     opens each feedback resistor with an NMOS in series, so no static current flows; out = 0 static;
*   out (out): 1.2 V CMOS clock at the input frequency, drives the clk pin of tspc4.
* No bias current pin.
* Sizes: inverters P/N = 2/1 (equal trip points, so the DC-coupled stages after the second
*   self-biased stage switch near the middle of the swing), L = 0.13 um for speed.
*   Stage-1 N 2 um / P 4 um: the most gain per input capacitance found in the runs of
*   notes/tspc-cml2cmos-gain.md. These sizes were made for an 8 GHz input, which they do not reach
*   (that note); since the helper now divides by 4 in CML first (hdiv4), the block runs at 2 GHz
*   (2.46 GHz at the top of the helper's range with 20 % margin), which it converts at every corner
*   with the sizes unchanged (figures below: 3.0 GHz at slow, 22 % above 2.46 GHz).
* Figures (schematic; typ / slow / fast; run folders build/h1-helper/<bench>-typ, -slow, -fast):
*   benches/cml2cmos/cml2cmos_char.sp (differential sine at hdiv4's levels, vddh-0.16 V DC,
*   0.28 V peak-to-peak per side, hdiv4's smallest swing, 50 ohm; out loaded by tspc4); out swings
*   rail to rail (below 0.1 vdd and above 0.9 vdd) at the points 1, 1.5, 2, 2.5, 3, 3.5, 4, 5 GHz:
*     typ  1-4 GHz (duty 47 / 48 / 50 / 51 / 52 / 51 / 49 % at 1 ... 4 GHz); at 5 GHz out reaches
*          only 0.84 V with 26 % duty
*     slow 1-3 GHz (duty 48 / 51 / 53 / 52 / 50 % at 1 ... 3 GHz); at 3.5 GHz out reaches only
*          0.75 V, at 4 GHz 0.15 V
*     fast 1-5 GHz (duty 48 / 48 / 49 / 49 / 50 / 51 / 51 / 51 % at 1 ... 5 GHz), the highest point run
*   supply current (out loaded by tspc4) at 2 / 2.5 GHz: typ 264 / 303 uA, slow 202 / 224 uA,
*     fast 391 / 435 uA
*   input capacitance of inp at 2 GHz (AC): 13.2 / 11.3 / 15.9 fF
*   highest frequency at which cml2cmos + tspc4 divide by 4 (benches/tspc2/tspc_range.sp):
*     4.5 / 3.0 / 5.0 GHz of the points 0.5, 1 ... 5 GHz (typ fails at 5, slow at 3.5; fast passes the
*     highest point); build/h1-helper/tspc_range-typ, -slow, -fast
*   in the whole chain (benches/model.sh, the helper range): see hdiv4.spice
*   en = 0 (benches/tspc2/tspc_stage.sp, build/h1-helper/tspc_stage-slow): 4.8 nA from vdd at slow,
*     out static at 0 (below 1 uV); typ and fast not rerun with this bench (the earlier form of it,
*     with a 4 GHz input: 5.5 / 10.4 / 15.6 nA)
*   running current at 2 GHz in benches/tspc2/tspc_stage.sp at slow: 203 uA
.subckt cml2cmos vdd vss inp inn en out
* chain a (inp)
* wire: 10 um of Metal5 from the input pin to the capacitor, 0.09 fF/um (the kit platform's layer capacitance), an estimate
Cwai inp vss 0.9f
Xac1 inp ga1 cap_cmim w=5u l=5u
* wire: 10 um of Metal2 on the coupled gate node, 0.17 fF/um (the kit platform's layer capacitance), an estimate
Cwag1 ga1 vss 1.7f
Xar1 a1 ar1 vss rhigh w=0.5u l=15u
Xas1 ar1 en ga1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xau1 ga1 en vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
Xap1 a1 ga1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xan1 a1 ga1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xac2 a1 ga2 cap_cmim w=3u l=3u
* wire: 10 um of Metal2 on the coupled gate node, 0.17 fF/um (the kit platform's layer capacitance), an estimate
Cwag2 ga2 vss 1.7f
Xar2 a2 ar2 vss rhigh w=0.5u l=15u
Xas2 ar2 en ga2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xau2 ga2 en vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
Xap2 a2 ga2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xan2 a2 ga2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xap3 a3 a2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xan3 a3 a2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xap4 out a3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xan4 out a3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* chain b (inn)
* wire: 10 um of Metal5 from the input pin to the capacitor, 0.09 fF/um (the kit platform's layer capacitance), an estimate
Cwbi inn vss 0.9f
Xbc1 inn gb1 cap_cmim w=5u l=5u
* wire: 10 um of Metal2 on the coupled gate node, 0.17 fF/um (the kit platform's layer capacitance), an estimate
Cwbg1 gb1 vss 1.7f
Xbr1 b1 br1 vss rhigh w=0.5u l=15u
Xbs1 br1 en gb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbu1 gb1 en vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
Xbp1 b1 gb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbn1 b1 gb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbc2 b1 gb2 cap_cmim w=3u l=3u
* wire: 10 um of Metal2 on the coupled gate node, 0.17 fF/um (the kit platform's layer capacitance), an estimate
Cwbg2 gb2 vss 1.7f
Xbr2 b2 br2 vss rhigh w=0.5u l=15u
Xbs2 br2 en gb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbu2 gb2 en vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
Xbp2 b2 gb2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xbn2 b2 gb2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xbp3 b3 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbn3 b3 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbp4 b4 b3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xbn4 b4 b3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends cml2cmos
