* Body of the decision-margin bench (benches/model-decisions.sh puts the kit's models, the blocks,
* refdiv4 and the two sources refsrc and fbsrc before it, and fills in the @...@ fields).
* The helper's detector path as in the macro (circuits/sspll.spice) during the band search:
* pulser -> refo -> pfd.ref and refdiv4 -> clk125; fb -> pfd.fb; pfd up/dn -> fllcp and retime;
* retime -> dec_up/dec_dn -> the logic's input flops. Control inputs at their band-search values:
* pd 0, fll_en 1 (helper on), ss_en 0 (sub-sampling pump off), hold 1 (vctl tied to mid-rail).
vvdd  vdd  0 {vdd}
vvddh vddh 0 {vddh}
vvss  vss  0 0
vpd    pd     0 0
vfllen fll_en 0 {vdd}
vssen  ss_en  0 0
vhold  hold   0 {vdd}
* the reference arrives through 50 ohm (its source's impedance) with 50 ps edges, as in the loop bench
rref refsrc ref 50
* fb: tspc4's output stage. The source stands for the node q3 of tspc4's last tspc2 stage (its
* stage-3 latch output), with 40 ps edges through 50 ohm; from there the two output inverters of
* tspc2 (qb: N 0.3 / P 0.6 um, q: N 0.3 / P 0.6 um, L 0.13 um, as in circuits/tspc2.spice) drive
* fb, so fb has that stage's own output impedance and edges.
rfb fbsrc fbq3 50
xfbp1 fbqb fbq3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfbn1 fbqb fbq3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfbp2 fb fbqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfbn2 fb fbqb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the blocks, connected as in the macro
xpul   vdd vss ref ss_en trk trkb pls plsb refo pulser
xsspd  vdd vss vddh vddh trk trkb pls plsb ss_en ib_ss vctl sspd
* the filter with its trim as in the macro: lpf's C1 cold plate c1b on ktrim at code 3 (k2 = 0,
* k1 = k0 = 1, the logic's reset code), its bits tied to the rails
* (added with the trim; with it this deck is not run, an operating-point check only,
* notes/ktrim-design.md)
xlpf   vctl vss c1b lpf
xktr   vdd vss c1b vss vdd vdd ktrim
xrdiv  vdd vss refo clk125 refdiv4
xpfd   vdd vss refo fb fll_en up dn pfd
xfllcp vdd vss up dn fll_en hold ib_fll vctl fllcp
xret   vdd vss up dn clk125 dec_up dec_dn retime
* the sampler's inputs sit at the tank's DC level, vddh (the coil's centre tap); the oscillator
* itself is not simulated here, since the sampler's pump is off (ss_en = 0) and its inputs are
* AC-coupled inside. The bias outputs of the blocks not in this bench (vco, div2, cmlbuf) go to
* vss: their mirrors stay saturated and do not touch the others.
xbias  vdd vddh vss pd ib_ss vss vss vss ib_fll bias
* the logic's input flops on dec_up and dec_dn: the D pin of a kit sg13g2_dfrbp_1 is the gates
* of its input stage, nmos and pmos 0.42 / 0.13 um (the kit's cell); they stand here as those two
* gates (source and drain on the rail), 4 devices in place of the flops' 68 (the run's cost)
xlun vss dec_up vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xlup vdd dec_up vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xldn vss dec_dn vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xldp vdd dec_dn vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
* the logic's clock tree input, about 20 fF (as in the loop bench), which includes these flops'
* clock pins
clclk clk125 vss 20f
* wires as in the macro (circuits/sspll.spice): refo to the pfd and the divide-by-4, 30 um of
* Metal2 at 0.17 fF/um; fb from tspc4 to the pfd, 20 um of Metal2 at 0.17 fF/um; vctl, 150 um of
* Metal3 at 0.17 fF/um; the pulser's four clocks to the sampler, 50 um of Metal3 at 0.17 fF/um
cw_refo refo vss 5.1f
cw_fb   fb   vss 3.4f
cw_vctl vctl vss 26f
cw_trk  trk  vss 8.5f
cw_trkb trkb vss 8.5f
cw_pls  pls  vss 8.5f
cw_plsb plsb vss 8.5f
* wire: dec_up and dec_dn from retime to the logic, 200 um of Metal2 at 0.17 fF/um each (guessed
* length, as in retime.spice)
cw_du dec_up vss 34f
cw_dd dec_dn vss 34f
.option method=trap
.save v(ref) v(refo) v(fb) v(clk125) v(dec_up) v(dec_dn) v(up) v(dn)
* trap, at most @STEP@ a step (benches/model-decisions.sh: 40 ps, 50 steps a reference period; the
* source edges are breakpoints and the error control shortens the step on every edge; a check at
* 20 ps gave the same counts)
.tran @STEP@ @TSTOP@ 0 @STEP@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata @CASE@.txt v(clk125) v(dec_up) v(dec_dn) v(refo) v(fb) v(up) v(dn)
.endc
