div: divider and buffer bench (div2 + two cmlbuf), quadrature error and duty cycle of the four 8 GHz phases
* Sign-off bench `div` of signoff/sspll.toml (cell div2; rows quadrature and duty, 20 fixed-seed
* mismatch samples at each of typ, slow and fast). By hand:
*   signoff sim signoff/sspll.toml div --corner typ --out build/NAME/signoff-div
*   (add --samples 20 for the mismatch run; --samples 0 gives the nominal devices)
* Mismatch: for a run with samples, signoff replaces the kit's corner sections by their _mismatch
* twins (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch, hbt_typ_mismatch at typ; the
* ss/wcs and ff/bcs ones at slow and fast) and sets `.option seed=K` for sample K = 1 .. 20, the
* same seeds at each corner. The kit draws one area factor agauss(1, 0.1) per npn13G2 instance
* (whatever its Nx or m), one sheet/width/length draw per rppd (falling with its area) and one per
* cap_cmim and MOS device, so every instance of the deck and the circuits gets its own draw.
* Drive: the tank's waveform, a differential sine at fin = 16 GHz centred on vddh (the coil's centre
* tap), amp = 0.5 V peak a side (1.0 V differential peak, the low end of the oscillator's
* 0.9-1.6 V, where the clock edges are slowest), through 30 ohm a side: a low source impedance for
* the divider's harmonic input current, as the tank's 240 fF differential capacitance is at the
* harmonics, and well below the tank's 463 ohm parallel resistance at the fundamental. The tank
* nets carry their own wire (5.4 fF a side, as in the macro).
* Loads as in the macro (circuits/sspll.spice): div2 ip/in into the I cmlbuf and the helper's hdiv4
* (en = vdd: on), whose 2 GHz pair drives cml2cmos (en = vdd) with 3.4 fF of wire a side; the
* cml2cmos output carries 3.4 fF of wire and 5 fF for the clk pin of tspc4 (two gates of 0.8-1 um at
* L 0.13 um plus wire). div2 qp/qn into the Q cmlbuf and a second hdiv4 held off (en = 0), its
* outputs ending in 3.4 fF of wire. 6.8 fF of wire on each div2 output net; each cmlbuf output
* into 30 fF. tspc4 itself is left out: its dynamic latches have no DC state, so the operating point
* does not converge with it (notes/div-bench-op.md), and it does not load div2.
* Bias: the bias block itself (pd = 0); ib_div feeds div2, ib_buf both cmlbuf; its other outputs are
* loaded by kit diodes like their blocks' own. Each block has its own vddh source.
* Start: a 200 uA, 20 ps current pulse into ip at 20 ps leaves the divider's balanced (metastable)
* operating point (notes/div-bench-op.md); it is zero from 42 ps on.
* Transient: trap, fixed 1 ps step (62.5 steps an input cycle, 125 an output cycle; the post step
* refuses a step above 1/100 of the output period), 3.2 ns (3200 steps).
* The waveforms of the four outputs go to div.txt (wrdata), and the bench's post step,
*   build/bin/sspll-measure div $SIGNOFF_DIR/div.txt --settle 16 --cycles 8
* reads the differential zero crossings of ck0-ck180 (I) and ck90-ck270 (Q), leaves out the first 16
* I cycles (2 ns: bias, coupling and hdiv4 nodes settle) and averages the next 8 (1 ns, which ends
* near 3.08 ns, one output period before the end of the run):
*   quad_err_deg  the largest |spacing - 90 deg| of the four spacings I rise -> Q rise -> I fall ->
*                 Q fall -> next I rise (a Q that leads I shows as 180)
*   duty_pct      the duty cycle (I or Q) farther from 50 %, printed as it is
*   f_out_ghz, swing_i_v, swing_q_v  output frequency, differential peak-to-peak of each pair
* and the deck itself prints over the same window (2 ns to the end):
*   sw_i_v        differential peak-to-peak of ip-in (div2 output)
*   i_div2_ma, i_bufi_ma, i_bufq_ma  average vddh current of each block, p_div_mw their power
*   cin_ls_ff     div2's load on each tank net as a capacitance (large-signal estimate)
* Step and window, and the check that allows them (notes/div-step-check.md): sample 14, the worst
* of the rows' 20 at slow (2.647 deg) and at typ (1.923), hand runs of the deck that `signoff sim`
* wrote, seed and step changed, 4.2 ns, both windows read from one waveform (build/div-hand/):
*                              quad_err_deg after 24 / 16 cycles   duty_pct after 24 / 16 cycles
*   slow, 0.3125 ps step       2.6470 / 2.6561                     50.3251 / 50.3247
*   slow, 0.625 ps step        2.6472 / 2.6570                     50.3275 / 50.3271
*   slow, 1 ps step            2.6225 / 2.6319                     50.3263 / 50.3260
*   typ, 0.3125 ps step        1.9233 / 1.9305                     50.2382 / 50.2382
*   typ, 1 ps, this deck       - / 1.9505                          - / 50.2404
* and slow, sample 2: 1.4536 deg, 49.6574 % (0.3125 ps, 24 cycles) against 1.4382, 49.6575 (1 ps,
* 16 cycles). Old deck against this one: -0.015 deg (slow 14), -0.015 (slow 2), +0.027 (typ 14),
* duty within 0.002 %, inside the 0.1 deg and 0.1 % that a cheaper form of this bench may move
* them. A 1.25 ps step is refused by the post step (more than 1/100 of an output period).
* Samples, seeds, corners, devices, loads and drive are those of the old 0.3125 ps, 4.2 ns deck.
* Cost: one run is 3200 fixed steps (13440 before the step check above; 3220 time points). The
* device models' evaluation is most of a step's CPU, so KLU's faster solve saves little at typ
* and fast and most at slow. CPU a sample with signoff's share, the row's 20 samples, the old deck
* (default solver) against this one on a machine loaded about 10 to 11 on 8 cores:
*   slow  38.7 s (build/h-c/div-old-slow)  ->  26.8 s (build/h-c/div-new-slow)
*   typ   27.1 s (build/meas/div, another load)  ->  28.1 s (build/h-c/div-new-typ)
*   fast  33.8 s (build/h-c/div-old-fast)  ->  33.4 s (build/h-c/div-new-fast)
* and, the two solvers run one after the other (ngspice's own CPU, sample 1,
* build/h-c/hand/ab-*): typ 31.4 -> 28.8 s, fast 36.9 -> 33.5 s. About 30 CPU-minutes for the
* 60 runs (33 before). The run-to-run spread on this machine is +-15 %.
* Results (schematic; 20 samples at each corner, the rows' seeds; build/h-c/div-new-typ, -slow,
* -fast): quad_err_deg worst 1.9505 at typ (sample 14), 2.6319 at slow (14; 3 of 20 over the
* row's 2: the row misses at slow), 1.5808 at fast (2); duty_pct 49.739-50.309 % at typ,
* 49.630-50.459 at slow, 49.813-50.251 at fast. See circuits/div2.spice and
* notes/div-mismatch-quadrature.md.
.param fin=16e9 amp=0.5
vdd   vdd   0 {vdd}
vhd   vhd   0 {vddh}
vhbi  vhbi  0 {vddh}
vhbq  vhbq  0 {vddh}
vhh   vhh   0 {vddh}
vh    vddh  0 {vddh}
* tank drive
vsp sp 0 sin({vddh} {amp} {fin} 0 0 0)
vsn sn 0 sin({vddh} {amp} {fin} 0 0 180)
rsp sp tp 30
rsn sn tn 30
* wire: tank nets, about 60 um of Metal5 a side at 0.09 fF/um (as in the macro)
cw_tp tp 0 5.4f
cw_tn tn 0 5.4f
* bias block and its other outputs' loads
vpd   pd    0 0
xb    vdd vddh 0 pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xlss  ib_ss ib_ss 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
xlfl  ib_fll ib_fll 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xlvc  ib_vco ib_vco nvc 0 npn13G2 Nx=1
xrvc  nvc 0 0 rppd w=1u l=9u
* the blocks
xd    vhd  0 tp tn ip in qp qn ib_div div2
xbi   vhbi 0 ip in ck0 ck180 ib_buf cmlbuf
xbq   vhbq 0 qp qn ck90 ck270 ib_buf cmlbuf
* wire: div2 outputs to the buffers and the hdiv4s, about 40 um of Metal3 each at 0.17 fF/um
cw_ip ip 0 6.8f
cw_in in 0 6.8f
cw_qp qp 0 6.8f
cw_qn qn 0 6.8f
* the helper's dividers: on for I (en = vdd), held off for Q (en = 0), as in the macro
ven   en 0 {vdd}
xh4i  vhh 0 ip in en h4p h4n hdiv4
xh4q  vhh 0 qp qn 0 h4qp h4qn hdiv4
* wire: hdiv4 outputs, about 20 um of Metal2 each at 0.17 fF/um
cw_h4p  h4p  0 3.4f
cw_h4n  h4n  0 3.4f
cw_h4qp h4qp 0 3.4f
cw_h4qn h4qn 0 3.4f
xc2c  vdd 0 h4p h4n en fbhf cml2cmos
* wire to tspc4 (about 20 um of Metal2 at 0.17 fF/um) and its clk pin (estimate above)
cw_fbhf fbhf 0 3.4f
cfb   fbhf 0 5f
* lane loads: 30 fF per output
cl0 ck0 0 30f
cl1 ck180 0 30f
cl2 ck90 0 30f
cl3 ck270 0 30f
* start-up kick (see the header)
ik 0 ip pulse(0 200u 20p 2p 2p 20p 1)
* KLU, with gminfactor = 20 (the dynamic gmin stepping's factor, 10 by default): an aid to the
* operating point alone, which ends at the same solution, so the transient is that of the default
* solver. Without it KLU's operating point failed at slow, sample 7 (a singular matrix at the
* held-off hdiv4's floating emitters, xh4q); with it all 60 converged (51 in dynamic gmin
* stepping, 9 of fast's at once). Every figure of the 60 samples equals the default solver's to
* its last printed digit but two, each by one unit in it, the solvers' rounding: fast sample 11
* quad_err_deg 1.1884 -> 1.1885, fast 16 i_bufq_ma 2.39615 -> 2.39616 (notes/div-sspd-bench-cost.md,
* which lists the aids that failed).
.option method=trap klu gminfactor=20
* The run and its figures are in the control block: a .tran line beside a control-block `run`
* makes ngspice -b run the transient twice and evaluate the .meas lines again after the second
* run, where every param measure fails (notes/div-bench-double-run.md).
.control
set wr_singlescale
set wr_vecnames
tran 1p 3.2n 0 1p
* swing of div2's I output, supply currents and the tank-side load, from 2 ns to the end
let vi = v(ip) - v(in)
meas tran imax max vi from=2n to=3.2n
meas tran imin min vi from=2n to=3.2n
meas tran idv avg i(vhd) from=2n to=3.2n
meas tran ibiv avg i(vhbi) from=2n to=3.2n
meas tran ibqv avg i(vhbq) from=2n to=3.2n
let vddhv = v(vddh)[0]
let sw_i_v = imax - imin
let i_div2_ma = -idv * 1e3
let i_bufi_ma = -ibiv * 1e3
let i_bufq_ma = -ibqv * 1e3
let p_div_mw = -(idv + ibiv + ibqv) * vddhv * 1e3
* tank-side load of div2: peak-to-peak of the input current over that of v(tp), as a capacitance
* (the current is nearly all capacitive; an estimate, since it is not a pure sine)
meas tran iinmax max i(vsp) from=2n to=3.2n
meas tran iinmin min i(vsp) from=2n to=3.2n
meas tran tpmax max v(tp) from=2n to=3.2n
meas tran tpmin min v(tp) from=2n to=3.2n
let cin_ls_ff = (iinmax - iinmin) / (tpmax - tpmin) / (2 * 3.14159265 * 16e9) * 1e15
echo "sw_i_v = $&sw_i_v"
echo "i_div2_ma = $&i_div2_ma"
echo "i_bufi_ma = $&i_bufi_ma"
echo "i_bufq_ma = $&i_bufq_ma"
echo "p_div_mw = $&p_div_mw"
echo "cin_ls_ff = $&cin_ls_ff"
wrdata div.txt v(ck0) v(ck180) v(ck90) v(ck270)
* the run's own CPU time (user + system of this ngspice), a figure: cpu_s (scripts/ngspice-cpu.awk)
shell awk -f $ROOT/scripts/ngspice-cpu.awk
.endc
.end
