osc_settle: the oscillator bench's deck at one point, run long, frequency in successive windows
* Development deck of the oscillator (not a sign-off bench): the netlist of benches/osc.sp (the
* tank on its real loads, ss_en = 0 with the sampler clocked), one band code and one vctl, a
* transient from the same start-up kick to 9 ns, and the frequency and amplitude of v(tp)-v(tn) in
* the windows 1-3, 3-5, 5-7 and 7-9 ns (each a whole reference period of 2 ns) and 1.5-2.5 ns
* (half a period, which carries one of the sampler's two kicks): it shows whether the sign-off
* bench's window (1.0 to 3.0 ns) starts after the start-up and the bias nodes have settled, and
* how much the whole-period window matters. Run by hand:
*   scripts/sim benches/vco/osc_settle.sp typ RUNDIR
* Parameters: code (band, default 8), vc (vctl, default 0.7167 V), ssen (0 or 1: the pump off, as
* in the bench, or on into the bench's vctl impedance).
* Output: lines "win t0=<s> t1=<s> f=<Hz> amp=<V> vctl=<V>" (vctl: its mean over the window).
* Measured (schematic; scripts/sim, run folders build/h4-osc/settle-typ, settle-slow, settle-fast;
* defaults: band 8, vctl 0.7167 V, ss_en = 0; run before div2 and cmlbuf were split into
* separate instances), f in GHz over 1-3 / 3-5 / 5-7 / 7-9 ns, then 1.5-2.5:
*   typ   16.0083 / 16.0082 / 16.0077 / 16.0075,  16.0092   amp 1.061 -> 1.045 V
*   slow  15.3743 / 15.3771 / 15.3775 / 15.3777,  15.3765   amp 0.973 -> 0.962 V
*   fast  16.6733 / 16.6714 / 16.6700 / 16.6698,  16.6737   amp 1.299 -> 1.270 V
* An earlier version of the deck (the hdiv4 outputs without their 3.4 fF of wire) read the same
* slow figures with the default solver and with KLU (the KLU run in build/h4-osc/settle-slow-klu;
* the other's folder was reused for the run above). Before the hdiv4 existed, the same deck at
* typ (build/h4-osc/settle0-typ, ssen = 0, and settle1-typ, ssen = 1) read 16.0067 / 16.0067 /
* 16.0062 / 16.0060 GHz with the pump off and 16.0143 / 16.0184 / 16.0189 / 16.0187 GHz with it
* on, its vctl pushed from 0.7167 to 0.728-0.736 V by the pump through the bench's 1 kohm.
.param code=8 vc=0.7167 ssen=0
vdd  vdd  0 {vdd}
vddh vddh 0 {vddh}
vss  vss  0 0
* control inputs as in the closed-loop run but ss_en (see above): no pd, helper off
vpd   pd     0 0
vfll  fll_en 0 0
vssen ss_en  0 {ssen*vdd}
* the reference: 1.2 V square wave, 50 ps edges, through 50 ohm (its source's impedance)
vref refsrc 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
rref refsrc ref 50
* ---- the blocks, connected as in the macro
xb    vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xpul  vdd vss ref ss_en trk trkb pls plsb refo pulser
xsspd vdd vss tp tn trk trkb pls plsb ss_en ib_ss vctl sspd
xv    vddh vss vctl tp tn b3 b2 b1 b0 ib_vco vco
xl    tp tn vddh coil
xdiv  vddh vss tp tn ip in qp qn ib_div div2
* the two buffers share ib_buf (100 uA): each buffer's diode takes half
xbufi vddh vss ip in ck0 ck180 ib_buf cmlbuf
xbufq vddh vss qp qn ck90 ck270 ib_buf cmlbuf
xh4i  vddh vss ip in fll_en h4p h4n hdiv4
xh4q  vddh vss qp qn vss h4qp h4qn hdiv4
xc2c  vdd vss h4p h4n fll_en fbhf cml2cmos
* ---- loads outside the blocks
* each 8 GHz phase drives 30 fF (the lane)
cl0   ck0   vss 30f
cl90  ck90  vss 30f
cl180 ck180 vss 30f
cl270 ck270 vss 30f
* the clock pin of the helper's tspc4 (a level above the leaves, not in the deck) on the
* cml2cmos output, as in the divider bench: about 5 fF of gate
cltspc fbhf vss 5f
* refo: the inputs of the pfd and the divide-by-4 (as in the pulser's bench)
clrefo refo vss 15f
* ib_fll: fllcp is not in the deck; an nmos diode like its own
xlfl  ib_fll ib_fll vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* ---- wire estimates of the macro (circuits/sspll.spice)
* wire: tank nets from the coil to the vco core, the /2 and the sampler: about 60 um of Metal5
* each side at 0.09 fF/um (the kit platform's layer capacitance) = 5.4 fF a side
cw_tp tp vss 5.4f
cw_tn tn vss 5.4f
* wire: vctl, about 150 um of Metal3 at 0.17 fF/um = 26 fF
cw_vctl vctl vss 26f
* wire: the /2 outputs to the buffers and the helper, about 40 um of Metal3 each at 0.17 fF/um
cw_ip ip vss 6.8f
cw_in in vss 6.8f
cw_qp qp vss 6.8f
cw_qn qn vss 6.8f
* wire: the pulser's four clocks to the sampler, about 50 um of Metal3 each at 0.17 fF/um
cw_trk  trk  vss 8.5f
cw_trkb trkb vss 8.5f
cw_pls  pls  vss 8.5f
cw_plsb plsb vss 8.5f
* wire: refo to the pfd and the divide-by-4, about 30 um of Metal2 at 0.17 fF/um
cw_refo refo vss 5.1f
* wire: the hdiv4 outputs (I to the cml2cmos, Q unloaded) and the helper's CMOS clock to its
* TSPC stage, about 20 um of Metal2 each at 0.17 fF/um
cw_h4p  h4p  vss 3.4f
cw_h4n  h4n  vss 3.4f
cw_h4qp h4qp vss 3.4f
cw_h4qn h4qn vss 3.4f
cw_fbhf fbhf vss 3.4f
* ---- vctl: the loop filter's capacitor seen through the pump's resistance: 1 kohm rppd, 2 pF cap_cmim
vvc  vcs 0 {vc}
xrvc vcs vctl vss rppd w=1u l=3.6u
xcvc vctl vss cap_cmim w=36u l=36u
* ---- band bits
vb3 b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 b0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
* start-up kick: one base of the pair 0.1 V above its bias (0.66 vddh from the vco's divider);
* a kick across the tank would put a DC current through the coil at t = 0
.ic v(xv.bq1)={0.66*vddh+0.1}
* KLU: the two hdiv4 add about 450 nodes of npn13G2 internals, and with the default solver the
* matrix factorisation took about 3.4 s of a 1 ns run (of 15.7 s) against 0.9 s with KLU
* (build/h4-osc/cost-h4, cost-h4-klu: the deck with 1 ns of transient, typ); the frequencies agree
* (the slow runs above)
.option method=trap noinit klu
.control
set noaskquit
tran 1p 9.0n 0 1p
linearize v(tp) v(tn) v(vctl)
let vd = v(tp) - v(tn)
let vc = v(vctl)
let tt = time
let n = length(vd)
let v1 = vd[1,n-1]
let v0 = vd[0,n-2]
let t1 = tt[1,n-1]
let t0 = tt[0,n-2]
let tcr = t0 + (0-v0)*(t1-t0)/(v1-v0+1e-30)
compose wa values 1.0n 3.0n 5.0n 7.0n 1.5n
compose wb values 3.0n 5.0n 7.0n 9.0n 2.5n
let k = 0
while k lt 5
  let ta = wa[k]
  let tb = wb[k]
  let win = (tt ge ta)*(tt le tb)
  let r = (v1 gt 0)*(v0 le 0)*win[1,n-1]
  let nr = mean(r)*length(r)
  let tcm = r*tcr
  let tlast = vecmax(tcm)
  let tfirst = vecmin(tcm + (1-r))
  let f = (nr-1)/(tlast-tfirst)
  let vw = vd*win
  let amp = (vecmax(vw) - vecmin(vw))/2
  let vcm = mean(vc*win)*n/(mean(win)*n)
  echo "win t0=$&ta t1=$&tb f=$&f amp=$&amp vctl=$&vcm"
  let k = k + 1
end
.endc
.end
