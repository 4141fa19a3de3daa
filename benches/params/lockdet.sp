* Body shared by the two decks of the lock detector's parameter entries (benches/params/lockdet.sh
* puts the corner's header, every leaf block and the parameters ftank, iamp, ph0, vcv, tstep, tstop
* and the source vphn (the tank's phase walk, PWL, in radians) before it, and after it the block
* under test, the saved vectors and the run: the front end lockdet_fe with the block's first
* history flops in the walk deck, the whole lockdet with an ideal clk125 in the latency deck).
* As benches/lockdet/walk.sp (the tank's pi model through its own impedance, the main sampler
* sspd beside the lock detector on it, the real pulser from a 500 MHz reference behind 50 ohm),
* but the tank's Norton current takes its phase from the node phn, so that the timing walks as the
* script sets it edge by edge.
vsup vdd 0 {vdd}
vld vddl 0 {vdd}
vhh vddh 0 {vddh}
vref refs 0 pulse(0 {vdd} 500p 50p 50p 950p 2n)
rref refs ref 50
ven en 0 {vdd}
xpul vdd 0 ref en trk trkb pls plsb refo pulser
* refo: its wire (7 fF), and 6 fF for refdiv4's clock input, which these decks leave out: a round
* figure a little above one tspc2 clock pin with 1.7 fF of wire (4.0 / 4.4 / 5.0 fF at typ / slow /
* fast, fcount.spice); not measured on refdiv4 itself
crefo refo 0 7f
cdiv refo 0 6f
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
.option method=trap
