* cml2cmos: one 8 GHz CML phase pair from the divide-by-2 to a 1.2 V CMOS clock for tspc16.
* Topology: pseudo-differential, two identical chains (inp -> chain a -> out, inn -> chain b, whose
*   output b4 stays unloaded inside), so both CML outputs see the same load. Each chain:
*   cap_cmim coupling (5x5 um, about 37 fF) -> self-biased inverter (rhigh feedback, 15 um x 0.5 um,
*   about 40 kOhm) -> cap_cmim coupling (3x3 um) -> second self-biased inverter -> two inverters.
*   The second coupling capacitor stops the first stage's trip-point offset from being amplified by
*   the DC gain of the following stages (see notes/tspc-cml2cmos-dc-offset.md).
* Ports: vdd (1.2 V supply), vss (ground),
*   inp, inn (in): CML at vddh levels, DC 2.2-2.4 V, 0.3-0.5 V single-ended swing; AC-coupled inside,
*     so any DC level is accepted;
*   en (in, 1.2 V CMOS, = fll_en): 1 runs; 0 pulls every coupled gate node to vdd through a PMOS,
*     opens each feedback resistor with an NMOS in series, so no static current flows; out = 0 static;
*   out (out): 1.2 V CMOS clock at the input frequency, drives the clk pin of tspc16.
* No bias current pin.
* Sizes: inverters P/N = 2/1 (equal trip points, so the DC-coupled stages after the second
*   self-biased stage switch near the middle of the swing), L = 0.13 um for speed.
*   Stage-1 N 2 um / P 4 um: the most gain per input capacitance found in the runs below.
* MEASURED (benches/cml2cmos/cml2cmos_char.sp and build/sim/tspc/explore/c2c3.sp): see the figures block at the
*   end of this header; the block does NOT reach 8 GHz at any corner (notes/tspc-cml2cmos-gain.md).
* Figures (schematic; typ / slow / fast; run folders build/sim/fll/<bench>-typ, -slow, -fast):
*   benches/cml2cmos/cml2cmos_char.sp (differential sine, vddh-0.2 V DC, 0.4 V peak-to-peak per side, 50 ohm;
*   out loaded by tspc16); out swings rail to rail (below 0.1 vdd and above 0.9 vdd) at:
*     typ  2-5 GHz (duty 46 / 48 / 49 / 42 % at 2 / 3 / 4 / 5 GHz); at 6 GHz out reaches only
*          0.46 V, at 7 and 8 GHz about 0.05 V
*     slow 2-3 GHz (duty 48 / 48 %); at 4 GHz out reaches only 0.53 V, at 5-8 GHz under 0.03 V
*     fast 2-7 GHz (duty 47 / 48 / 49 / 49 / 49 / 46 % at 2 ... 7 GHz); at 8 GHz out swings -0.04 to
*          1.03 V (0.81 vdd) with 34 % duty
*   supply current (out loaded by tspc16): typ 259 / 344 / 408 / 427 uA at 2 / 3 / 4 / 5 GHz,
*     278 uA at 8 GHz (not switching); slow 211 / 266 uA at 2 / 3 GHz, 149 uA at 8 GHz;
*     fast 366 / 459 / 551 / 630 / 692 / 719 / 708 uA at 2 ... 8 GHz
*   input capacitance of inp at 8 GHz (AC): 9.8 / 9.1 / 10.8 fF
*   highest frequency at which cml2cmos + tspc16 divide by 16 (benches/tspc2/tspc_range.sp): 5 / 3 / 7 GHz
*   en = 0 (benches/tspc2/tspc_stage.sp): 5.5 / 10.4 / 15.6 nA from vdd, out static at 0 (below 1 uV)
*   running current at 4 GHz in benches/tspc2/tspc_stage.sp: 410 / 226 (out not switching) / 554 uA
.subckt cml2cmos vdd vss inp inn en out
* chain a (inp)
* wire: 10 um of Metal5 from the input pin to the capacitor, 0.09 fF/um (setRC.tcl), guessed length
Cwai inp vss 0.9f
Xac1 inp ga1 cap_cmim w=5u l=5u
* wire: 10 um of Metal2 on the coupled gate node, 0.17 fF/um (setRC.tcl), guessed length
Cwag1 ga1 vss 1.7f
Xar1 a1 ar1 vss rhigh w=0.5u l=15u
Xas1 ar1 en ga1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xau1 ga1 en vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
Xap1 a1 ga1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xan1 a1 ga1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xac2 a1 ga2 cap_cmim w=3u l=3u
* wire: 10 um of Metal2 on the coupled gate node, 0.17 fF/um (setRC.tcl), guessed length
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
* wire: 10 um of Metal5 from the input pin to the capacitor, 0.09 fF/um (setRC.tcl), guessed length
Cwbi inn vss 0.9f
Xbc1 inn gb1 cap_cmim w=5u l=5u
* wire: 10 um of Metal2 on the coupled gate node, 0.17 fF/um (setRC.tcl), guessed length
Cwbg1 gb1 vss 1.7f
Xbr1 b1 br1 vss rhigh w=0.5u l=15u
Xbs1 br1 en gb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbu1 gb1 en vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
Xbp1 b1 gb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbn1 b1 gb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbc2 b1 gb2 cap_cmim w=3u l=3u
* wire: 10 um of Metal2 on the coupled gate node, 0.17 fF/um (setRC.tcl), guessed length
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
