* sspd_pump: noise of the pump's current into vctl while its pulse is on (pls high), with the
* hold nodes held at the sampled common mode
* Deck body of benches/model-noise.sh (its header gives the method); the script puts the kit's
* header and the leaf netlist in front and replaces @VCTL@ (the loop's lock voltage).
* sspd from the bias block's ib_ss; tank pins at vddh (DC sources: the tank's own noise is the
* oscillator's); trk low (hold), pls high, en high; the hold nodes hp, hn are held by sources at
* the voltage of the sampled side's bias vcm (the loop at lock holds a balanced difference), so
* the sampled noise on them, counted by sspd_ktc.sp, is not counted here; vctl is held at the lock
* voltage and nout = i(vvc) is the current the pump pushes into vctl.
* Also: the static transconductance g = d i(vctl) / d (v(hp) - v(hn)) from two operating points
* at v(hp) - v(hn) = +10 mV and -10 mV (20 mV apart), about the balanced point.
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
vtn  tn 0 {vddh}
vtrk  trk  0 0
vtrkb trkb 0 {vdd}
vpls  pls  0 {vdd}
vplsb plsb 0 0
ven   en   0 {vdd}
vhp xsspd.hp 0 0.85
vhn xsspd.hn 0 0.85
vvc vctl 0 @VCTL@
hout nout 0 vvc 1
.control
set noaskquit
op
let hold_cm = v(xsspd.vcm)
let hold_hi = hold_cm + 0.005
let hold_lo = hold_cm - 0.005
set scm = "$&hold_cm"
set shi = "$&hold_hi"
set slo = "$&hold_lo"
alter vhp dc = $shi
alter vhn dc = $slo
op
set sip = "$&i(vvc)"
alter vhp dc = $slo
alter vhn dc = $shi
op
set sim = "$&i(vvc)"
alter vhp dc = $scm
alter vhn dc = $scm
op
let pump_g = ($sip - $sim)/0.02
let pump_i0 = i(vvc)
echo "pump_op vcm = $scm i0 = $&pump_i0 g = $&pump_g"
noise v(nout) vtp dec 4 1k 1g
setplot previous
wrdata pump_noise.dat onoise_spectrum
echo "pump_done"
.endc
