* sspll: the 16 GHz sub-sampling PLL macro (a level above the leaf blocks; never listed as a cell).
*
* Ports: vdd (1.2 V) vddh (2.5 V) vss, ref (500 MHz CMOS reference), ck0 ck90 ck180 ck270
* (8 GHz CML phases, I pair ck0/ck180 and Q pair ck90/ck270, each into 30 fF outside),
* clk125 (reference / 4, the logic's clock), b3..b0 (band code from the logic), pd (the bias
* block's power-down: every ib current off), hold (vctl to mid-rail for the band search), fll_en
* (powers the frequency-locked helper's chain and detector: hdiv4, cml2cmos, tspc4 and pfd; with
* it low fbhf stands still, so fcount, whose prescaler runs while cnt_en or its synchroniser is
* high, counts nothing), fcp_en (the helper pump fllcp's own enable, off from the hand-over on),
* ss_en (enables the sub-sampling pump and the lock detector), dec_up, dec_dn (the helper
* detector's decisions retimed into clk125), ld_hi, ld_lo (the lock detector's window reads
* retimed into clk125: above / below the window; neither = in the window; both = no read),
* cnt_en, cnt_clr (the frequency counter's gate and clear, from the logic) and c9..c0 (its count of
* the helper's 1 GHz edges, static once the gate has closed), k2 k1 k0 (the loop-gain code from
* the logic: the filter's R1 trim, ktrim) and sens_en (the logic's sensor enable: the gain sensor
* ksens runs while it is high, during the bias block's settling, and fcount counts it then).
*
* Loop: the divider-less sub-sampling loop samples the tank (tp/tn) on each rising reference edge
* (pulser -> sspd), whose pulsed pump drives vctl; lpf carries vctl, which tunes the vco's varactor.
* The helper (hdiv4 -> cml2cmos -> tspc4 -> pfd -> fllcp) shares vctl: hdiv4 divides the I phase
* by 4 in npn13G2 latches (8 -> 2 GHz), cml2cmos turns its pair into a 1.2 V clock and tspc4
* divides by 4 again (500 MHz at fb). The Q pair of the /2 drives a second hdiv4 held off (en tied
* to vss) as a dummy load, so that I and Q see equal loads (quadrature): both present one follower
* base a side, 5.8 fF each with en low at typ (hdiv4.spice); with the helper on, the I side's is
* within 1.3 fF of that.
* Lock detector (lockdet): a small replica track-and-hold on the tank, clocked by the pulser's
* trk/trkb like the sampler, two clocked comparators on its held difference against a window
* around the pump's null (10.0 / 8.0 / 6.0 ps wide at typ / slow / fast at the loop's tank
* amplitude, circuits/lockdet.spice), each reference edge's read retimed into clk125 (ld_hi,
* ld_lo). Frequency counter (fcount): the helper's 2 GHz CMOS clock (fbhf) divided by 2 and
* counted in kit flip-flops while the logic's gate cnt_en is high: 8 counts per clk125 cycle at
* 32 f_ref exactly, for the band search's trials and the hand-over's harmonic check.
* Loop-gain calibration: the gain sensor (ksens, a gated ring of kit cells whose frequency follows
* the sampler's gain over process and supply) runs while sens_en is high and reaches fcount's clock
* through its own OR gate with fbhf (ck = fbhf OR ring: the helper is off, fbhf low, while the
* sensor runs, and the sensor off, its ring low, while the helper runs); the logic reads the count
* and sets k2..k0, which switch the segments of the trim (ktrim) in series with the filter's C1,
* at its cold plate: the C1 branch's resistance R1 + R_trim(code) sets the loop's gain.
* pd acts through the bias block, which turns every ib current off; the logic keeps fll_en, fcp_en
* and ss_en low while pd is high.
.subckt sspll vdd vddh vss ref ck0 ck90 ck180 ck270 clk125 b3 b2 b1 b0 pd hold fll_en fcp_en ss_en
+ dec_up dec_dn ld_hi ld_lo cnt_en cnt_clr c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 k2 k1 k0 sens_en
xbias  vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xpul   vdd vss ref ss_en trk trkb pls plsb refo pulser
xsspd  vdd vss tp tn trk trkb pls plsb ss_en ib_ss vctl sspd
xlpf   vctl vss c1b lpf
xktr   vdd vss c1b k2 k1 k0 ktrim
xvco   vddh vss vctl tp tn b3 b2 b1 b0 ib_vco vco
xcoil  tp tn vddh coil
xdiv   vddh vss tp tn ip in qp qn ib_div div2
* the two buffers share ib_buf (100 uA): each buffer's diode takes half
xbufi  vddh vss ip in ck0 ck180 ib_buf cmlbuf
xbufq  vddh vss qp qn ck90 ck270 ib_buf cmlbuf
xhd4i  vddh vss ip in fll_en h4p h4n hdiv4
xhd4q  vddh vss qp qn vss h4qp h4qn hdiv4
xc2c   vdd vss h4p h4n fll_en fbhf cml2cmos
xdiv4  vdd vss fbhf fll_en fb tspc4
xrdiv  vdd vss refo clk125 refdiv4
xpfd   vdd vss refo fb fll_en up dn pfd
xfllcp vdd vss up dn fcp_en hold ib_fll vctl fllcp
xret   vdd vss up dn clk125 dec_up dec_dn retime
xld    vdd vss tp tn trk trkb pls plsb ss_en clk125 ld_hi ld_lo lockdet
xks    vdd vss sens_en fbhf fck ksens
xfcnt  vdd vss fck cnt_en cnt_clr c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 fcount
* wire: tank nets from the coil to the vco core, the /2 and the sampler: about 60 um of Metal5
* each side at 0.09 fF/um (the kit platform's layer capacitance) = 5.4 fF a side
cw_tp tp vss 5.4f
cw_tn tn vss 5.4f
* wire: vctl runs about 150 um of Metal3 from the filter to the varactor and both pumps,
* 0.17 fF/um = 26 fF (negligible against the filter's C2)
cw_vctl vctl vss 26f
* wire: the /2 outputs to the buffers and the helper's hdiv4 (I) or its held-off twin (Q), about
* 40 um of Metal3 each, 0.17 fF/um = 6.8 fF a net
cw_ip ip vss 6.8f
cw_in in vss 6.8f
cw_qp qp vss 6.8f
cw_qn qn vss 6.8f
* wire: the pulser's four clocks to the sampler, about 50 um of Metal3 each at 0.17 fF/um = 8.5 fF
cw_trk  trk  vss 8.5f
cw_trkb trkb vss 8.5f
cw_pls  pls  vss 8.5f
cw_plsb plsb vss 8.5f
* wire: refo to the pfd and the divide-by-4, about 30 um of Metal2 at 0.17 fF/um = 5.1 fF
cw_refo refo vss 5.1f
* wire: hdiv4's 2 GHz pair to cml2cmos, about 20 um of Metal2 each at 0.17 fF/um = 3.4 fF; the
* held-off twin's outputs end in the same length of wire (no converter), so the Q side's hdiv4
* is loaded like the I side's apart from the converter's input, which its off state does not see
cw_h4p  h4p  vss 3.4f
cw_h4n  h4n  vss 3.4f
cw_h4qp h4qp vss 3.4f
cw_h4qn h4qn vss 3.4f
* wire: the helper's 2 GHz CMOS clock to tspc4 and fcount and its 500 MHz output to the pfd,
* about 20 um of Metal2 each at 0.17 fF/um = 3.4 fF (fbhf: 30 um with the branch to the sensor's
* OR gate in front of fcount, 5.1 fF; the gate's output fck to fcount's clock pin beside it, about
* 5 um, 0.9 fF)
cw_fbhf fbhf vss 5.1f
cw_fck  fck  vss 0.9f
cw_fb   fb   vss 3.4f
* wire: the lock detector's taps on the tank sit beside the sampler's (within the 5.4 fF above);
* the pulser's clocks to it, about 20 um of Metal3 each at 0.17 fF/um = 3.4 fF
cw_ldtrk  trk  vss 3.4f
cw_ldtrkb trkb vss 3.4f
cw_ldpls  pls  vss 3.4f
cw_ldplsb plsb vss 3.4f
.ends sspll
