* Body of the lock detector's front-end walk deck (benches/lockdet/run.sh with LD_DECK=walkfe: the
* mismatch runs). The same as walk.sp but with the front end lockdet_fe (the replica, comparators
* and latches of circuits/lockdet.spice) in place of the whole block, and no refdiv4. walk.sp:
* (benches/lockdet/run.sh puts the kit's models for the
* corner, every block of circuits/ and the parameters ftank, dfw, iamp, ph0, vcv, tstop before it).
* The tank: the coil cell's pi model (as benches/sspd.sp) tuned to 16 GHz, driven by a Norton
* current at ftank + dfw (a small frequency offset, so that the tank's timing against the
* reference walks by -dfw / ftank x 2 ns x 62.5 ps each reference edge), with the macro's 5.4 fF
* of wire a side; on it, side by side, the main sampler sspd (schematic, circuits/sspd.spice: ib
* 50 uA from a source, vctl held at the corner's lock voltage behind the ammeter vam) and the
* lock detector under test. Clocks: the real pulser from a 500 MHz reference (50 ps edges behind
* 50 ohm), 8.5 fF of wire on each of its clocks; clk125 from the real refdiv4 on refo, 20 fF of
* clock tree. The lock detector has its own supply source vld (its supply current).
vsup vdd 0 {vdd}
vld vddl 0 {vdd}
vhh vddh 0 {vddh}
vref refs 0 pulse(0 {vdd} 500p 50p 50p 950p 2n)
rref refs ref 50
ven en 0 {vdd}
xpul vdd 0 ref en trk trkb pls plsb refo pulser
* refo: refdiv4 and the pfd's ref pin with wire (about 22 fF in all; refdiv4 is not in this deck)
crefo refo 0 22f
* wire: trk, trkb, pls, plsb, about 50 um of Metal3 each at 0.17 fF/um (as in the macro)
cwt trk 0 8.5f
cwtb trkb 0 8.5f
cwp pls 0 8.5f
cwpb plsb 0 8.5f
* the tank (coil.spice's pi model), centre tap at vddh
l1 inp n1 200p
r1 n1 vddh 1.75
l2 inn n2 200p
r2 n2 vddh 1.75
c3 inp n3 10f
r3 n3 vddh 25
c4 inn n4 10f
r4 n4 vddh 25
c5 inp inn 4f
* tuning (varactor, core and /2 load stand-in), less the lock detector's load
ctp inp vddh {ctune}
ctn inn vddh {ctune}
* wire: the macro's tank nets, about 60 um of Metal5 a side at 0.09 fF/um
cwip inp 0 5.4f
cwin inn 0 5.4f
itp vddh inp sin(0 {iamp} {ftank+dfw} 0 0 {ph0})
itn vddh inn sin(0 {iamp} {ftank+dfw} 0 0 {ph0+180})
* the main sampler
iib vdd ib 50u
vcs vcx 0 {vcv}
vam vctl vcx 0
xs vdd 0 inp inn trk trkb pls plsb en ib vctl sspd
* the lock detector's front end (circuits/lockdet.spice, lockdet_fe) with the first shift flops'
* D inputs on qhb and qlb (about 2 fF each)
xld vddl 0 inp inn trk trkb pls en qh qhb ql qlb ck lockdet_fe
cqh qhb 0 2f
cql qlb 0 2f
.option method=trap
.save v(vdd) v(ref) v(inp) v(inn) i(vam) i(vld) v(qh) v(ql) v(qh) v(ql) v(trk) v(trk) v(pls) v(xld.hpa) v(xld.hna) v(xs.hp) v(xs.hn) v(ck)
.tran 1p {tstop} 0 1p
.control
set noaskquit
run
wrdata walk.dat v(ref) v(inp) v(inn) i(vam) i(vld) v(qh) v(ql) v(qh) v(ql) v(trk) v(trk) v(pls) v(xld.hpa) v(xld.hna) v(xs.hp) v(xs.hn) v(ck) v(vdd)
echo "walk_done"
.endc
.end
