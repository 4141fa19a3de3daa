* Body of benches/hdiv4/hdiv4_wake.sh's deck (the script puts the kit's models for the corner,
* .temp, the supplies and every block before it, and fills in the @...@ fields).
* The helper's divider chain as in the macro, woken from rest: a differential 16 GHz sine, 0.6 V
* peak a side open-circuit, centred on vddh, through 231 ohm a side onto tp/tn (half the tank's
* parallel resistance, as benches/params/chain.sp) -> div2 (running from t = 0, both cmlbufs into
* 30 fF) -> I pair -> hdiv4 (en = fll_en) -> cml2cmos (en = fll_en) -> fbhf -> tspc4 (en = fll_en)
* -> fb, which drives the pfd's fb divider (two tspc2, en = fll_en); fbhf also drives the counter's
* prescaler (one tspc2, en = fll_en, as fcount.spice has it); the Q pair drives the held-off hdiv4's
* input followers (as benches/params/chain.sp). fll_en rests at 0 from t = 0 and rises at @TEN@
* through a kit buffer (sg13g2_buf_2, as the logic's output flop drives it) from a 50 ps pulse
* behind 50 ohm. div2 starts from a kick at 20 ps. hdiv4's latches get a static imbalance of
* @IMB@ A into stage 1's master output (xhd4i.aip, 397 ohm: 0.8 mV at 2 uA) and into stage 2's
* (outp = h4p, 789 ohm: 1.6 mV at 2 uA), standing in for the offsets of mismatch (the latches'
* rppd loads and npn13G2 pairs give offsets of this order); with none, the symmetric schematic
* leaves its balance point only when its gain has grown numerical noise, later than any real
* divider (the script's IMB_UA = 0 gives that bound).
.param fsrc=16e9 amp=0.6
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
* fll_en: the logic's output through a kit buffer
ven enin 0 pulse(0 {vdd} @TEN@ 50p 50p 1 2)
ren enin enb 50
xenb fll_en enb vdd 0 sg13g2_buf_2
cw_en fll_en 0 10f
xhd4i vhh 0 ip in fll_en h4p h4n hdiv4
iimb vhh xhd4i.aip @IMB@
iimb2 vhh h4p @IMB@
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
* the counter's prescaler on fbhf (fcount.spice: one tspc2 with en = fll_en)
xfcp vdt 0 fbhf fll_en fc1 fc1b tspc2
cw_fb fb 0 3.4f
xpdf1 vdd 0 fb fll_en pf2 pf2b tspc2
xpdf2 vdd 0 pf2b fll_en pf4 pf4b tspc2
cpwf2 pf2b 0 1.7f
cpwf4 pf4 0 1.7f
ik 0 ip pulse(0 200u 20p 2p 2p 20p 1)
.option method=trap
.save v(vdd) v(fll_en) v(fb) v(fbhf) v(h4p) v(h4n) v(xhd4i.nb) v(ip) v(in)
.tran @STEP@ @TSTOP@ 0 @STEP@
.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
let d_h4 = v(h4p) - v(h4n)
let d_div2 = v(ip) - v(in)
wrdata wake.txt v(vdd) v(fll_en) v(fb) v(fbhf) d_h4 d_div2
echo "wake_done = 1"
.endc
