* Body of the lock detector's deck of the loop model's parameter file (benches/params/lockdet.sh
* puts the corner's header, every leaf block, circuits/refdiv4.spice and the parameters ftank,
* iamp, ph0, vcv, tstop and the source vphn (the tank's phase walk, PWL, in radians) before it).
* As benches/lockdet/walk.sp (the tank's pi model through its own impedance, the main sampler
* sspd beside the whole lock detector on it, the real pulser from a 500 MHz reference behind
* 50 ohm, clk125 from the real refdiv4), but the tank's Norton current takes its phase from the
* node phn, so that the timing walks in two segments of 2 ps a reference edge, one across the lock
* crossing's window and one across the opposite crossing's, with a fast walk between them.
vsup vdd 0 {vdd}
vld vddl 0 {vdd}
vhh vddh 0 {vddh}
vref refs 0 pulse(0 {vdd} 500p 50p 50p 950p 2n)
rref refs ref 50
ven en 0 {vdd}
xpul vdd 0 ref en trk trkb pls plsb refo pulser
crefo refo 0 7f
xdiv vdd 0 refo clk125 refdiv4
cclk clk125 0 20f
cwt trk 0 8.5f
cwtb trkb 0 8.5f
cwp pls 0 8.5f
cwpb plsb 0 8.5f
l1 inp n1 200p
r1 n1 vddh 1.75
l2 inn n2 200p
r2 n2 vddh 1.75
c3 inp n3 10f
r3 n3 vddh 25
c4 inn n4 10f
r4 n4 vddh 25
c5 inp inn 4f
ctp inp vddh 452f
ctn inn vddh 452f
cwip inp 0 5.4f
cwin inn 0 5.4f
bitp vddh inp i = {iamp} * sin(6.283185307179586 * {ftank} * time + {ph0} * 0.017453292519943295 + v(phn))
bitn vddh inn i = -{iamp} * sin(6.283185307179586 * {ftank} * time + {ph0} * 0.017453292519943295 + v(phn))
iib vdd ib 50u
vcs vcx 0 {vcv}
vam vctl vcx 0
xs vdd 0 inp inn trk trkb pls plsb en ib vctl sspd
xld vddl 0 inp inn trk trkb pls plsb en clk125 ld_hi ld_lo lockdet
cldh ld_hi 0 5f
cldl ld_lo 0 5f
.option method=trap
.save v(vdd) v(ref) v(inp) v(inn) i(vam) i(vld) v(xld.rh) v(xld.rl) v(ld_hi) v(ld_lo) v(clk125) v(trk) v(pls) v(xld.xfe.hpa) v(xld.xfe.hna) v(xld.xfe.hpb) v(xld.xfe.hnb) v(xld.ck)
.tran 1p {tstop} 0 1p
.control
set noaskquit
run
wrdata walk.dat v(ref) v(inp) v(inn) i(vam) i(vld) v(xld.rh) v(xld.rl) v(ld_hi) v(ld_lo) v(clk125) v(trk) v(pls) v(xld.xfe.hpa) v(xld.xfe.hna) v(xld.xfe.hpb) v(xld.xfe.hnb) v(xld.ck) v(vdd)
echo "walk_done"
.endc
.end
