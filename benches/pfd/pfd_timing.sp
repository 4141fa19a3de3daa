pfd_timing: the pfd's own timing at zero phase difference, its input charge and its supply, with the macro's loads
* ref and fb: 500 MHz, 40 ps edges, through 50 ohm, fb = ref (zero phase difference at the pins).
* Loads as in the macro: up and dn drive fllcp (en on, hold off, vctl on the lpf block with
* its trim ktrim at code 3) and retime
* (clk125 from a 125 MHz source through 50 ohm) and the 10 fF of route inside the pfd; retime's
* outputs drive a kit flop each and 34 fF of route. fllcp's 50 uA comes from the bias block.
* The pfd compares ref / 4 with fb / 4 (circuits/pfd.spice), one comparison every 8 ns; the
* figures are read on the first comparison after 9 ns.
* en rises over 20-70 ps (run 1), so that the pfd's release flop starts reset (pfd.spice): fb's
* first edge at 1 ns releases the ref-side divider, whose first divided edge is the ref edge at
* 5 ns, compared with fb's third edge, also at 5 ns.
* Run 2 has en = 0 (fll_en low): supply current with ref running and fb held high (tspc4's
* output with en = 0).
.option method=trap
.param enl=1
vdp vdd_p 0 {vdd}
vdo vdd 0 {vdd}
ven en 0 pwl(0 0 20p 0 70p {enl*vdd})
vho hold 0 0
vpd pd 0 0
vr rr 0 pulse(0 {vdd} 1n 40p 40p 960p 2n)
vf ff 0 pulse(0 {vdd} 1n 40p 40p 960p 2n)
vfh ffh 0 {vdd}
vk kk 0 pulse(0 {vdd} 1.25n 40p 40p 3.96n 8n)
rr rr ref 50
* fb from the pulse source (en = 1) or from the static high level (en = 0); the unused one is opened
* by a 1 Gohm value
rf ff fb {50+(1-enl)*1e9}
rfh ffh fb {50+enl*1e9}
rk kk clk 50
xpfd vdd_p 0 ref fb en up dn pfd
xbias vdd vdd 0 pd vss_ss 0 0 0 ib bias
xcp vdd 0 up dn en hold ib vctl fllcp
* the filter with its trim as in the macro: lpf's C1 cold plate c1b on ktrim at code 3 (k2 = 0,
* k1 = k0 = 1, the logic's reset code), its bits tied to the rails
* (added with the trim; this deck's figures elsewhere are from runs before it: with the trim
* it is not run, an operating-point check only, notes/ktrim-design.md)
xlpf vctl 0 c1b lpf
xktr vdd 0 c1b 0 vdd vdd ktrim
xrt vdd 0 up dn clk dec_up dec_dn retime
* unused bias output
rss vss_ss 0 1k
* wire: 200 um Metal2 at 0.17 fF/um from retime to the logic (guessed length)
cwu dec_up 0 34f
* wire: 200 um Metal2 at 0.17 fF/um from retime to the logic (guessed length)
cwd dec_dn 0 34f
xlu luq luqn clk dec_up vdd vdd 0 sg13g2_dfrbp_1
xld ldq ldqn clk dec_dn vdd vdd 0 sg13g2_dfrbp_1
.control
set num_threads=1
tran 5p 30n 0 10p
let vdd_now = v(vdd_p)[0]
let vh = vdd_now/2
* the first comparison after 9 ns (the operating point may leave both flops set, which the reset
* clears at t = 0: edges before 9 ns are not counted)
meas tran tup2 when v(up)=$&vh rise=1 td=9n
meas tran wup trig v(up) val=$&vh rise=1 td=9n targ v(up) val=$&vh fall=1 td=9n
meas tran wdn trig v(dn) val=$&vh rise=1 td=9n targ v(dn) val=$&vh fall=1 td=9n
meas tran trst trig v(dn) val=$&vh rise=1 td=9n targ v(xpfd.rstb) val=$&vh fall=1 td=9n
meas tran upmax max v(up) from=9n to=30n
* the ref edge that made the second up pulse: the last one before it (edges every 2 ns from 1 ns)
let kref = floor((tup2 - 1n)/2n) + 1
meas tran tref when v(ref)=$&vh rise=$&kref
let tcq = (tup2 - tref)*1e12
* one whole comparison period (8 ns) of supply current, after the first comparison
meas tran ip avg i(vdp) from=12n to=20n
let ipu = -ip*1e6
* charge drawn from the ref and fb sources over one rising edge at 13 ns (40 ps edge), over vdd
meas tran qref integ i(vr) from=12.9n to=13.7n
meas tran qfb integ i(vf) from=12.9n to=13.7n
let cref = -qref/vdd_now*1e15
let cfb = -qfb/vdd_now*1e15
let wupp = wup*1e12
let wdnp = wdn*1e12
let trstp = trst*1e12
let upmaxr = upmax/vdd_now
echo "pfd_min_pulse_up_ps = $&wupp"
echo "pfd_min_pulse_dn_ps = $&wdnp"
echo "pfd_reset_delay_ps = $&trstp"
echo "pfd_ref_to_up_ps = $&tcq"
echo "pfd_up_peak_over_vdd = $&upmaxr"
echo "pfd_ref_charge_cap_ff = $&cref"
echo "pfd_fb_charge_cap_ff = $&cfb"
echo "pfd_supply_ua_at_zero = $&ipu"
alterparam enl = 0
reset
tran 5p 20n 0 10p
meas tran ipo avg i(vdp) from=4n to=20n
meas tran upo max v(up) from=4n to=20n
meas tran dno max v(dn) from=4n to=20n
let ipou = -ipo*1e6
let upom = upo*1e3
let dnom = dno*1e3
echo "pfd_off_supply_ua = $&ipou"
echo "pfd_off_up_max_mv = $&upom"
echo "pfd_off_dn_max_mv = $&dnom"
.endc
.end
