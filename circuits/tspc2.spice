* tspc2: one true-single-phase-clock divide-by-2 stage (Yuan-Svensson positive-edge TSPC
*   flip-flop with its inverting output q3 fed back to its data input), sg13_lv devices, L = 0.13 um.
* Ports: vdd (1.2 V), vss (ground),
*   clk (in, 1.2 V CMOS): q and qb toggle once per rising clk edge;
*   en (in, 1.2 V CMOS): 1 divides; 0 opens stage 1's footer and holds the internal nodes x and q3
*     high through two small PMOS, so q = 1 and qb = 0 static with no floating node, whatever clk does;
*   q, qb (out, 1.2 V CMOS, half the clk frequency): q = q3 through two inverters, qb = not q3
*     through one inverter (qb is the earlier one: use it to clock the next stage).
* No bias current pin.
* Sizes: stage-2 stack 0.8/0.8 um and stage-3 pull-up P4 1.6 um; the clocked PMOS P2, P3 1 um.
*   Chosen by a coordinate search of the maximum toggle frequency at the slow corner
*   (build/sim/tspc/explore/gr.py, run g1: widening P4 from 1.0 to 1.6 um raised the slow-corner
*   limit from 4.5 to 5.0 GHz; 28 other one-at-a-time changes of x0.6 or x1.6 did not help).
* MEASURED: see the figures block below; the stage does NOT reach 8.2 GHz at the slow corner
*   (notes/tspc-tspc2-speed.md).
* Figures (schematic; typ / slow / fast; run folders build/sim/fll/<bench>-typ, -slow, -fast):
*   benches/tspc2/tspc_stage.sp, one stage clocked at 1 GHz through a kit sg13g2_inv_4 (40 ps source edges
*   behind 50 ohm), loaded by a second tspc2:
*     clk rising to qb rising 95 / 133 / 71 ps, to qb falling 127 / 175 / 99 ps,
*     to q rising 152 / 216 / 113 ps, to q falling 127 / 176 / 95 ps
*     highest toggle frequency of the points 3, 4, 4.5 ... 8.6 GHz that divides correctly (two stages,
*     ratio 4 within 0.5 %): 7.0 / 5.0 / 8.6 GHz (typ fails at 7.5 GHz, slow at 5.5 GHz; fast
*     passes the highest point, 8.6 GHz). An 8.2 GHz clock is reached at fast only
*     (notes/tspc-tspc2-speed.md), which is why the helper divides by 4 in CML first (hdiv4) and
*     its TSPC stages (tspc4) run at 2 GHz and below.
*   benches/tspc2/tspc_range.sp, cml2cmos + tspc4 (two of this stage) dividing a sine at hdiv4's
*     levels (0.28 V peak-to-peak a side) by 4, points 0.5, 1, 1.5 ... 5 GHz: correct from 0.5 GHz
*     up to 4.5 / 3.0 / 5.0 GHz (typ fails at 5 GHz and slow at 3.5 GHz, where the cml2cmos front
*     end fails first, its own figures; fast passes the highest point); run folders
*     build/h1-helper/tspc_range-typ, -slow, -fast.
*   benches/tspc2/tspc_stage.sp at slow (build/h1-helper/tspc_stage-slow; typ and fast not rerun
*     since the bench moved from tspc16 to tspc4): tspc4 draws 50.8 uA with a 2 GHz input (ratio
*     4.000), 0.50 nA with en = 0, out static at vdd; cml2cmos 203 uA running, 4.8 nA with en = 0.
*     Earlier runs of the same stage in tspc16 (four stages, 4 GHz input; build/sim/fll/tspc_stage-*):
*     140 / - / 153 uA running, 0.69 / 0.99 / 2.2 nA with en = 0.
*   refdiv4 (two stages): see refdiv4.spice.
.subckt tspc2 vdd vss clk en q qb
* stage 1 (p-latch, transparent while clk is low): x = not(q3)
Xp1 n1 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp2 x clk n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn1 x q3 nf vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* en = 0: footer opens stage 1 and x is held high
Xnen nf en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpex x en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* stage 2 (precharged high while clk is low, evaluates y = not(x) while clk is high)
Xp3 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn2 y x n2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xn3 n2 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* stage 3 (n-latch, evaluates while clk is high): q3 = not(y)
Xp4 q3 y vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
Xn4 q3 clk n3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xn5 n3 y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* en = 0: q3 is held high
Xpeq q3 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output inverters: qb = not(q3), q = q3
Xpi1 qb q3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xni1 qb q3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpi2 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xni2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends tspc2
