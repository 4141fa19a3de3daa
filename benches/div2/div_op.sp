div_op: operating point of div2 and the two cmlbuf, inputs at the tank DC level (vddh), currents from the bias block
* Run by hand: scripts/sim benches/div2/div_op.sp CORNER build/sim/div/op-CORNER
* Also the small-signal input capacitance of div2 per side at 16 GHz, inputs driven in
* antiphase (cin_div_ff), at the balanced operating point: an estimate of the load div2 puts on
* the tank (the large-signal value differs).
* Each block has its own vddh source, so its supply current reads alone. The bias block's other
* outputs are loaded by kit diodes like their blocks' own (as in the oscillator bench).
vdd   vdd   0 {vdd}
vhd   vhd   0 {vddh}
vhbi  vhbi  0 {vddh}
vhbq  vhbq  0 {vddh}
vin   inp   0 dc {vddh} ac 0.5
vinn  inn   0 dc {vddh} ac 0.5 180
vpd   pd    0 0
xb    vdd vhd 0 pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xlss  ib_ss ib_ss 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
xlfl  ib_fll ib_fll 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xlvc  ib_vco ib_vco nvc 0 npn13G2 Nx=1
xrvc  nvc 0 0 rppd w=1u l=9u
* ammeters on the bias lines
vad   ib_div ibd 0
vab   ib_buf ibb 0
xd    vhd  0 inp inn ip in qp qn ibd div2
xbi   vhbi 0 ip in ck0 ck180 ibb cmlbuf
xbq   vhbq 0 qp qn ck90 ck270 ibb cmlbuf
.control
op
let idiv = -i(vhd)*1e3
let ibi = -i(vhbi)*1e3
let ibq = -i(vhbq)*1e3
let ib_div_ua = i(vad)*1e6
let ib_buf_ua = i(vab)*1e6
let pw = (idiv+ibi+ibq)*v(vhd)
print idiv ibi ibq pw ib_div_ua ib_buf_ua
print v(ip) v(in) v(qp) v(qn) v(ck0) v(ck180) v(ck90) v(ck270) v(ibd) v(ibb)
print v(xd.ckp) v(xd.vcm) v(xd.mt) v(xd.mh) v(xd.mx) v(xd.me) v(xd.st) v(xd.sx) v(xbi.ne) v(xbi.nt)
ac lin 1 16e9 16e9
let cin_div_ff = imag(-i(vin))/(2*pi*16e9*0.5)*1e15
let rin_div_ohm = 0.5/real(-i(vin))
print cin_div_ff rin_div_ohm
.endc
.end
