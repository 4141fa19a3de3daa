* osc_pushing.ctl: the control part of the oscillator's supply pushing (benches/datasheet/
* osc_pushing.sh puts the oscillator bench's netlist before it through benches/vco/osc_dev.sh and
* fills in @CODE@, @VCTL@, @TSTOP@ and the window @T0@ to @T1@). Five points, one supply stepped at a time: nominal, vddh -/+ 50 mV,
* vdd -/+ 50 mV. The band bits are CMOS levels of vdd (as the logic drives them), so they follow
* a vdd step; the reference source keeps its 1.2 V (it is outside the macro).
* Each point: the circuit's operating point, the bench's kick, TSTOP (3 ns) of trap at a 1 ps step.
* Frequency as the oscillator bench counts it (interpolated rising zero crossings of
* v(tp) - v(tn), f = (crossings - 1) / (last - first)) over T0 to T1 (1.0 to 3.0 ns), one whole reference
* period (the sampler's falling edge at 1 ns and its rising edge at 2 ns both inside, as in the
* loop), and, for comparison, over the bench's own hold window 0.3 to 0.8 ns; printed as the
* offset from 16 GHz in MHz (echo's six significant digits would leave 0.1 MHz of f itself).
.control
set noaskquit
let code = @CODE@
let vnom = @vdd[dc]
let vhnom = @vddh[dc]
let dvs = vector(5)*0
let dhs = vector(5)*0
let dvs[3] = -0.05
let dvs[4] = 0.05
let dhs[1] = -0.05
let dhs[2] = 0.05
foreach k 0 1 2 3 4
  let vv = vnom + dvs[$k]
  let vh = vhnom + dhs[$k]
  alter vdd dc = $&vv
  alter vddh dc = $&vh
  let b3 = floor(code/8)*vv
  let b2 = (floor(code/4) - 2*floor(code/8))*vv
  let b1 = (floor(code/2) - 2*floor(code/4))*vv
  let b0 = (code - 2*floor(code/2))*vv
  alter vb3 dc = $&b3
  alter vb2 dc = $&b2
  alter vb1 dc = $&b1
  alter vb0 dc = $&b0
  alter vvc dc = @VCTL@
  tran 1p @TSTOP@ 0 1p
  linearize v(tp) v(tn)
  let vd = v(tp) - v(tn)
  let tt = time
  let n = length(vd)
  let v1 = vd[1,n-1]
  let v0 = vd[0,n-2]
  let t1 = tt[1,n-1]
  let t0 = tt[0,n-2]
  let tc = t0 + (0-v0)*(t1-t0)/(v1-v0+1e-30)
  let win = (tt ge @T0@)*(tt le @T1@)
  let r = (v1 gt 0)*(v0 le 0)*win[1,n-1]
  let nr = mean(r)*length(r)
  let tcm = r*tc
  let f = (nr-1)/(vecmax(tcm)-vecmin(tcm + (1-r)))
  let winh = (tt ge 0.3n)*(tt le 0.8n)
  let rh = (v1 gt 0)*(v0 le 0)*winh[1,n-1]
  let nrh = mean(rh)*length(rh)
  let tch = rh*tc
  let fh = (nrh-1)/(vecmax(tch)-vecmin(tch + (1-rh)))
  let vw = vd*win
  let amp = (vecmax(vw) - vecmin(vw))/2
  * echo prints six significant digits: the offset from 16 GHz in MHz keeps 1 kHz or better
  let dfm = (f - 16e9)/1e6
  let dfhm = (fh - 16e9)/1e6
  echo "pushpt k=$k vdd=$&vv vddh=$&vh df_mhz=$&dfm dfh_mhz=$&dfhm amp=$&amp"
  destroy all
end
echo "osc_pushing_done = 1"
.endc
.end
