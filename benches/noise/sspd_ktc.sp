* sspd_ktc: sampled noise of the track-and-hold: the noise of v(hp) - v(hn) while tracking
* Deck body of benches/model-noise.sh (its header gives the method); the script puts the kit's
* header and the leaf netlist in front and replaces @VCTL@ and @F0@ (the oscillator's frequency).
* sspd from the bias block's ib_ss; tank pins at vddh (DC sources: the tank is an AC ground for
* the sampler's own noise); trk high (track), pls low (the tail in the dummy pair), en high;
* vctl held at the lock voltage. The noise of v(hp) - v(hn) integrated from 1 Hz to 1 THz is its
* variance while tracking, which the hold freezes at the end of tracking (kT/C of the whole
* tracking network: coupling capacitors, bias resistors, switches, hold capacitors and the two
* pairs' gates). Also: the transfer from the tank's difference (vtp ac 1, vtn ac -1) to
* v(hp) - v(hn) at the carrier, which with the tank's amplitude gives the held amplitude, the
* detector's slope in V per rad of the oscillator's phase.
vdd  vdd  0 {vdd}
vddh vddh 0 {vddh}
vss  vss  0 0
vpd  pd   0 0
xb   vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xsspd vdd vss tp tn trk trkb pls plsb en ib_ss vctl sspd
xlvc ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldv ib_div ib_div vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xlbf ib_buf ib_buf vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xlfl ib_fll ib_fll vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vtp  tp 0 {vddh} ac 1
vtn  tn 0 {vddh} ac -1
vtrk  trk  0 {vdd}
vtrkb trkb 0 0
vpls  pls  0 0
vplsb plsb 0 {vdd}
ven   en   0 {vdd}
vvc vctl 0 @VCTL@
.control
set noaskquit
set sqrnoise
op
noise v(xsspd.hp,xsspd.hn) vtp dec 10 1 1t
let ktc_var = onoise_total
echo "ktc_var_v2 = $&ktc_var"
setplot previous
wrdata ktc_noise.dat onoise_spectrum
* the tracking network's transfer at the carrier: held difference over the tank's difference
ac lin 1 @F0@ @F0@
let th_gain = abs(v(xsspd.hp) - v(xsspd.hn))/2
echo "th_gain = $&th_gain"
echo "ktc_done"
.endc
