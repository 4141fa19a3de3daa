sspd gain bench: mean current into vctl against the tank's timing, 16 GHz tank, Tref = 2 ns
* Sixteen copies of pulser + sspd in one transient against one 500 MHz reference; copy k has
* its tank crossing k/16 of a tank period (3.906 ps) later than copy 0.
* Reference: 1.2 V CMOS square wave, 50 ps edges, behind 50 ohm (the pulser's ref pin).
* Tank: two 16 GHz sines, DC vddh, amp peak each (1.2 V peak differential for amp = 0.6),
* in antiphase, each behind 30 ohm (a small source resistance standing in for the tank).
* vctl: held by a source at vcv through an ammeter; i(vam) > 0 is current the sspd pushes INTO
* vctl (vctl would rise). ib: 50 uA bench current source into the ib pin (the bias block's
* mirror output). trk/trkb/pls/plsb carry 8.5 fF of estimated wire each; refo drives 15 fF.
* The macro's 5.4 fF of estimated tank wire a side is not on inp/inn here (behind the 30 ohm it
* would delay the tank by about 0.16 ps, computed, moving every timing alike).
* dt = (rising zero crossing of the source voltage vtp - vtn) - (ref source mid-rail rise),
* taken modulo the tank period (from -2 ps), measured in the run (reference cycle 5).
* Mean current = charge into vctl over reference cycles 5 and 6 (4 ns) / 4 ns; the
* charge over cycle 5 alone and cycle 6 alone is printed for copy 0 as a settling check.
* The control block sweeps vctl over 0.3, 0.6 and 0.9 V (alterparam + reset) and prints per
* vctl: the table dt / mean current / held voltage, the zero crossings of the mean current,
* the slope there (uA/ps and A/rad of 16 GHz phase), the peak mean current, the T&H factors.
.option method=trap
.param ftank=16g amp=0.6 vcv=0.6 t0=0.525n
vsup vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
.subckt one vdd refs ph=0
vgnd vss 0 0
rref refs ref 50
ven en 0 {vdd}
xpul vdd vss ref en trk trkb pls plsb refo pulser
crefo refo vss 15f
* wire: trk, trkb, pls, plsb each about 50 um of Metal3 from the pulser to the sspd, 0.17 fF/um
cwt trk vss 8.5f
* wire: as above
cwtb trkb vss 8.5f
* wire: as above
cwp pls vss 8.5f
* wire: as above
cwpb plsb vss 8.5f
vtp tps 0 sin({vddh} {amp} {ftank} 0 0 {ph})
vtn tns 0 sin({vddh} {amp} {ftank} 0 0 {ph+180})
rtp tps inp 30
rtn tns inn 30
iib vdd ib 50u
vcs vcx 0 {vcv}
vam vctl vcx 0
xs vdd vss inp inn trk trkb pls plsb en ib vctl sspd
.ends one
* copy k: source phase -144 - 22.5 k degrees (t0 / Tank period = 8.4, so dt = k/16 period)
x0 vdd refs one ph=-144.0
x1 vdd refs one ph=-166.5
x2 vdd refs one ph=-189.0
x3 vdd refs one ph=-211.5
x4 vdd refs one ph=-234.0
x5 vdd refs one ph=-256.5
x6 vdd refs one ph=-279.0
x7 vdd refs one ph=-301.5
x8 vdd refs one ph=-324.0
x9 vdd refs one ph=-346.5
x10 vdd refs one ph=-369.0
x11 vdd refs one ph=-391.5
x12 vdd refs one ph=-414.0
x13 vdd refs one ph=-436.5
x14 vdd refs one ph=-459.0
x15 vdd refs one ph=-481.5
.tran 1p 12.6n
.control
set noaskquit
foreach vc 0.6 0.3 0.9
  alterparam vcv = $vc
  reset
  run
  let nn = 16
  let tank = 1/16e9
  let tref = 2e-9
  let tr5 = 0.525e-9 + 4*tref
  let tr7 = tr5 + 2*tref
  let tzs = tr5 - 2e-12
  let dt = vector(nn)
  let ia = vector(nn)
  let vh = vector(nn)
  let vi = vector(nn)
  let vsd = vector(nn)
  let im = vector(nn)
  meas tran q0 integ i(v.x0.vam) from=$&tr5 to=$&tr7
  let ia[0] = q0/(2*tref)
  let dd0 = v(x0.tps)-v(x0.tns)
  meas tran tz0 when dd0=0 rise=1 from=$&tzs
  let dt[0] = tz0 - tr5
  meas tran ts0 when v(x0.trk)=0.6 fall=6
  meas tran tq0 when v(x0.pls)=0.6 fall=6
  meas tran tm0 when v(x0.pls)=0.6 rise=6
  let tmid = (tq0+tm0)/2
  meas tran hp0 find v(x0.xs.hp) at=$&tq0
  meas tran hn0 find v(x0.xs.hn) at=$&tq0
  let vh[0] = hp0 - hn0
  meas tran ip0 find v(x0.inp) at=$&ts0
  meas tran in0 find v(x0.inn) at=$&ts0
  let vi[0] = ip0 - in0
  meas tran sp0 find v(x0.xs.sp) at=$&ts0
  meas tran sn0 find v(x0.xs.sn) at=$&ts0
  let vsd[0] = sp0 - sn0
  meas tran mi0 find i(v.x0.vam) at=$&tmid
  let im[0] = mi0
  meas tran q1 integ i(v.x1.vam) from=$&tr5 to=$&tr7
  let ia[1] = q1/(2*tref)
  let dd1 = v(x1.tps)-v(x1.tns)
  meas tran tz1 when dd1=0 rise=1 from=$&tzs
  let dt[1] = tz1 - tr5
  meas tran ts1 when v(x1.trk)=0.6 fall=6
  meas tran tq1 when v(x1.pls)=0.6 fall=6
  meas tran tm1 when v(x1.pls)=0.6 rise=6
  let tmid = (tq1+tm1)/2
  meas tran hp1 find v(x1.xs.hp) at=$&tq1
  meas tran hn1 find v(x1.xs.hn) at=$&tq1
  let vh[1] = hp1 - hn1
  meas tran ip1 find v(x1.inp) at=$&ts1
  meas tran in1 find v(x1.inn) at=$&ts1
  let vi[1] = ip1 - in1
  meas tran sp1 find v(x1.xs.sp) at=$&ts1
  meas tran sn1 find v(x1.xs.sn) at=$&ts1
  let vsd[1] = sp1 - sn1
  meas tran mi1 find i(v.x1.vam) at=$&tmid
  let im[1] = mi1
  meas tran q2 integ i(v.x2.vam) from=$&tr5 to=$&tr7
  let ia[2] = q2/(2*tref)
  let dd2 = v(x2.tps)-v(x2.tns)
  meas tran tz2 when dd2=0 rise=1 from=$&tzs
  let dt[2] = tz2 - tr5
  meas tran ts2 when v(x2.trk)=0.6 fall=6
  meas tran tq2 when v(x2.pls)=0.6 fall=6
  meas tran tm2 when v(x2.pls)=0.6 rise=6
  let tmid = (tq2+tm2)/2
  meas tran hp2 find v(x2.xs.hp) at=$&tq2
  meas tran hn2 find v(x2.xs.hn) at=$&tq2
  let vh[2] = hp2 - hn2
  meas tran ip2 find v(x2.inp) at=$&ts2
  meas tran in2 find v(x2.inn) at=$&ts2
  let vi[2] = ip2 - in2
  meas tran sp2 find v(x2.xs.sp) at=$&ts2
  meas tran sn2 find v(x2.xs.sn) at=$&ts2
  let vsd[2] = sp2 - sn2
  meas tran mi2 find i(v.x2.vam) at=$&tmid
  let im[2] = mi2
  meas tran q3 integ i(v.x3.vam) from=$&tr5 to=$&tr7
  let ia[3] = q3/(2*tref)
  let dd3 = v(x3.tps)-v(x3.tns)
  meas tran tz3 when dd3=0 rise=1 from=$&tzs
  let dt[3] = tz3 - tr5
  meas tran ts3 when v(x3.trk)=0.6 fall=6
  meas tran tq3 when v(x3.pls)=0.6 fall=6
  meas tran tm3 when v(x3.pls)=0.6 rise=6
  let tmid = (tq3+tm3)/2
  meas tran hp3 find v(x3.xs.hp) at=$&tq3
  meas tran hn3 find v(x3.xs.hn) at=$&tq3
  let vh[3] = hp3 - hn3
  meas tran ip3 find v(x3.inp) at=$&ts3
  meas tran in3 find v(x3.inn) at=$&ts3
  let vi[3] = ip3 - in3
  meas tran sp3 find v(x3.xs.sp) at=$&ts3
  meas tran sn3 find v(x3.xs.sn) at=$&ts3
  let vsd[3] = sp3 - sn3
  meas tran mi3 find i(v.x3.vam) at=$&tmid
  let im[3] = mi3
  meas tran q4 integ i(v.x4.vam) from=$&tr5 to=$&tr7
  let ia[4] = q4/(2*tref)
  let dd4 = v(x4.tps)-v(x4.tns)
  meas tran tz4 when dd4=0 rise=1 from=$&tzs
  let dt[4] = tz4 - tr5
  meas tran ts4 when v(x4.trk)=0.6 fall=6
  meas tran tq4 when v(x4.pls)=0.6 fall=6
  meas tran tm4 when v(x4.pls)=0.6 rise=6
  let tmid = (tq4+tm4)/2
  meas tran hp4 find v(x4.xs.hp) at=$&tq4
  meas tran hn4 find v(x4.xs.hn) at=$&tq4
  let vh[4] = hp4 - hn4
  meas tran ip4 find v(x4.inp) at=$&ts4
  meas tran in4 find v(x4.inn) at=$&ts4
  let vi[4] = ip4 - in4
  meas tran sp4 find v(x4.xs.sp) at=$&ts4
  meas tran sn4 find v(x4.xs.sn) at=$&ts4
  let vsd[4] = sp4 - sn4
  meas tran mi4 find i(v.x4.vam) at=$&tmid
  let im[4] = mi4
  meas tran q5 integ i(v.x5.vam) from=$&tr5 to=$&tr7
  let ia[5] = q5/(2*tref)
  let dd5 = v(x5.tps)-v(x5.tns)
  meas tran tz5 when dd5=0 rise=1 from=$&tzs
  let dt[5] = tz5 - tr5
  meas tran ts5 when v(x5.trk)=0.6 fall=6
  meas tran tq5 when v(x5.pls)=0.6 fall=6
  meas tran tm5 when v(x5.pls)=0.6 rise=6
  let tmid = (tq5+tm5)/2
  meas tran hp5 find v(x5.xs.hp) at=$&tq5
  meas tran hn5 find v(x5.xs.hn) at=$&tq5
  let vh[5] = hp5 - hn5
  meas tran ip5 find v(x5.inp) at=$&ts5
  meas tran in5 find v(x5.inn) at=$&ts5
  let vi[5] = ip5 - in5
  meas tran sp5 find v(x5.xs.sp) at=$&ts5
  meas tran sn5 find v(x5.xs.sn) at=$&ts5
  let vsd[5] = sp5 - sn5
  meas tran mi5 find i(v.x5.vam) at=$&tmid
  let im[5] = mi5
  meas tran q6 integ i(v.x6.vam) from=$&tr5 to=$&tr7
  let ia[6] = q6/(2*tref)
  let dd6 = v(x6.tps)-v(x6.tns)
  meas tran tz6 when dd6=0 rise=1 from=$&tzs
  let dt[6] = tz6 - tr5
  meas tran ts6 when v(x6.trk)=0.6 fall=6
  meas tran tq6 when v(x6.pls)=0.6 fall=6
  meas tran tm6 when v(x6.pls)=0.6 rise=6
  let tmid = (tq6+tm6)/2
  meas tran hp6 find v(x6.xs.hp) at=$&tq6
  meas tran hn6 find v(x6.xs.hn) at=$&tq6
  let vh[6] = hp6 - hn6
  meas tran ip6 find v(x6.inp) at=$&ts6
  meas tran in6 find v(x6.inn) at=$&ts6
  let vi[6] = ip6 - in6
  meas tran sp6 find v(x6.xs.sp) at=$&ts6
  meas tran sn6 find v(x6.xs.sn) at=$&ts6
  let vsd[6] = sp6 - sn6
  meas tran mi6 find i(v.x6.vam) at=$&tmid
  let im[6] = mi6
  meas tran q7 integ i(v.x7.vam) from=$&tr5 to=$&tr7
  let ia[7] = q7/(2*tref)
  let dd7 = v(x7.tps)-v(x7.tns)
  meas tran tz7 when dd7=0 rise=1 from=$&tzs
  let dt[7] = tz7 - tr5
  meas tran ts7 when v(x7.trk)=0.6 fall=6
  meas tran tq7 when v(x7.pls)=0.6 fall=6
  meas tran tm7 when v(x7.pls)=0.6 rise=6
  let tmid = (tq7+tm7)/2
  meas tran hp7 find v(x7.xs.hp) at=$&tq7
  meas tran hn7 find v(x7.xs.hn) at=$&tq7
  let vh[7] = hp7 - hn7
  meas tran ip7 find v(x7.inp) at=$&ts7
  meas tran in7 find v(x7.inn) at=$&ts7
  let vi[7] = ip7 - in7
  meas tran sp7 find v(x7.xs.sp) at=$&ts7
  meas tran sn7 find v(x7.xs.sn) at=$&ts7
  let vsd[7] = sp7 - sn7
  meas tran mi7 find i(v.x7.vam) at=$&tmid
  let im[7] = mi7
  meas tran q8 integ i(v.x8.vam) from=$&tr5 to=$&tr7
  let ia[8] = q8/(2*tref)
  let dd8 = v(x8.tps)-v(x8.tns)
  meas tran tz8 when dd8=0 rise=1 from=$&tzs
  let dt[8] = tz8 - tr5
  meas tran ts8 when v(x8.trk)=0.6 fall=6
  meas tran tq8 when v(x8.pls)=0.6 fall=6
  meas tran tm8 when v(x8.pls)=0.6 rise=6
  let tmid = (tq8+tm8)/2
  meas tran hp8 find v(x8.xs.hp) at=$&tq8
  meas tran hn8 find v(x8.xs.hn) at=$&tq8
  let vh[8] = hp8 - hn8
  meas tran ip8 find v(x8.inp) at=$&ts8
  meas tran in8 find v(x8.inn) at=$&ts8
  let vi[8] = ip8 - in8
  meas tran sp8 find v(x8.xs.sp) at=$&ts8
  meas tran sn8 find v(x8.xs.sn) at=$&ts8
  let vsd[8] = sp8 - sn8
  meas tran mi8 find i(v.x8.vam) at=$&tmid
  let im[8] = mi8
  meas tran q9 integ i(v.x9.vam) from=$&tr5 to=$&tr7
  let ia[9] = q9/(2*tref)
  let dd9 = v(x9.tps)-v(x9.tns)
  meas tran tz9 when dd9=0 rise=1 from=$&tzs
  let dt[9] = tz9 - tr5
  meas tran ts9 when v(x9.trk)=0.6 fall=6
  meas tran tq9 when v(x9.pls)=0.6 fall=6
  meas tran tm9 when v(x9.pls)=0.6 rise=6
  let tmid = (tq9+tm9)/2
  meas tran hp9 find v(x9.xs.hp) at=$&tq9
  meas tran hn9 find v(x9.xs.hn) at=$&tq9
  let vh[9] = hp9 - hn9
  meas tran ip9 find v(x9.inp) at=$&ts9
  meas tran in9 find v(x9.inn) at=$&ts9
  let vi[9] = ip9 - in9
  meas tran sp9 find v(x9.xs.sp) at=$&ts9
  meas tran sn9 find v(x9.xs.sn) at=$&ts9
  let vsd[9] = sp9 - sn9
  meas tran mi9 find i(v.x9.vam) at=$&tmid
  let im[9] = mi9
  meas tran q10 integ i(v.x10.vam) from=$&tr5 to=$&tr7
  let ia[10] = q10/(2*tref)
  let dd10 = v(x10.tps)-v(x10.tns)
  meas tran tz10 when dd10=0 rise=1 from=$&tzs
  let dt[10] = tz10 - tr5
  meas tran ts10 when v(x10.trk)=0.6 fall=6
  meas tran tq10 when v(x10.pls)=0.6 fall=6
  meas tran tm10 when v(x10.pls)=0.6 rise=6
  let tmid = (tq10+tm10)/2
  meas tran hp10 find v(x10.xs.hp) at=$&tq10
  meas tran hn10 find v(x10.xs.hn) at=$&tq10
  let vh[10] = hp10 - hn10
  meas tran ip10 find v(x10.inp) at=$&ts10
  meas tran in10 find v(x10.inn) at=$&ts10
  let vi[10] = ip10 - in10
  meas tran sp10 find v(x10.xs.sp) at=$&ts10
  meas tran sn10 find v(x10.xs.sn) at=$&ts10
  let vsd[10] = sp10 - sn10
  meas tran mi10 find i(v.x10.vam) at=$&tmid
  let im[10] = mi10
  meas tran q11 integ i(v.x11.vam) from=$&tr5 to=$&tr7
  let ia[11] = q11/(2*tref)
  let dd11 = v(x11.tps)-v(x11.tns)
  meas tran tz11 when dd11=0 rise=1 from=$&tzs
  let dt[11] = tz11 - tr5
  meas tran ts11 when v(x11.trk)=0.6 fall=6
  meas tran tq11 when v(x11.pls)=0.6 fall=6
  meas tran tm11 when v(x11.pls)=0.6 rise=6
  let tmid = (tq11+tm11)/2
  meas tran hp11 find v(x11.xs.hp) at=$&tq11
  meas tran hn11 find v(x11.xs.hn) at=$&tq11
  let vh[11] = hp11 - hn11
  meas tran ip11 find v(x11.inp) at=$&ts11
  meas tran in11 find v(x11.inn) at=$&ts11
  let vi[11] = ip11 - in11
  meas tran sp11 find v(x11.xs.sp) at=$&ts11
  meas tran sn11 find v(x11.xs.sn) at=$&ts11
  let vsd[11] = sp11 - sn11
  meas tran mi11 find i(v.x11.vam) at=$&tmid
  let im[11] = mi11
  meas tran q12 integ i(v.x12.vam) from=$&tr5 to=$&tr7
  let ia[12] = q12/(2*tref)
  let dd12 = v(x12.tps)-v(x12.tns)
  meas tran tz12 when dd12=0 rise=1 from=$&tzs
  let dt[12] = tz12 - tr5
  meas tran ts12 when v(x12.trk)=0.6 fall=6
  meas tran tq12 when v(x12.pls)=0.6 fall=6
  meas tran tm12 when v(x12.pls)=0.6 rise=6
  let tmid = (tq12+tm12)/2
  meas tran hp12 find v(x12.xs.hp) at=$&tq12
  meas tran hn12 find v(x12.xs.hn) at=$&tq12
  let vh[12] = hp12 - hn12
  meas tran ip12 find v(x12.inp) at=$&ts12
  meas tran in12 find v(x12.inn) at=$&ts12
  let vi[12] = ip12 - in12
  meas tran sp12 find v(x12.xs.sp) at=$&ts12
  meas tran sn12 find v(x12.xs.sn) at=$&ts12
  let vsd[12] = sp12 - sn12
  meas tran mi12 find i(v.x12.vam) at=$&tmid
  let im[12] = mi12
  meas tran q13 integ i(v.x13.vam) from=$&tr5 to=$&tr7
  let ia[13] = q13/(2*tref)
  let dd13 = v(x13.tps)-v(x13.tns)
  meas tran tz13 when dd13=0 rise=1 from=$&tzs
  let dt[13] = tz13 - tr5
  meas tran ts13 when v(x13.trk)=0.6 fall=6
  meas tran tq13 when v(x13.pls)=0.6 fall=6
  meas tran tm13 when v(x13.pls)=0.6 rise=6
  let tmid = (tq13+tm13)/2
  meas tran hp13 find v(x13.xs.hp) at=$&tq13
  meas tran hn13 find v(x13.xs.hn) at=$&tq13
  let vh[13] = hp13 - hn13
  meas tran ip13 find v(x13.inp) at=$&ts13
  meas tran in13 find v(x13.inn) at=$&ts13
  let vi[13] = ip13 - in13
  meas tran sp13 find v(x13.xs.sp) at=$&ts13
  meas tran sn13 find v(x13.xs.sn) at=$&ts13
  let vsd[13] = sp13 - sn13
  meas tran mi13 find i(v.x13.vam) at=$&tmid
  let im[13] = mi13
  meas tran q14 integ i(v.x14.vam) from=$&tr5 to=$&tr7
  let ia[14] = q14/(2*tref)
  let dd14 = v(x14.tps)-v(x14.tns)
  meas tran tz14 when dd14=0 rise=1 from=$&tzs
  let dt[14] = tz14 - tr5
  meas tran ts14 when v(x14.trk)=0.6 fall=6
  meas tran tq14 when v(x14.pls)=0.6 fall=6
  meas tran tm14 when v(x14.pls)=0.6 rise=6
  let tmid = (tq14+tm14)/2
  meas tran hp14 find v(x14.xs.hp) at=$&tq14
  meas tran hn14 find v(x14.xs.hn) at=$&tq14
  let vh[14] = hp14 - hn14
  meas tran ip14 find v(x14.inp) at=$&ts14
  meas tran in14 find v(x14.inn) at=$&ts14
  let vi[14] = ip14 - in14
  meas tran sp14 find v(x14.xs.sp) at=$&ts14
  meas tran sn14 find v(x14.xs.sn) at=$&ts14
  let vsd[14] = sp14 - sn14
  meas tran mi14 find i(v.x14.vam) at=$&tmid
  let im[14] = mi14
  meas tran q15 integ i(v.x15.vam) from=$&tr5 to=$&tr7
  let ia[15] = q15/(2*tref)
  let dd15 = v(x15.tps)-v(x15.tns)
  meas tran tz15 when dd15=0 rise=1 from=$&tzs
  let dt[15] = tz15 - tr5
  meas tran ts15 when v(x15.trk)=0.6 fall=6
  meas tran tq15 when v(x15.pls)=0.6 fall=6
  meas tran tm15 when v(x15.pls)=0.6 rise=6
  let tmid = (tq15+tm15)/2
  meas tran hp15 find v(x15.xs.hp) at=$&tq15
  meas tran hn15 find v(x15.xs.hn) at=$&tq15
  let vh[15] = hp15 - hn15
  meas tran ip15 find v(x15.inp) at=$&ts15
  meas tran in15 find v(x15.inn) at=$&ts15
  let vi[15] = ip15 - in15
  meas tran sp15 find v(x15.xs.sp) at=$&ts15
  meas tran sn15 find v(x15.xs.sn) at=$&ts15
  let vsd[15] = sp15 - sn15
  meas tran mi15 find i(v.x15.vam) at=$&tmid
  let im[15] = mi15
  let tr6 = tr5 + tref
  meas tran qa integ i(v.x0.vam) from=$&tr5 to=$&tr6
  meas tran qb integ i(v.x0.vam) from=$&tr6 to=$&tr7
  let ia_c5 = qa/tref
  let ia_c6 = qb/tref
  meas tran tsamp trig v(refs) val=0.6 rise=6 targ v(x0.trk) val=0.6 fall=6
  meas tran tpw trig v(x0.pls) val=0.6 rise=6 targ v(x0.pls) val=0.6 fall=6
  let dtps = dt*1e12
  let iau = ia*1e6
  let imu = im*1e6
  echo "=== vctl = $vc V"
  echo "k dt_ps mean_uA held_V pulse_mid_uA pins_V coupled_V"
  let k = 0
  while k < nn
    let c1 = dtps[k]
    let c2 = iau[k]
    let c3 = vh[k]
    let c4 = imu[k]
    let c5 = vi[k]
    let c6 = vsd[k]
    echo "row $&k $&c1 $&c2 $&c3 $&c4 $&c5 $&c6"
    let k = k + 1
  end
  echo "settle_check_copy0_cycle5_uA = $&ia_c5 cycle6 = $&ia_c6"
  echo "ref_to_trk_fall_s = $&tsamp"
  echo "pulse_width_s = $&tpw"
* fundamental of each quantity over the 16 evenly spaced timings
  let ph = vector(nn)*2*pi/nn
  let ac = 2*mean(vh*cos(ph))
  let hs = 2*mean(vh*sin(ph))
  let bc = 2*mean(vi*cos(ph))
  let bs = 2*mean(vi*sin(ph))
  let cc = 2*mean(vsd*cos(ph))
  let cs = 2*mean(vsd*sin(ph))
  let dc = 2*mean(ia*cos(ph))
  let ds = 2*mean(ia*sin(ph))
  let ah = sqrt(ac^2+hs^2)
  let ai = sqrt(bc^2+bs^2)
  let asd = sqrt(cc^2+cs^2)
  let a1 = sqrt(dc^2+ds^2)
  let f_coup = asd/ai
  let f_th = ah/asd
  let f_tot = ah/ai
  echo "pin_amp_diff_at_sampling_V = $&ai"
  echo "coupled_amp_diff_at_sampling_V = $&asd"
  echo "held_amp_diff_V = $&ah"
  echo "coupling_factor = $&f_coup"
  echo "th_factor = $&f_th"
  echo "held_over_pins = $&f_tot"
  echo "mean_current_fundamental_A = $&a1"
  let imax = vecmax(ia)
  let imin = vecmin(ia)
  echo "peak_mean_current_A = $&imax min = $&imin"
  let imean = mean(ia)
  echo "mean_over_timings_A = $&imean"
* zero crossings of the mean current, slope by the bracketing pair and by a 3-point fit
  let k = 0
  while k < nn
    let k2 = k + 1
    let wrap = 0
    if k2 > nn - 1
      let k2 = 0
      let wrap = tank
    end
    let i1 = ia[k]
    let i2 = ia[k2]
    let t1 = dt[k]
    let t2 = dt[k2] + wrap
    if i1*i2 <= 0
      if i1 <> i2
        let tz = t1 + (-i1)/(i2-i1)*(t2-t1)
        let sl = (i2-i1)/(t2-t1)
        let km = k - 1
        if km < 0
          let km = nn - 1
        end
        let kp = k2 + 1
        if kp > nn - 1
          let kp = 0
        end
        let slw = (ia[kp]-ia[km])/(3*tank/nn)
        let slu = sl*1e-6
        let slwu = slw*1e-6
        let kr = sl/(2*pi*16e9)
        let krw = slw/(2*pi*16e9)
        let tzp = tz*1e12
        let dvh = (vh[k2]-vh[k])
        let gmeff = (i2-i1)/dvh
        echo "crossing dt_ps = $&tzp slope_uA_per_ps = $&slu (wide $&slwu) kpd_A_per_rad = $&kr (wide $&krw) gm_times_duty_S = $&gmeff"
      end
    end
    let k = k + 1
  end
end
.endc
.end
