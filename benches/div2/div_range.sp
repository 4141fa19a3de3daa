div_range: input frequency range of div2 (with both cmlbuf) and its self-oscillation frequency
* Run by hand: scripts/sim benches/div2/div_range.sp CORNER build/sim/div/range-CORNER
* Same drive and loads as the divider and buffer bench (benches/div.sp), except that the I
* cml2cmos output is left open instead of driving a tspc16 (that far stage does not load div2,
* whose outputs meet the cml2cmos through its coupling capacitors; this keeps the sweep short).
* For each amplitude (0.45 and 0.8 V peak a side: the tank's 0.9 and 1.6 V differential peak)
* and each input frequency: trap transient, 64 steps an input cycle but at most 2 ps a step (with
* longer steps ngspice stops at the bias diodes, timestep too small; notes/div-bench-op.md),
* 48 input cycles read over the last 16 (below 8 GHz: 20 cycles, read over the last 10, since the
* coupling and bias nodes settle in absolute time, about 1 ns); over that window it reads
*   ratio   fin x mean period of ip-in over 4 output cycles (2.000 when dividing by 2)
*   ratck   the same for ck0-ck180 (cmlbuf I output)
*   qph     Q rise (ck90-ck270) after I rise (ck0-ck180), degrees of the output cycle
*   swck    differential peak-to-peak of ck0-ck180, V
* and prints "rangept amp=.. fin=.. ratio=.. ratck=.. qph=.. swck=.. ok=1|0"; ok = 1 when both
* ratios are within 1 % of 2, qph within 90 +- 10 deg and swck > 0.3 V. A failed measurement
* leaves its default of -1, so it reads as a failure.
* Self-oscillation: the inputs held at vddh (amp = 0), started by the kick below, 3 ns at 0.5 ps
* steps; frequency of ip-in from its rises after 1.5 ns
* ("selfosc fout=.. fin_equiv=..", fin_equiv = 2 x fout, the input frequency it corresponds to).
.param fin=16e9 amp=0.5 kick=200u
vdd   vdd   0 {vdd}
vh    vddh  0 {vddh}
vsp sp 0 sin({vddh} {amp} {fin} 0 0 0)
vsn sn 0 sin({vddh} {amp} {fin} 0 0 180)
rsp sp tp 30
rsn sn tn 30
cwtp tp 0 5.4f
cwtn tn 0 5.4f
vpd   pd    0 0
xb    vdd vddh 0 pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xlss  ib_ss ib_ss 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
xlfl  ib_fll ib_fll 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xlvc  ib_vco ib_vco nvc 0 npn13G2 Nx=1
xrvc  nvc 0 0 rppd w=1u l=9u
xd    vddh 0 tp tn ip in qp qn ib_div div2
xbi   vddh 0 ip in ck0 ck180 ib_buf cmlbuf
xbq   vddh 0 qp qn ck90 ck270 ib_buf cmlbuf
* wire: div2 outputs to the buffers and the cml2cmos, about 40 um of Metal3 each at 0.17 fF/um
cwip ip 0 6.8f
cwin in 0 6.8f
cwqp qp 0 6.8f
cwqn qn 0 6.8f
ven  en 0 {vdd}
xc2c  vdd 0 ip in en fbhf cml2cmos
xc2cd vdd 0 qp qn en fbhf_dummy cml2cmos
cl0 ck0 0 30f
cl1 ck180 0 30f
cl2 ck90 0 30f
cl3 ck270 0 30f
* start-up kick: 200 uA for 20 ps into ip at 20 ps. The operating point is the balanced
* (metastable) state of both latches; without the kick a slow input leaves them there for a long
* time and ngspice's step control fails at the regenerative flip (notes/div-bench-op.md)
ik 0 ip pulse(0 {kick} 20p 2p 2p 20p 1)
.option method=trap
.control
set noaskquit
foreach av 0.45 0.8
  alterparam amp=$av
  foreach f 0.5e9 0.7e9 1e9 2e9 4e9 8e9 15e9 16e9 17e9 24e9 32e9 40e9 45e9 50e9 55e9 60e9 70e9 80e9
    alterparam fin=$f
    reset
    let tstep = 1/(64*$f)
    let tstop = 48/$f
    let t0 = 32/$f
    if $f lt 8e9
      let tstep = 2e-12
      let tstop = 20/$f
      let t0 = 10/$f
    end
    if tstep gt 2e-12
      let tstep = 2e-12
    end
    tran $&tstep $&tstop 0 $&tstep
    let r1 = -1
    let r5 = -1
    let c1 = -1
    let c5 = -1
    let q1 = -1
    let ckmax = 0
    let ckmin = 0
    meas tran r1 when v(ip)=v(in) rise=1 td=$&t0
    meas tran r5 when v(ip)=v(in) rise=5 td=$&t0
    meas tran c1 when v(ck0)=v(ck180) rise=1 td=$&t0
    meas tran c5 when v(ck0)=v(ck180) rise=5 td=$&t0
    meas tran q1 when v(ck90)=v(ck270) rise=1 td=$&c1
    let vdck = v(ck0)-v(ck180)
    meas tran ckmax max vdck from=$&t0 to=$&tstop
    meas tran ckmin min vdck from=$&t0 to=$&tstop
    let ratio = $f*(r5-r1)/4
    let ratck = $f*(c5-c1)/4
    let qph = (q1-c1)/((c5-c1)/4)*360
    let swck = ckmax-ckmin
    let ok = (abs(ratio-2) lt 0.02)*(abs(ratck-2) lt 0.02)*(abs(qph-90) lt 10)*(swck gt 0.3)*(r1 gt 0)*(c1 gt 0)*(q1 gt 0)
    echo "rangept amp=$av fin=$f ratio=$&ratio ratck=$&ratck qph=$&qph swck=$&swck ok=$&ok"
    destroy all
  end
end
alterparam amp=0
reset
tran 0.5p 3n 0 0.5p
let s1 = -1
let s5 = -1
meas tran s1 when v(ip)=v(in) rise=1 td=1.5n
meas tran s5 when v(ip)=v(in) rise=5 td=1.5n
let fso = 4/(s5-s1)
let fsi = 2*fso
let vdi = v(ip)-v(in)
meas tran somax max vdi from=1.5n to=3n
meas tran somin min vdi from=1.5n to=3n
let sosw = somax-somin
echo "selfosc fout=$&fso fin_equiv=$&fsi swing_i=$&sosw"
.endc
.end
