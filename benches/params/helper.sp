* Body of the helper-path deck of benches/model-params.sh (it puts the kit's models, the blocks,
* refdiv4 and the fb source vfb before it, and fills in the @...@ fields).
* The helper's detector path as in the macro (circuits/sspll.spice) and as in
* benches/model-decisions.sp (the sampler stood in by its loads, below): ref through 50 ohm -> pulser -> refo -> pfd.ref and refdiv4 ->
* clk125; fb -> pfd.fb; pfd up/dn -> fllcp and retime; retime -> dec_up/dec_dn -> the logic's
* input gates. Controls: pd 0, ss_en 0 (the sampler's pump off), hold 0 (the helper pumps),
* fll_en rising from 0 to vdd over 20-70 ps (a pfd with its TSPC dividers running from the start
* did not reach an operating point: notes/model-op-convergence.md), so the pfd's fb divider counts
* from that rise and its release flops start reset; the ref divider counts from the release
* (v(xpfd.rel) after fb's first edge, retimed on ref's falling edge into v(xpfd.rel2): pfd.spice). vctl is held at @VCTL@ V by a source behind an ammeter (vam): the charge of each
* comparison is the integral of i(vam) (positive = sourced into vctl).
* The reference: 500 MHz, 50 ps edges, first rising edge at 1 ns. fb: from a PWL source (vfb, made
* by the script) through the output stage of tspc2 (as in benches/model-decisions.sp), with its
* rising edges shifted against the reference's by one offset for each group of 4 edges, so each
* comparison of the pfd (ref / 4 against fb / 4) sees one offset; the script measures every time
* from the waveforms, not from the offsets it asked for.
vvdd  vdd  0 {vdd}
vvddh vddh 0 {vddh}
vvss  vss  0 0
vpd    pd     0 0
vfllen fll_en 0 pwl(0 0 20p 0 70p {vdd})
vssen  ss_en  0 0
vhold  hold   0 0
vref refsrc 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
rref refsrc ref 50
rfb fbsrc fbq3 50
xfbp1 fbqb fbq3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfbn1 fbqb fbq3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfbp2 fb fbqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfbn2 fb fbqb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpul   vdd vss ref ss_en trk trkb pls plsb refo pulser
* The sampler stands in by its loads: on the pulser's trk, trkb, pls and plsb the gates of the
* extracted sspd's switches and tail steering devices on each net (trk: 2 x nmos 2u, 2 x pmos 5u;
* trkb: 2 x pmos 5u, 2 x nmos 2u; pls, plsb: 2 x nmos 3u each, all l = 0.13u, channels on a rail)
* and its wire capacitance from each net to its other nets, lumped to vss (9.9, 9.2, 2.4 and
* 2.5 fF); on ib_ss an nmos diode like the sspd's own. The pulser's refo comes off its own buffer
* (pulser.spice), so these loads reach the figures only through the pulser's receiver: with the
* whole extracted sspd the deck at typ gave pfd_delay, refdiv_delay and the ref -> refo delay
* within 0.01 ps at 1.3 times the CPU time (notes/model-bench-cost.md).
xgt1 vss trk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xgt2 vss trk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xgt3 vdd trk vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
xgt4 vdd trk vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
xgb1 vdd trkb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
xgb2 vdd trkb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
xgb3 vss trkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xgb4 vss trkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xgp1 vss pls vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xgp2 vss pls vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xgq1 vss plsb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xgq2 vss plsb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
cst trk vss 9.9f
cstb trkb vss 9.2f
csp pls vss 2.4f
cspb plsb vss 2.5f
xlss ib_ss ib_ss vss vss sg13_lv_nmos w=6u l=0.5u ng=2
xrdiv  vdd vss refo clk125 refdiv4
xpfd   vdd vss refo fb fll_en up dn pfd
xfllcp vdd vss up dn fll_en hold ib_fll vcp fllcp
vam    vcp vctl 0
vvc    vctl vss @VCTL@
xret   vdd vss up dn clk125 dec_up dec_dn retime
* the bias outputs of the blocks not in this deck (vco, div2, cmlbuf) go to vss, as in
* benches/model-decisions.sp
xbias  vdd vddh vss pd ib_ss vss vss vss ib_fll bias
* the logic's input flops on dec_up and dec_dn as the gates of their input stage (as in
* benches/model-decisions.sp), and its clock tree input, about 20 fF
xlun vss dec_up vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xlup vdd dec_up vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xldn vss dec_dn vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xldp vdd dec_dn vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
clclk clk125 vss 20f
* wires as in the macro (circuits/sspll.spice, as in benches/model-decisions.sp)
cw_refo refo vss 5.1f
cw_fb   fb   vss 3.4f
cw_trk  trk  vss 8.5f
cw_trkb trkb vss 8.5f
cw_pls  pls  vss 8.5f
cw_plsb plsb vss 8.5f
cw_du dec_up vss 34f
cw_dd dec_dn vss 34f
.option method=trap
.save v(vdd) v(ref) v(refo) v(fb) v(up) v(dn) v(xpfd.rstb) v(xpfd.rel) v(xpfd.rel2) v(clk125) v(xret.ca) v(xret.cb) i(vam)
* trap, at most @STEP@ a step; the source edges are breakpoints and the error control shortens
* the step on every edge
.tran @STEP@ @TSTOP@ 0 @STEP@
.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
wrdata helper.txt v(vdd) v(ref) v(refo) v(fb) v(up) v(dn) v(xpfd.rstb) v(xpfd.rel) v(xpfd.rel2) v(clk125) v(xret.ca) v(xret.cb) i(vam)
echo "helper_done = 1"
.endc
