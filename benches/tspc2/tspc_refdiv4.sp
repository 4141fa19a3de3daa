tspc_refdiv4: refdiv4 clocked by the pulser's refo: ratio, clk125 swing and duty, delay from ref to clk125, supply current
* ref: 500 MHz PULSE 0..vdd with 50 ps edges behind 50 ohm into the pulser (en = 1). The pulser's
* trk, trkb, pls, plsb each carry 20 fF (as in benches/pulser/pulser_timing.sp); refo carries refdiv4 and a
* kit sg13g2_dfrbp_1 clock pin (the pfd's ref input). clk125 drives 20 fF (the clock-tree estimate).
* refdiv4 has its own vdd source. Delay: ref pin rising (vdd/2) to the clk125 rising edge (vdd/2)
* that follows it, measured on the 8th clk125 rising edge; also from the same edge at refo.
.option method=trap
vdd vdd 0 {vdd}
vdr vddr 0 {vdd}
vr rr 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
rr rr ref 50
xp vdd 0 ref vdd trk trkb pls plsb refo pulser
ct1 trk 0 20f
ct2 trkb 0 20f
ct3 pls 0 20f
ct4 plsb 0 20f
xff qf qfb refo vdd vdd vdd 0 sg13g2_dfrbp_1
xr vddr 0 refo clk125 refdiv4
cl clk125 0 20f
.control
tran 5p 80n 0 5p
let vh = v(vdd)[0]/2
meas tran c1 when v(clk125)=$&vh rise=2
meas tran c2 when v(clk125)=$&vh rise=8
meas tran cf when v(clk125)=$&vh fall=8
let ratio = (c2-c1)/6/2n
meas tran cmin min v(clk125) from=10n to=80n
meas tran cmax max v(clk125) from=10n to=80n
meas tran c8 when v(clk125)=$&vh rise=8
let duty = (cf-c8)/8n
if cf < c8
  meas tran cf9 when v(clk125)=$&vh fall=9
  let duty = (cf9-c8)/8n
end
* the ref edge that starts the 8th rising edge of clk125: the last ref rising crossing before c8
let tref = 1n + 25p + floor((c8 - 1.025n)/2n)*2n
let dly = (c8 - tref)*1e12
* the same ref edge at refo (the pulser's buffered copy, which also clocks the pfd)
let nro = floor((c8 - 1.025n)/2n) + 1
meas tran tro when v(refo)=$&vh rise=$&nro
let dlyo = (c8 - tro)*1e12
let dro = (tro - tref)*1e12
meas tran ir avg i(vdr) from=16n to=80n
let iru = -ir*1e6
let cminr = cmin/v(vdd)[0]
let cmaxr = cmax/v(vdd)[0]
echo "refdiv4_ratio = $&ratio"
echo "refdiv4_clk125_min_over_vdd = $&cminr"
echo "refdiv4_clk125_max_over_vdd = $&cmaxr"
echo "refdiv4_clk125_duty = $&duty"
echo "refdiv4_ref_to_clk125_ps = $&dly"
echo "refdiv4_refo_to_clk125_ps = $&dlyo"
echo "pulser_ref_to_refo_ps = $&dro"
echo "refdiv4_supply_ua = $&iru"
.endc
.end
