vco_codes: every band code at vctl 0.6 V (a subset of benches/osc.sp for design runs)
* Sign-off bench of the oscillator (cells vco, coil, bias; tank loads of the blocks not in it are
* estimates below). Run by hand:
*   scripts/sim benches/osc.sp typ build/sim/vco/osc-typ
* Each point: band code (b3..b0 from {vdd} or 0) and vctl set with alter, start-up from a 6 mV
* differential kick (.ic), a 3.5 ns transient (trap, 1 ps maximum step: at least 55 steps a cycle up
* to 18 GHz), frequency from the interpolated rising zero crossings of v(tp)-v(tn) over the last 2 ns
* (at least 28 cycles), amplitude = half the peak-to-peak of v(tp)-v(tn) over the same window.
* Start-up settles within 0.5 ns (amplitude in 0.5 ns windows from 0.5 to 5 ns at slow, code 15,
* vctl 0.25 V: 0.914, 0.923, then a slow drift to 0.914 V by 5 ns), so the window starts at 1.5 ns.
* Output: one line a point, "oscpt code=<n> vctl=<V> f=<Hz> amp=<V>"; nothing else in name = value form.
vdd  vdd  0 {vdd}
vddh vddh 0 {vddh}
vss  vss  0 0
xv   vddh vss vctl tp tn b3 b2 b1 b0 ib_vco vco
xl   tp tn vddh coil
* bias block (pd = 0): ib_vco feeds the vco; every other output is loaded by a kit diode like its
* block's own (sspd and fllcp: nmos diodes; div2 and each cmlbuf: npn13G2 diode over 2.4 kohm rppd)
vpd  pd   0 0
xb   vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xlss ib_ss ib_ss vss vss sg13_lv_nmos w=6u l=0.5u ng=2
xlfl ib_fll ib_fll vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xqdv ib_div ib_div ndv vss npn13G2 Nx=1
xrdv ndv vss vss rppd w=1u l=9u
xqb1 ib_buf ib_buf nb1 vss npn13G2 Nx=1
xrb1 nb1 vss vss rppd w=1u l=9u
xqb2 ib_buf ib_buf nb2 vss npn13G2 Nx=1
xrb2 nb2 vss vss rppd w=1u l=9u
* vctl: the loop filter's capacitor seen through the pump's resistance: 1 kohm rppd and 2 pF cap_cmim
vvc  vcs 0 0.6
xrvc vcs vctl vss rppd w=1u l=3.6u
xcvc vctl vss cap_cmim w=36u l=36u
* band bits: static CMOS levels from {vdd} or 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
* load estimates until those blocks exist: /2 input 15 fF and sampler input 10 fF per side
cdp tp vss 15f
cdn tn vss 15f
csp tp vss 10f
csn tn vss 10f
* wire: tank nodes to the /2 and the sampler, about 150 um of Metal5 a side at 0.09 fF/um (setRC.tcl) plus vias, 15 fF
cwp tp vss 15f
cwn tn vss 15f
.ic v(tp)={vddh+0.003} v(tn)={vddh-0.003}
.option method=trap noinit
.control
set noaskquit
let vddv = @vdd[dc]
foreach cd 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($cd/8)*vddv
  let b2 = (floor($cd/4) - 2*floor($cd/8))*vddv
  let b1 = (floor($cd/2) - 2*floor($cd/4))*vddv
  let b0 = ($cd - 2*floor($cd/2))*vddv
  alter vb3 dc = $&b3
  alter vb2 dc = $&b2
  alter vb1 dc = $&b1
  alter vb0 dc = $&b0
  foreach vv 0.6
    alter vvc dc = $vv
    tran 1p 3.5n 0 1p
    linearize v(tp) v(tn)
    let vd = v(tp) - v(tn)
    let tt = time
    let n = length(vd)
    let win = tt ge 1.5n
    let v1 = vd[1,n-1]
    let v0 = vd[0,n-2]
    let t1 = tt[1,n-1]
    let t0 = tt[0,n-2]
    let r = (v1 gt 0)*(v0 le 0)*win[1,n-1]
    let nr = mean(r)*length(r)
    let tcm = r*(t0 + (0-v0)*(t1-t0)/(v1-v0+1e-30))
    let tlast = vecmax(tcm)
    let tfirst = vecmin(tcm + (1-r))
    let f = (nr-1)/(tlast-tfirst)
    let vw = vd*win
    let amp = (vecmax(vw) - vecmin(vw))/2
    echo "oscpt code=$cd vctl=$vv f=$&f amp=$&amp"
    destroy all
  end
  let vddv = @vdd[dc]
end
.endc
.end
