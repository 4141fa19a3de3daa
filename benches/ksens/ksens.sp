ksens: the loop-gain sensor counted by the real fcount over the logic's 32-cycle gate
* Bench `ksens` (a deck: signoff puts the corner's models, .temp, vdd and every cell before it).
* By hand: signoff sim CONFIG ksens --corner typ (a configuration whose cells hold ksens, fcount
* and tspc2). Figures, printed as `name = value`:
*   ksens_count        fcount's c9..c0 read 8 ns after cnt_en fell (the count the logic reads)
*   ksens_f_ghz        the ring's frequency at ck: 200 periods from ck's first rise 10 ns after
*                      cnt_en rose (rising crossings of vdd / 2, interpolated)
*   ksens_count_ideal  ksens_f_ghz x 128 ns: an ideal counter of ck / 2 over the 256 ns gate
*   ksens_count_err    ksens_count - ksens_count_ideal (fcount's own error, within +-1 when right)
*   ksens_ivdd_ua      the block's supply while it runs (mean over the 200 periods)
*   ksens_ioff_na      the block's supply at the operating point (en = 0, fbhf low)
*   ksens_nand_ps, ksens_inv_ps  the nand2 (r10 -> r0) and an inv_1 (r4 -> r5), mean of the
*                      rising and falling output's delay, 100 ns into the count
*   ksens_stage_ps     1 / (2 x 11 x f): the mean delay of the ring's eleven stages
*   ksens_ck_off_mv    ck 1 ns after sens_en fell at its source (the ring stopped, ck low)
*   ksens_fb_ck_ps     fbhf's 4th rise of its 2 GHz burst to ck's next rise (the sensor off)
*   ksens_fbhf_cin_ff  charge into the block's fbhf pin over that rise (a quarter period either
*                      side), over vdd
*   cpu_s              this ngspice's CPU time (scripts/ngspice-cpu.awk)
* Drive and loads, as the macro has them (circuits/sspll.spice, the loop-gain calibration):
*   sens_en, cnt_clr, cnt_en: PWL sources of 50 ps edges behind 50 ohm through a kit buffer each
*   (sg13g2_buf_2, the logic's output drive) and 34 fF of route. In the logic's order (rtl's BIAS
*   round: sens_en, then cnt_clr falls, then cnt_en rises), 2 ns apart here instead of the
*   logic's 8 ns (the ring runs within a period of en): sens_en up at 1 ns, cnt_clr down at 3 ns,
*   cnt_en up from 5 to 261 ns (exactly 32 cycles of 8 ns), the read at 269 ns (fcount's outputs
*   are static 6 ns after en falls; the logic reads 16 ns after), sens_en down at 270 ns.
*   fbhf: the helper's output stage (cml2cmos's inv_1 -> inv_2) from a pulse source behind
*   50 ohm, static low while the sensor runs, then from 271 ns a 2 GHz burst (40 ps edges), with
*   3.4 fF of wire and 5.3 fF for tspc4's clock pin (fcount's bench's figure), through an ammeter
*   (vif) into the block. ck into the real fcount (circuits/fcount.spice); each of fcount's outputs
*   into 34 fF of route and the logic's input flop's gates. ksens and fcount on supplies of their
*   own (vks, vfc).
* Transient: trap at a fixed 10 ps step (50 steps a cycle at 2 GHz), 274.2 ns. Trap's own error
*   at 10 ps: the ring reads 0.56 % low at typ against a 2 ps step (ksens.spice's header): about
*   one count.
* Results (schematic; signoff sim of a scratch configuration holding tspc2, fcount and ksens,
*   run folders build/x/hb2/so-ksens-typ and so-ksens-sf):
*   corner  count  f GHz   ideal   I run uA  I off nA  nand ps  inv ps  ck off mV  fbhf->ck ps  fbhf fF  cpu_s
*   typ       186  1.4522  185.89     165.3      0.69     38.5    29.0       0.03         81.3     2.67  295.0
*   slow      133  1.0359  132.59     109.5      1.20     53.8    40.6       0.03        112.9     2.38  246.6
*   fast      253  1.9756  252.87     242.9      2.21     28.9    21.2       0.02         59.4     2.88  269.0
*   (slow and fast ran side by side, typ beside another bench's ngspice; the machine was shared
*   by other work.) ksens_count_err joined the deck after those runs: typ run again with it
*   (build/x/hb2/so-ksens-typ2: every figure above the same, ksens_count_err = 0.114, cpu_s
*   272.8); at slow and fast count - ideal from the runs above is 0.41 and 0.13 (not run again).
* Cost: 27,420 steps; fcount's ~400 MOS make about 10 ms a step (the sensor alone with a tspc2 as
*   its load costs about 1 ms a step), so the 256 ns gate sets the cost: 250 to 300 CPU-s a
*   corner. A 20 ps step would halve it and read the ring 2.2 % low (about 4 counts); a shorter
*   gate is not the logic's.
* Not run: mismatch (benches/ksens/ksens-mc.sp holds it at typ), the drawn block, fcount counting
*   the helper's clock through the or2 (the helper's band search: its 2 GHz passes the gate with
*   81 ps of delay and full swing here), supply ripple.
vvdd vdd 0 {vdd}
vks  vks 0 {vdd}
vfc  vfc 0 {vdd}
* the logic's outputs: PWL edges of 50 ps behind 50 ohm through a kit buffer and 34 fF of route
vse sein 0 pwl(0 0 1n 0 1.05n {vdd} 270n {vdd} 270.05n 0)
rse sein se0 50
xbse sens_en se0 vdd 0 sg13g2_buf_2
cwse sens_en 0 34f
vcl clin 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rcl clin cl0 50
xbcl cnt_clr cl0 vdd 0 sg13g2_buf_2
cwcl cnt_clr 0 34f
ven enin 0 pwl(0 0 5n 0 5.05n {vdd} 261n {vdd} 261.05n 0)
ren enin en0 50
xben cnt_en en0 vdd 0 sg13g2_buf_2
cwen cnt_en 0 34f
* fbhf: the helper's clock as cml2cmos's CMOS output stage drives it (inv_1 -> inv_2), static
* low while the sensor runs, a 2 GHz burst from 271 ns (after the sensor stopped)
vfb fbin 0 pulse(0 {vdd} 271n 40p 40p 210p 500p)
rfb fbin fb0 50
xf1 fb1 fb0 vdd 0 sg13g2_inv_1
xf2 fbhf fb1 vdd 0 sg13g2_inv_2
cwfb fbhf 0 3.4f
* tspc4's clock pin (its charge over a rising edge, over vdd: pfd.spice's figure for a tspc2 clock pin)
ct4 fbhf 0 5.3f
vif fbhf fbk 0
xks vks 0 sens_en fbk ck ksens
xfc vfc 0 ck cnt_en cnt_clr c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 fcount
.subckt lgin a vdd vss
* the logic's input flop's gates and 200 um of Metal2 route (34 fF)
xn vss a vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xp vdd a vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
cw a vss 34f
.ends lgin
xl0 c0 vdd 0 lgin
xl1 c1 vdd 0 lgin
xl2 c2 vdd 0 lgin
xl3 c3 vdd 0 lgin
xl4 c4 vdd 0 lgin
xl5 c5 vdd 0 lgin
xl6 c6 vdd 0 lgin
xl7 c7 vdd 0 lgin
xl8 c8 vdd 0 lgin
xl9 c9 vdd 0 lgin
.option method=trap
.control
set noaskquit
tran 10p 274.2n 0 10p
let vh = v(vdd)[0] / 2
* the sensor's supply with en = 0 (the operating point at t = 0), in nA
let ksens_ioff_na = -i(vks)[0] * 1e9
echo "ksens_ioff_na = $&ksens_ioff_na"
* the ring's frequency at ck: 200 periods from the first ck rise 10 ns after cnt_en rose
meas tran ta when v(ck)=vh rise=1 td=15n
meas tran tb when v(ck)=vh rise=201 td=15n
let ksens_f_ghz = 200 / (tb - ta) / 1e9
echo "ksens_f_ghz = $&ksens_f_ghz"
* the count at the read, 8 ns after cnt_en fell at the pins
meas tran q0 find v(c0) at=269n
meas tran q1 find v(c1) at=269n
meas tran q2 find v(c2) at=269n
meas tran q3 find v(c3) at=269n
meas tran q4 find v(c4) at=269n
meas tran q5 find v(c5) at=269n
meas tran q6 find v(c6) at=269n
meas tran q7 find v(c7) at=269n
meas tran q8 find v(c8) at=269n
meas tran q9 find v(c9) at=269n
let ksens_count = (q0 gt vh) + 2 * (q1 gt vh) + 4 * (q2 gt vh) + 8 * (q3 gt vh) + 16 * (q4 gt vh) + 32 * (q5 gt vh) + 64 * (q6 gt vh) + 128 * (q7 gt vh) + 256 * (q8 gt vh) + 512 * (q9 gt vh)
echo "ksens_count = $&ksens_count"
* the count an ideal counter of ck / 2 gives over the 256 ns gate
let ksens_count_ideal = ksens_f_ghz * 128
echo "ksens_count_ideal = $&ksens_count_ideal"
let ksens_count_err = ksens_count - ksens_count_ideal
echo "ksens_count_err = $&ksens_count_err"
* the sensor's supply while it runs (mean over the 200 periods), in uA
meas tran iks avg i(vks) from=$&ta to=$&tb
let ksens_ivdd_ua = -iks * 1e6
echo "ksens_ivdd_ua = $&ksens_ivdd_ua"
* delay a stage, mid-gate: the nand (r10 -> r0) and an inverter (r4 -> r5), each edge
meas tran n1 when v(xks.r10)=vh fall=1 td=100n
meas tran n2 when v(xks.r0)=vh rise=1 td=$&n1
meas tran n3 when v(xks.r10)=vh rise=1 td=100n
meas tran n4 when v(xks.r0)=vh fall=1 td=$&n3
let ksens_nand_ps = ((n2 - n1) + (n4 - n3)) / 2 * 1e12
echo "ksens_nand_ps = $&ksens_nand_ps"
meas tran m1 when v(xks.r4)=vh fall=1 td=100n
meas tran m2 when v(xks.r5)=vh rise=1 td=$&m1
meas tran m3 when v(xks.r4)=vh rise=1 td=100n
meas tran m4 when v(xks.r5)=vh fall=1 td=$&m3
let ksens_inv_ps = ((m2 - m1) + (m4 - m3)) / 2 * 1e12
echo "ksens_inv_ps = $&ksens_inv_ps"
let ksens_stage_ps = 1 / (2 * 11 * ksens_f_ghz * 1e9) * 1e12
echo "ksens_stage_ps = $&ksens_stage_ps"
* stopped: ck just before the helper's burst (sens_en fell at 270 ns at the source)
meas tran ck_off find v(ck) at=271n
let ksens_ck_off_mv = ck_off * 1e3
echo "ksens_ck_off_mv = $&ksens_ck_off_mv"
* the helper's clock through the gate (sensor off): fbhf's 4th rise to ck's next rise, and the
* charge into the sensor's fbhf pin over that edge (a quarter period either side), over vdd
meas tran f1 when v(fbhf)=vh rise=4 td=270n
meas tran f2 when v(ck)=vh rise=1 td=$&f1
let ksens_fb_ck_ps = (f2 - f1) * 1e12
echo "ksens_fb_ck_ps = $&ksens_fb_ck_ps"
let qa = f1 - 125p
let qb = f1 + 125p
meas tran qf integ i(vif) from=$&qa to=$&qb
let ksens_fbhf_cin_ff = qf / v(vdd)[0] * 1e15
echo "ksens_fbhf_cin_ff = $&ksens_fbhf_cin_ff"
shell awk -f $ROOT/scripts/ngspice-cpu.awk
.endc
.end
