hdiv4_range: hdiv4's divide-by-4 over the 8 GHz phase frequency, driven by the real div2
* A template: fill @FPH@ (phase frequency, e.g. 9.84e9), @SETTLE@ and @NCHK@ (counts of output
* periods; the runs used 8 and 6) with sed into a copy, then scripts/sim COPY CORNER RUNDIR.
* Drive: a differential sine at twice the phase frequency fph, centred on vddh, 0.6 V peak a side
* open-circuit, through 231 ohm a side (half the tank's 463 ohm differential parallel resistance,
* coil.spice) into the tank nets (5.4 fF of wire a side), as in benches/model.sh. div2 is biased by
* the bias block; its I pair drives the I cmlbuf and this hdiv4 (en = vdd), its Q pair the Q cmlbuf
* and a second hdiv4 with en = 0; cmlbuf outputs into 30 fF; 6.8 fF of wire on each div2 output.
* hdiv4's outputs carry a cml2cmos (its real load) and 3.4 fF of wire each.
* Start: a 200 uA, 20 ps kick into ip (div2) and .ic on stage 1's master output inside hdiv4 (an .ic
* on the output port is ignored by ngspice; stage 2 leaves its balanced state by itself).
* Check (printed per run): the rising crossings of outp - outn after @SETTLE@ output periods; each of
* the next @NCHK@ periods must equal 4 phase periods (8 source periods) within 1/4 of a source period.
.param fph=@FPH@ amp=0.6
vdd   vdd   0 {vdd}
vh    vddh  0 {vddh}
vhh   vhh   0 {vddh}
vdc   vdc   0 {vdd}
vsp sp 0 sin({vddh} {amp} {2*fph} 0 0 0)
vsn sn 0 sin({vddh} {amp} {2*fph} 0 0 180)
rsp sp tp 231
rsn sn tn 231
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
cwip ip 0 6.8f
cwin in 0 6.8f
cwqp qp 0 6.8f
cwqn qn 0 6.8f
cl0 ck0 0 30f
cl1 ck180 0 30f
cl2 ck90 0 30f
cl3 ck270 0 30f
ven  en 0 {vdd}
xhi  vhh 0 ip in en hp hn hdiv4
xhq  vddh 0 qp qn 0 hqp hqn hdiv4
cwhp hp 0 3.4f
cwhn hn 0 3.4f
cwhqp hqp 0 3.4f
cwhqn hqn 0 3.4f
xc2c vdc 0 hp hn en fbhf cml2cmos
cwf fbhf 0 3.4f
ik 0 ip pulse(0 200u 20p 2p 2p 20p 1)
.ic v(xhi.aip)=2.1
.option method=trap
.control
let fp = @FPH@
let tstep = 1/(2*fp*50)
let nset = @SETTLE@
let nchk = @NCHK@
let tstop = (nset+nchk+2)*4/fp
tran $&tstep $&tstop 0 $&tstep
let ok = 1
let k = nset
let t0 = -1
meas tran t0 when v(hp)=v(hn) rise=$&k
if t0 < 0
  let ok = 0
end
let kend = nset + nchk
while k < kend
  let k = k + 1
  let t1 = -1
  meas tran t1 when v(hp)=v(hn) rise=$&k
  if t1 < 0
    let ok = 0
  else
    let err = abs((t1-t0)*fp - 4)*2
    if err > 0.25
      let ok = 0
    end
    let t0 = t1
  end
end
let tm = nset*4/fp
meas tran ih avg i(vhh) from=$&tm to=$&tstop
meas tran hmax max v(hp) from=$&tm to=$&tstop
meas tran hmin min v(hp) from=$&tm to=$&tstop
let ih_ma = -ih*1e3
let sw_v = hmax-hmin
echo "hdiv4_point fph = $&fp ok = $&ok ih_ma = $&ih_ma swing_v = $&sw_v"
.endc
.end
