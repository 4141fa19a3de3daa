* Body of the helper divider chain deck of benches/model-params.sh (it puts the kit's models, the
* blocks and circuits/tspc4.spice before it, and fills in the @...@ fields).
* The circuit of benches/model.sp (the bench `model`'s divider chain, its header says why each
* part is there): a differential sine of @FSRC@ Hz, 0.6 V peak a side open-circuit, centred on
* vddh, through 231 ohm a side onto tp/tn (half the tank's parallel resistance), div2 with both
* cmlbufs into 30 fF, hdiv4 on I (en = fll_en = vdd) and the held-off one on Q, cml2cmos, tspc4
* and the pfd's fb pin with the pfd's fb divider behind it, with the macro's wires; the same kicks
* and .ic start the dividers. The bench `model` does not run this deck: its 8.0 GHz divider point
* (benches/model.sp at 16 GHz) writes the same traces (benches/model-params.sh, MODEL_CHAIN_TRACE);
* benches/model-params.sh runs it when called alone (the loop bench, scripts/params-by-hand).
* Transient: trap at @STEP@ (50 steps a source cycle), @TSTOP@ in all; the script reads the
* chain's delay after the first @NSET@ fb periods of time (the dividers settle; benches/model.sp
* skips 5 for its period check).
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
cw_tp tp 0 5.4f
cw_tn tn 0 5.4f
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
cw_h4p  h4p  0 3.4f
cw_h4n  h4n  0 3.4f
xc2c  vdc 0 h4p h4n fll_en fbhf cml2cmos
cw_fbhf fbhf 0 3.4f
xdiv4 vdt 0 fbhf fll_en fb tspc4
* The counter's branch of the clock net, as in the macro: the loop-gain sensor (ksens.spice) with
* en tied low (sens_en = 0 while the helper runs: its ring stopped, output low), so its ck =
* fbhf OR ring passes fbhf through one sg13g2_or2_1 to fcount's clk pin. fbhf's load on this branch
* is that or2 input (ksens.spice's figure); fcount, idle (en = clr = 0: its clock pin is ck's
* load, fcount.spice), hangs on ck. Both on a supply of their own; the macro's fbhf wire is 5.1 fF
* with its branch. With fcount's clk pin (4.0 fF at typ) replaced by the or2's input (2.7 fF) the
* chain's fb edges came 9.4 ps earlier at typ: div_delay 598.6 -> 589.2 ps (hand runs of this deck
* before and after, at 1.25 ps for 6.1 ns, read by xings.awk and chain.awk; build/x/hb2/chain).
* benches/model.sp's divider chain, which stands in for this deck (MODEL_CHAIN_TRACE), needs the
* same branch for the two to agree.
vvdf  vdf   0 {vdd}
xks   vdf 0 0 fbhf fck ksens
xfcnt vdf 0 fck 0 0 fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 fcount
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
.ic v(xhd4i.aip)=2.1
ik2 0 h4p pulse(0 200u 20p 2p 2p 20p 1)
.option method=trap
.save v(vdd) v(fb) v(xdiv4.qb1) v(fbhf) v(h4p) v(h4n) v(xhd4i.aip) v(xhd4i.ain) v(ip) v(in) v(tp) v(tn)
.tran @STEP@ @TSTOP@ 0 @STEP@
.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
let d_tank = v(tp) - v(tn)
let d_div2 = v(ip) - v(in)
let d_h4s1 = v(xhd4i.aip) - v(xhd4i.ain)
let d_h4 = v(h4p) - v(h4n)
wrdata chain.txt v(vdd) v(fb) v(xdiv4.qb1) v(fbhf) d_h4 d_h4s1 d_div2 d_tank
echo "chain_done = 1"
.endc
