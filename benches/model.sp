* Body of the bench `model`: one point of the helper-range search (benches/model.sh puts the kit's
* models, the blocks and tspc4 before it and fills in the @...@ fields; by hand, scripts/sim runs a
* copy with the fields filled in).
* Drive: a differential sine at twice the phase frequency (@FSRC@ Hz), centred on vddh (the coil's
* centre tap), 0.6 V peak a side open-circuit, through 231 ohm a side: half the tank's parallel
* resistance at 16 GHz (463 ohm differential, coil.spice), the impedance that the tank presents to
* the divider at resonance without the core's negative resistance. With div2's 24 fF and the
* 5.4 fF of tank wire a side, an RC estimate (not measured here) gives about 0.49 V peak on the
* tank nets at 16.4 GHz and 0.37 V at 24 GHz: a weaker drive at the top of the range than the
* oscillator's 0.45 V or more, which div2 still divides (div2.spice: 0.45 V peak to 45 GHz at slow).
* Blocks as in the macro (sspll.spice): the bias block (pd = 0) feeds div2 and both cmlbufs; div2's
* I pair drives the I cmlbuf and hdiv4 xhd4i (en = fll_en = vdd), its Q pair the Q cmlbuf and
* the held-off hdiv4 (en = vss, its input followers standing in for it, below); every cmlbuf
* output into 30 fF; 6.8 fF of wire on each div2 output;
* xhd4i's pair -> cml2cmos -> tspc4 -> the pfd's fb pin, which drives the pfd's fb divider (its two
* tspc2, en = fll_en; the rest of the pfd is left out, below); wires as in the macro. Each group of
* blocks has its own supply source.
* Start: a 200 uA, 20 ps kick into ip leaves div2's balanced operating point (notes/div-bench-op.md);
* .ic puts one output of each of xhd4i's two master latches 0.4-0.5 V low for the same reason.
* Check (strict, by counts): skip the first @NSET@ fb periods of time (16 phase periods each), then
* take the first @NEDGE@ rising crossings of fb at vdd/2: each of the @NPER@ periods between them
* must equal 32 source periods within 1/4 of a source period (a missing or extra edge anywhere in
* the chain moves a period by a whole source period or more), and fb must swing below 0.1 vdd and
* above 0.9 vdd over that window. A crossing that is not there fails the point.
* The run in parts (stop and resume of the one transient): from 1.6 fb periods after the settling
* count on it pauses once an fb period, and the check of the part so far ends the run where the
* point has already failed whatever follows: a period off 32 by more than 1/4 of a source period,
* an edge more than 32.25 source periods after the one before it, or too little time left for the
* edges still to come (each at least 31.75 source periods after the one before). A point that
* passes runs to the end, and the whole check above runs on it as before. (At the first pause
* ngspice prints "doAnalyses: Too many iterations without convergence" and "tran simulation
* interrupted" on stderr, at later ones "pause requested": the stops, not failures; the run goes
* on and gives the figures of a run without pauses: notes/divider-points-cost.md.)
* Step: trap, fixed, 1/50 of the source period but never below 1.25 ps (50 steps a 16 GHz cycle),
* so 1.25 ps at 9.0 to 12.0 GHz (33 to 44 steps a source cycle) and 1/50 of the source period at
* 8.0 GHz and below.
* At @TRACE@ = 1 (8.0 GHz) the run also writes the chain's stage traces for div_delay (end of deck).
.param fsrc=@FSRC@ amp=0.6
vvdd  vdd   0 {vdd}
vvddh vddh  0 {vddh}
vvhh  vhh   0 {vddh}
vvdc  vdc   0 {vdd}
vvdt  vdt   0 {vdd}
vsp sp 0 sin({vddh} {amp} {fsrc} 0 0 0)
vsn sn 0 sin({vddh} {amp} {fsrc} 0 0 180)
rsp sp tp 231
rsn sn tn 231
* wire: tank nets, as in the macro (60 um of Metal5 at 0.09 fF/um)
cw_tp tp 0 5.4f
cw_tn tn 0 5.4f
* bias block; its outputs that feed no block here are loaded by devices like their blocks' own
vpd   pd    0 0
xbias vdd vddh 0 pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xlss  ib_ss ib_ss 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
xlfl  ib_fll ib_fll 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xlvc  ib_vco ib_vco nvc 0 npn13G2 Nx=1
xrvc  nvc 0 0 rppd w=1u l=9u
xdiv  vddh 0 tp tn ip in qp qn ib_div div2
xbufi vddh 0 ip in ck0 ck180 ib_buf cmlbuf
xbufq vddh 0 qp qn ck90 ck270 ib_buf cmlbuf
cl0   ck0   0 30f
cl180 ck180 0 30f
cl90  ck90  0 30f
cl270 ck270 0 30f
* wire: div2 outputs, as in the macro
cw_ip ip 0 6.8f
cw_in in 0 6.8f
cw_qp qp 0 6.8f
cw_qn qn 0 6.8f
vfllen fll_en 0 {vdd}
xhd4i vhh 0 ip in fll_en h4p h4n hdiv4
* The Q pair's hdiv4 is held off (en = vss: every tail off): its input followers and their off
* tails stand in for it (their bases, and hdiv4's pin wire, are its load on qp/qn; nothing behind
* them moves). With no hdiv4 at all on qp/qn the chain deck's fb edges moved by 0.07 ps at typ
* (notes/model-bench-cost.md).
xhq1 vddh qp hqe1 0 npn13G2 Nx=1
xhq2 vddh qn hqe2 0 npn13G2 Nx=1
xhq3 hqe1 0 0 0 npn13G2 Nx=2 m=3
xhq4 hqe2 0 0 0 npn13G2 Nx=2 m=3
cw_hqi1 qp 0 1.7f
cw_hqi2 qn 0 1.7f
cw_hqe1 hqe1 0 2.6f
cw_hqe2 hqe2 0 2.6f
* wire: hdiv4 outputs, as in the macro
cw_h4p  h4p  0 3.4f
cw_h4n  h4n  0 3.4f
xc2c  vdc 0 h4p h4n fll_en fbhf cml2cmos
cw_fbhf fbhf 0 3.4f
xdiv4 vdt 0 fbhf fll_en fb tspc4
* The counter's branch of the clock net, as in the macro: the loop-gain sensor (ksens.spice, en = 0:
* its ring stopped, its output gate passes fbhf; fbhf's load on this branch is that gate's input,
* 2.7 / 2.4 / 2.9 fF at typ / slow / fast, ksens.spice) and behind it, on its output fck, fcount,
* idle (en = clr = 0: its prescaler is held off and its clock pin is ck's load, 4.0 / 4.4 / 5.0 fF,
* fcount.spice), both on a supply of their own so that the tspc4 current stays tspc4's; the macro's
* fbhf wire is 5.1 fF with the branch (sspll.spice). fcount's live part stands in for it, as in
* fcount.spice: the prescaler
* tspc2 (the clock pin's only devices) with its wire, the enable gate (its inputs en and the
* synchroniser's s1, s2 at vss, their operating point: en = 0 and both flops low) and the clock
* buffer with its wire, loaded by the input inverters of the three flops that it clocks. With the
* prescaler held off its output p1b stays low, so nothing behind the buffer moves: the twelve
* flops, the xnor and the clear inverter (420 of the block's 448 MOS) are left out. Against the
* whole fcount the same figures to every printed digit and the same fb edges at typ, at 0.30 of
* the CPU time (notes/divider-points-cost.md).
vvdf  vdf   0 {vdd}
xks   vdf 0 0 fbhf fck ksens
cw_fck fck 0 0.9f
xfpre vdf 0 fck fpen fp1 fp1b tspc2
xfpen fpen 0 0 0 vdf 0 sg13g2_or3_1
xfck fck1 fp1b vdf 0 sg13g2_buf_2
cfwclk fck 0 1.7f
cfwck1 fck1 0 3.4f
xfs1n fs1c fck1 0 0 sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
xfs1p fs1c fck1 vdf vdf sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
xfs2n fs2c fck1 0 0 sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
xfs2p fs2c fck1 vdf vdf sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
xfc0n fc0c fck1 0 0 sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
xfc0p fc0c fck1 vdf vdf sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
cw_fbhf2 fbhf 0 1.7f
cw_fb fb 0 3.4f
* The pfd's fb side stands in for the pfd: its fb pin is the chain's load, and that pin drives only
* the pfd's fb divider (two tspc2, xdf1 -> xdf2, with their wires, pfd.spice); the ref divider (its
* ref held low), the flops and the reset gate are left out, since nothing of theirs reaches fb (with
* the whole pfd, ref held low through 50 ohm, the chain deck at typ gave the same fb edges and
* div_delay to 0.1 ps at 1.6 times the CPU time: notes/model-bench-cost.md). en rises from 0 to vdd
* over 20-70 ps: with the pfd's TSPC dividers running from the start the operating point did not
* converge at slow or typ (notes/model-op-convergence.md); from 70 ps on it runs as with fll_en.
vpfden pfd_en 0 pwl(0 0 20p 0 70p {vdd})
xpdf1 vdd 0 fb pfd_en pf2 pf2b tspc2
xpdf2 vdd 0 pf2b pfd_en pf4 pf4b tspc2
cpwf2 pf2b 0 1.7f
cpwf4 pf4 0 1.7f
ik 0 ip pulse(0 200u 20p 2p 2p 20p 1)
* .ic reaches stage 1 inside xhd4i; a kick like div2's into h4p (stage 2's output) starts stage 2
* (.ic on h4p made the operating point fail, notes/model-op-convergence.md).
.ic v(xhd4i.aip)=2.1
ik2 0 h4p pulse(0 200u 20p 2p 2p 20p 1)
* No rshunt or itl1 (the loop deck's fix): with them the operating point failed at typ once div2
* and cmlbuf took their later sizes (notes/model-op-convergence.md).
.option method=trap
* only the vectors that the check and the traces read (saving all cost 14 % more CPU time on the
* chain deck: notes/model-bench-cost.md)
.save v(vdd) v(fb) i(vvhh) i(vvdc) i(vvdt) v(xdiv4.qb1) v(fbhf) v(h4p) v(h4n) v(xhd4i.aip) v(xhd4i.ain) v(ip) v(in) v(tp) v(tn)
.control
let fs = @FSRC@
let tsrc = 1/fs
let tstep = tsrc/50
if tstep < 1/(50*16e9)
  let tstep = 1/(50*16e9)
end
let tfb = 32*tsrc
let tset = @NSET@*tfb
let tstop = tset + (@NEDGE@ + 0.5)*tfb
* the run in parts (the header): pauses at tset + 1.6, 2.6, ... fb periods (tpe: "tp" is a net)
let ended = 0
let tpe = tset + 1.6*tfb
stop when time > $&tpe
tran $&tstep $&tstop 0 $&tstep
let vh = v(vdd)[0]/2
while tpe < tstop
  let nf = 0
  let te = -1
  let k = 0
  let pok = 1
  let pworst = 0
  let more = 1
  while more > 0
    let k = k + 1
    let tk = -1
    meas tran tk when v(fb)=$&vh rise=$&k td=$&tset
    if tk < 0
      let more = 0
    else
      if te > 0
        let err = abs((tk-te)/tsrc - 32)
        if err > pworst
          let pworst = err
        end
        if err > 0.25
          let pok = 0
          echo "model_fail fb period $&k is $&err source periods off 32"
        end
      end
      let te = tk
      let nf = k
      if k >= @NEDGE@
        let more = 0
      end
    end
  end
  if nf < @NEDGE@
    if nf > 0
      if tpe > te + 32.25*tsrc
        let pok = 0
        let k = nf + 1
        echo "model_fail fb edge $&k after the settling count is missing (none within 32.25 source periods of edge $&nf)"
      end
    end
    if tpe + (@NEDGE@ - 1 - nf)*31.75*tsrc > tstop
      let pok = 0
      echo "model_fail fb edges after the settling count: $&nf by $&tpe s, too few to reach @NEDGE@ by tstop"
    end
  end
  if pok < 1
    let ended = tpe
    let tpe = tstop
  else
    if nf < @NEDGE@
      let tpe = tpe + tfb
      delete all
      if tpe < tstop
        stop when time > $&tpe
      end
    else
      let tpe = tstop
      delete all
    end
    resume
  end
end
if ended > 0
  meas tran ihd4 avg i(vvhh) from=$&tset to=$&ended
  meas tran ic2c avg i(vvdc) from=$&tset to=$&ended
  meas tran idv4 avg i(vvdt) from=$&tset to=$&ended
  let ihd4_ma = -ihd4*1e3
  let ic2c_ua = -ic2c*1e6
  let idv4_ua = -idv4*1e6
  echo "model_fail the run ends at $&ended s: the point has failed whatever follows"
  echo "model_point fsrc = $&fs ok = 0 worst_period_err = $&pworst i_hdiv4_ma = $&ihd4_ma i_cml2cmos_ua = $&ic2c_ua i_tspc4_ua = $&idv4_ua"
else
  let ok = 1
  let vh = v(vdd)[0]/2
  let k = 1
  let t0 = -1
  meas tran t0 when v(fb)=$&vh rise=1 td=$&tset
  if t0 < 0
    let ok = 0
    echo "model_fail no fb edge after the settling count"
  end
  let worst = 0
  while k < @NEDGE@
    let k = k + 1
    let t1 = -1
    meas tran t1 when v(fb)=$&vh rise=$&k td=$&tset
    if t1 < 0
      let ok = 0
      echo "model_fail fb edge $&k after the settling count is missing"
    else
      if t0 > 0
        let err = abs((t1-t0)/tsrc - 32)
        if err > worst
          let worst = err
        end
        if err > 0.25
          let ok = 0
          echo "model_fail fb period $&k is $&err source periods off 32"
        end
      end
      let t0 = t1
    end
  end
  meas tran fbmin min v(fb) from=$&tset to=$&tstop
  meas tran fbmax max v(fb) from=$&tset to=$&tstop
  if fbmin > 0.2*vh
    let ok = 0
    echo "model_fail fb stays above 0.1 vdd"
  end
  if fbmax < 1.8*vh
    let ok = 0
    echo "model_fail fb stays below 0.9 vdd"
  end
  meas tran ihd4 avg i(vvhh) from=$&tset to=$&tstop
  meas tran ic2c avg i(vvdc) from=$&tset to=$&tstop
  meas tran idv4 avg i(vvdt) from=$&tset to=$&tstop
  let ihd4_ma = -ihd4*1e3
  let ic2c_ua = -ic2c*1e6
  let idv4_ua = -idv4*1e6
  echo "model_point fsrc = $&fs ok = $&ok worst_period_err = $&worst i_hdiv4_ma = $&ihd4_ma i_cml2cmos_ua = $&ic2c_ua i_tspc4_ua = $&idv4_ua"
end
* The chain's traces, the columns of benches/params/chain.sp's chain.txt, for benches/model-params.sh's
* div_delay (benches/model.sh sets @TRACE@ to 1 at 8.0 GHz, whose 16 GHz source is chain.sp's).
if @TRACE@ > 0
  set wr_singlescale
  set wr_vecnames
  let d_tank = v(tp) - v(tn)
  let d_div2 = v(ip) - v(in)
  let d_h4s1 = v(xhd4i.aip) - v(xhd4i.ain)
  let d_h4 = v(h4p) - v(h4n)
  wrdata @TRACEFILE@ v(vdd) v(fb) v(xdiv4.qb1) v(fbhf) d_h4 d_h4s1 d_div2 d_tank
end
.endc
