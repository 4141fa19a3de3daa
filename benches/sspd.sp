sspd sign-off bench: detector gain at the lock point on a 16 GHz tank through its impedance, Tref = 2 ns
*
* What it judges: the drawn block sspd alone (schematic now, its extracted layout once drawn), for
* the row detector_gain (kpd_ua_ps >= 2.4 uA/ps at every corner). signoff supplies the models, the
* corner (vdd, temperature, vddh) and the cell sspd; this deck holds only the bench around it.
*
* Drive, and why each part is as it is:
*   Supplies: vdd from the corner ({vdd}); the tank's DC level is {vddh}, the centre tap of the coil.
*   Tank: each copy has its own resonant tank on inp/inn: the oscillator coil's pi model with the
*     values of the coil cell's header (L 2 x 200 pH, R 2 x 1.75 ohm, substrate C 2 x 10 fF with
*     2 x 25 ohm, 4 fF across), centre tap at vddh, tuned to 16.0 GHz by ctune = 458 fF from each end
*     to the centre tap (standing in for the varactor, the core and the /2's load), with the macro's
*     5.4 fF of tank wire a side. ctune was found by an AC sweep of this tank with the sspd's input
*     load as the sspd header gives it (9.9 fF and 0.24 mS a side): its impedance is real at 16.0 GHz,
*     about 440 ohm differential. A Norton drive (two antiphase 16 GHz current sources from the centre
*     tap into tp and tn) stands in for the vco core's commutated tail current. The choice: the
*     sampler then sees the tank's real impedance (about 440 ohm differential at 16 GHz, a few ohm at
*     DC and far above 16 GHz through the capacitance), so its loading and its kick-back act on the
*     tank as in the macro, and not on a stiff source; the core's negative resistance, which in the
*     running oscillator restores the amplitude, is left out (the drive holds the amplitude instead).
*     Amplitude: 1.2 V peak differential at the pins. The first pass runs at the current iamp
*     (2.73 mA a source, from the AC sweep's 440 ohm); it measures the amplitude at the pins, and
*     the second pass scales the current so that the pins carry 1.2 V peak differential; pins_mv
*     reports what they carried (the deck fails when it is off by more than 2 %).
*   Clocks: trk, trkb, pls, plsb from pulse sources with the pulser's waveforms at typ, at 1.2 V
*     CMOS levels of vdd, each through 100 ohm standing in for the driver (so that the 8.5 fF of
*     estimated wire, as the earlier sspd decks have, and the gate load draw their charge through an
*     impedance; the RC, about 3 ps, leaves the edges as set). Times at mid-rail from a virtual
*     reference rising at 0.525 ns + n x 2 ns (500 MHz); edges from 10 % to 90 %:
*       trk falls 160 ps after the reference's rise (56 ps edge) and stays low 986 ps (the
*       reference's high time of 1 ns, less the pulser's own skew);
*       trkb rises 6 ps after trk falls (43 ps edge), falls with trk's rise;
*       pls rises 146 ps (the settling delay) after trk falls (42 ps edge), stays high 418 ps (Tp)
*       and falls (34 ps edge) 422 ps before trk rises, inside the hold;
*       plsb falls with pls's rise and rises 12 ps before pls falls.
*     These are the pulser's at typ as it drives this sspd with 8.5 fF of wire a clock, in the gain
*     bench's setting (ref through 50 ohm, 50 ps edges), read from a one-copy run of pulser + sspd
*     made for this deck; the delays agree with the pulser cell's header (160 ps to trk's fall,
*     Tp 418 ps with the sspd's load). The slope depends on the closing edges of trk and trkb: with
*     trk and trkb crossing together on 40 ps edges and a 153 ps settling delay, the same deck read
*     2.73 uA/ps at typ (about 20 % less; the held difference's fundamental 155 mV in place of
*     175 mV), so the clocks follow the pulser's shapes, not an idealised pair.
*     The same timings serve every corner: the bench judges the detector on the typical pulser's
*     clocks, so the corner spread of the pulser's delays and Tp (+20 % / -16 %) is not in these
*     figures.
*   en: held at vdd by a DC source (the pump enabled, as in lock).
*   ib: 50 uA from a bench current source into the ib pin (the bias block's mirror output).
*   vctl: held at 0.6 V by a source through an ammeter vam; i(vam) > 0 is current that the sspd
*     pushes INTO vctl (vctl would rise).
*
* Timing convention: dt = (rising zero crossing of v(inp) - v(inn) at the pins) - (the virtual
* reference's rise, i.e. the mid-rail fall of trk at copy 0's pin less 160 ps), modulo the tank
* period (from -2 ps), in the fifth reference cycle. This is the gain bench's convention at typ
* (there the reference source's mid-rail rise, with the pulser's 160 ps to trk's fall).
*
* Copies: eight copies of the tank + sspd (x0..x7) in one transient, and one copy xq with no tank
* signal. The copies share only ideal sources, so each copy's waveforms are its own. Two passes
* (alterparam + reset), a third only when the second cannot decide:
*   pass 1 (coarse): all nine copies; copy k's tank current is timed k/8 of a tank period
*     (7.8125 ps) after copy 0's, over the whole period; the lock point is the one rising zero
*     crossing of the mean current against dt (the stable side: a later tank crossing pushes vctl
*     up, for the vco's Kvco > 0), found by linear interpolation between the bracketing copies;
*   pass 2 (fine): the eight timings j = 0..7, 1/64 of a period (0.977 ps) apart, centred on pass
*     1's crossing (+-3.4 ps), with the amplitude corrected; of these only x0 (j = 0, whose trk is
*     the timing reference) and the middle pair x3, x4 are in the circuit (.param fine = 1 drops
*     the others through .if). The crossing is found between x3 and x4 and the slope is that
*     pair's (0.977 ps apart), the pair that the eight-copy pass used at each corner: the pair's
*     middle is pass 1's crossing, and the lock point lands 0.11 ps (typ), 0.09 ps (slow) and
*     0.05 ps (fast) from it, well inside the pair's +-0.49 ps;
*   pass 3 (only if pass 2 finds no crossing between x3 and x4): the eight copies at pass 2's
*     timings (fine = 0), the crossing found again between the bracketing pair, as pass 2 did when
*     it ran all eight.
*   Why x3, x4 and x0 alone: the bracketing pair is all that kpd_ua_ps and lock_dt_ps read, and x0
*   gives the timing reference (its trk carries its own tank's kick-back: with x0 one spacing
*   later the reference moved by 9 fs, so x0 keeps its timing j = 0); the other five copies and
*   xq cost two thirds of pass 2 (the CPU goes about with the copies run: 9 + 3 in place of 9 + 9).
* Mean current: charge into vctl over the fifth reference cycle (2 ns, after 8 ns of settling) /
* 2 ns. One cycle, not two (the fifth and sixth, 12.6 ns a pass, before): the bench is not
* settled at 8 ns (at typ kpd read over one cycle rises about 0.5 % from the fifth to the sixth),
* so the lead-in stays; reading the fifth cycle alone moved kpd_ua_ps by -0.26 % at typ, -0.14 % at
* slow and -0.19 % at fast, lock_dt_ps by -0.05, -0.006 and -0.05 ps, held_mv not at all
* (notes/sspd-bench-cost.md).
*
* Printed figures (last lines of the log):
*   kpd_ua_ps   slope of the mean current into vctl against the tank's timing at the lock point, in
*               uA per ps (pass 2, the pair x3, x4, or pass 3's bracketing pair); the figure of the
*               row detector_gain
*   lock_dt_ps  dt of the lock point (pass 2 or 3), in ps, in the convention above
*   held_mv     the fundamental (peak) of the held difference v(hp) - v(hn), read at pls's falling
*               mid-rail crossing, over the eight timings of pass 1, in mV, at pass 1's amplitude at
*               the pins (printed in the log's pass-1 line: 1.2019 V at typ, 1.2051 V at slow,
*               build/h-c/sspd-typ, -slow); hp and hn are inner nets of the cell (probed as
*               v(xk.xs.hp)), so on an extracted layout they must be labelled
*   kick_mv     kick-back: peak-to-peak of v(inp) of the copy with no tank signal over the fifth
*               reference cycle, one side, in mV (on the tank, not behind a small resistor), read
*               in pass 1 (xq has no tank current, so its pass is the same in both; before, in
*               pass 2: the same figure at all three corners)
*   pins_mv     the tank amplitude at the pins in the last pass: mean over its copies (x0, x3,
*               x4 in pass 2; eight in pass 3) of half the peak-to-peak of v(inp) - v(inn) over
*               the measured cycle, peak differential, mV; a check of the drive (within 2 % of
*               1.2 V), no row. Over three copies in place of eight it moved by -0.01 (typ),
*               -0.04 (slow) and +0.17 mV (fast): the copies' peaks, read on the 1 ps grid,
*               spread by about 1 mV
* If a search fails (no crossing, more than one rising crossing, a crossing outside pass 3's window,
* a measure that found nothing, or the amplitude off), the deck prints an "Error:" line and none of
* these figures, so the run fails loudly; a failed meas in ngspice keeps its old value, so every
* search result is preset to -1 and checked.
*
* Integration: trap, at most 1 ps a step over 10.6 ns (at least 10,600 steps a pass; 10,818 time
* points in each pass at every corner), two passes (three if pass 2 cannot decide).
*
* Figures and cost (extracted layout, `signoff sim signoff/sspd.toml sspd --corner C --out
* build/h-c/sspd-C`; CPU of the run with signoff's share, on a machine loaded about 11 on 8 cores):
*                 kpd_ua_ps  lock_dt_ps  held_mv  kick_mv  pins_mv  CPU s   run folder
*   typ           3.40396    49.4405     165.282  2.305    1200.40  338     build/h-c/sspd-typ
*   slow          2.34663    47.6589     127.504  2.155    1200.62  332     build/h-c/sspd-slow
*   fast          4.61068    52.6114     209.029  2.631    1199.92  304     build/h-c/sspd-fast
*   before (pass 2 on all nine copies; typ on the same machine and load, slow and fast loaded
*   about 16; build/meas/sspd read the same typ figures at 462 s):
*   typ           3.40400    49.4404     165.282  2.305    1200.41  552     build/h-c/sspd-old-typ
*   slow          2.34675    47.6588     127.504  2.155    1200.66  482     build/sspd-slow-a
*   fast          4.61058    52.6115     209.029  2.631    1199.75  478     build/sspd-fast-a
* So 39 % less CPU at typ on the same load (552 -> 338 s); 31 % and 36 % at slow and fast against
* runs on a busier machine.
* kpd_ua_ps moved by -0.001 %, -0.005 % and +0.002 % (3.404, 2.347 and 4.611 to four digits, as
* before), lock_dt_ps by 0.1 fs, held_mv and kick_mv not at all: with fewer copies in the circuit
* each time step's Newton iteration ends elsewhere within its tolerance (the mean currents of x3
* and x4 moved by about 0.5 nA of 2 uA). pins_mv: see above. A copy of the deck with pass 2's grid
* moved by one spacing, so that pass 3 had to run (build/h-c/sspd-fb-typ), read 3.404 uA/ps from
* the same pair timings and 605 s of CPU (notes/div-sspd-bench-cost.md).
.option method=trap
* fine = 1 (pass 2) leaves copies 1, 2, 5, 6, 7 and xq out of the circuit (the .if blocks below)
.param ftank=16g ctune=458f iamp=2.73m fine=0
* phases of the copies' tank currents, in degrees: ph = -360 (dti / Ttank + 0.4), where dti is the
* current's timing after the reference's rise (the first rise, 0.525 ns, is 8.4 tank periods)
.param ph0=-144 ph1=-189 ph2=-234 ph3=-279 ph4=-324 ph5=-369 ph6=-414 ph7=-459
vsup vdd 0 {vdd}
vhh vddh 0 {vddh}
* clocks, period 2 ns; mid-rail crossings: trk falls at 0.685 ns and rises at 1.671 ns, trkb rises
* at 0.691 ns, pls rises at 0.831 ns and falls at 1.249 ns, plsb falls at 0.831 ns and rises at
* 1.237 ns (linear edges; 0-100 % = 1.25 x the 10-90 % times in the header above)
vtrk trks 0 pulse({vdd} 0 0.65n 70p 50p 926p 2n)
vtrkb trkbs 0 pulse(0 {vdd} 0.6641n 53.75p 50p 934p 2n)
vpls plss 0 pulse(0 {vdd} 0.805n 52p 42.5p 370.75p 2n)
vplsb plsbs 0 pulse({vdd} 0 0.805n 52p 42.5p 358.75p 2n)
ven en 0 {vdd}

* the resonant tank: the coil cell's pi model (values from its header), centre tap ct
.subckt tank tp tn ct
l1 tp n1 200p
r1 n1 ct 1.75
l2 tn n2 200p
r2 n2 ct 1.75
c3 tp n3 10f
r3 n3 ct 25
c4 tn n4 10f
r4 n4 ct 25
c5 tp tn 4f
.ends tank

* one copy: clock drivers and wire, the tank with its Norton drive, ib, vctl held through vam
.subckt one vdd vddh trks trkbs plss plsbs en ph=0 ia=0
* drivers: 100 ohm each, standing in for the pulser's output stage
rtk trks trk 100
rtkb trkbs trkb 100
rpl plss pls 100
rplb plsbs plsb 100
* wire: trk, trkb, pls, plsb each about 50 um of Metal3 from the pulser to the sspd, 0.17 fF/um
cwt trk 0 8.5f
* wire: as above
cwtb trkb 0 8.5f
* wire: as above
cwp pls 0 8.5f
* wire: as above
cwpb plsb 0 8.5f
xtk inp inn vddh tank
* tuning to 16.0 GHz (varactor, core and /2 load stand-in)
ctp inp vddh {ctune}
ctn inn vddh {ctune}
* wire: the macro's tank nets, about 60 um of Metal5 a side at 0.09 fF/um = 5.4 fF
cwip inp 0 5.4f
* wire: as above
cwin inn 0 5.4f
* Norton drive: current into tp and out of tn (16 GHz, antiphase)
itp vddh inp sin(0 {ia} {ftank} 0 0 {ph})
itn vddh inn sin(0 {ia} {ftank} 0 0 {ph+180})
iib vdd ib 50u
vcs vcx 0 0.6
vam vctl vcx 0
xs vdd 0 inp inn trk trkb pls plsb en ib vctl sspd
.ends one

x0 vdd vddh trks trkbs plss plsbs en one ph={ph0} ia={iamp}
* copies 1, 2, 5, 6, 7 and xq are in pass 1 and in the full fine pass only (fine = 0); the
* short fine pass (fine = 1) keeps x0 (the timing reference) and the middle pair x3, x4
.if (fine == 0)
x1 vdd vddh trks trkbs plss plsbs en one ph={ph1} ia={iamp}
x2 vdd vddh trks trkbs plss plsbs en one ph={ph2} ia={iamp}
.endif
x3 vdd vddh trks trkbs plss plsbs en one ph={ph3} ia={iamp}
x4 vdd vddh trks trkbs plss plsbs en one ph={ph4} ia={iamp}
.if (fine == 0)
x5 vdd vddh trks trkbs plss plsbs en one ph={ph5} ia={iamp}
x6 vdd vddh trks trkbs plss plsbs en one ph={ph6} ia={iamp}
x7 vdd vddh trks trkbs plss plsbs en one ph={ph7} ia={iamp}
* no tank signal: the pins sit at vddh through the coil; kick-back only
xq vdd vddh trks trkbs plss plsbs en one ph=0 ia=0
.endif

.tran 1p 10.6n 0 1p
.control
set noaskquit
set numdgt=10
set failed = 0
* full = 1 while all eight copies (and xq) are in the circuit; again = 1 when the short fine pass
* found no crossing between x3 and x4, so the full fine pass runs (pass 3)
set full = 1
set again = 0
foreach pass 1 2 3
  if $pass = 2
* pass 2: eight timings 1/64 of a period apart, centred on pass 1's crossing, amplitude corrected;
* of these only x0, x3 and x4 are in the circuit (fine = 1)
    let ttk = 1/16e9
    let dtc = ($dtcv)
    let dl = ($dlv)
    foreach j 0 1 2 3 4 5 6 7
      let dti = dtc - dl + ($j - 3.5)*ttk/64
      let p = -360*(dti/ttk + 0.4)
      alterparam ph$j = $&p
    end
    alterparam iamp = $iav
    alterparam fine = 1
    reset
    set full = 0
  end
  if $pass = 3
    if $again = 0
      break
    end
* pass 3: the eight copies of pass 2's timings, all in the circuit (fine = 0)
    alterparam fine = 0
    reset
    set full = 1
  end
  run
  let nn = 8
  let ttk = 1/16e9
  let tref = 2e-9
  let bad = 0
* the corner's vdd, for the clocks' mid-rail level
  meas tran vddv find v(vdd) at=1n
  let vmid = vddv/2
* the virtual reference's fifth rise: trk's fifth mid-rail fall at copy 0's pin less 160 ps
  let tf5 = -1
  meas tran tf5 when v(x0.trk)=$&vmid fall=5
  if tf5 < 0
    let bad = bad + 1
  end
  let tr5 = tf5 - 160e-12
  let tr6 = tr5 + tref
  let tzs = tr5 - 2e-12
* pls's falling mid-rail crossing in the same cycle: the instant the held difference is read
  let tq5 = -1
  meas tran tq5 when v(x0.pls)=$&vmid fall=5
  if tq5 < 0
    let bad = bad + 1
  end
  let dt = vector(nn)
  let dti = vector(nn)
  let ia = vector(nn)
  let vh = vector(nn)
  let amp = vector(nn)
* 1 for each copy in the circuit, 0 for one left out
  let inc = vector(nn)*0 + 1
  if $full = 0
    let inc = vector(nn)*0
    let inc[0] = 1
    let inc[3] = 1
    let inc[4] = 1
  end
* each copy in the circuit, written out (a loop variable before a dot, as in x0.inp, is not
* substituted): mean current into vctl over cycle 5; the tank's timing at the pins; the timing the
* pass gave the copy's current (as ph0..ph7 were set); the held difference at pls's fall; the
* amplitude at the pins
  meas tran q0 integ i(v.x0.vam) from=$&tr5 to=$&tr6
  let ia[0] = q0/tref
  let dd = v(x0.inp) - v(x0.inn)
  let tz0 = -1
  meas tran tz0 when dd=0 rise=1 from=$&tzs
  if tz0 < 0
    let bad = bad + 1
  end
  let dt[0] = tz0 - tr5
  if $pass = 1
    let dti[0] = 0*ttk/8
  else
    let dti[0] = ($dtcv) - ($dlv) + (0 - 3.5)*ttk/64
  end
  meas tran hp0 find v(x0.xs.hp) at=$&tq5
  meas tran hn0 find v(x0.xs.hn) at=$&tq5
  let vh[0] = hp0 - hn0
  meas tran dmx0 max dd from=$&tr5 to=$&tr6
  meas tran dmn0 min dd from=$&tr5 to=$&tr6
  let amp[0] = (dmx0 - dmn0)/2
  if $full = 1
    meas tran q1 integ i(v.x1.vam) from=$&tr5 to=$&tr6
    let ia[1] = q1/tref
    let dd = v(x1.inp) - v(x1.inn)
    let tz1 = -1
    meas tran tz1 when dd=0 rise=1 from=$&tzs
    if tz1 < 0
      let bad = bad + 1
    end
    let dt[1] = tz1 - tr5
    if $pass = 1
      let dti[1] = 1*ttk/8
    else
      let dti[1] = ($dtcv) - ($dlv) + (1 - 3.5)*ttk/64
    end
    meas tran hp1 find v(x1.xs.hp) at=$&tq5
    meas tran hn1 find v(x1.xs.hn) at=$&tq5
    let vh[1] = hp1 - hn1
    meas tran dmx1 max dd from=$&tr5 to=$&tr6
    meas tran dmn1 min dd from=$&tr5 to=$&tr6
    let amp[1] = (dmx1 - dmn1)/2
  end
  if $full = 1
    meas tran q2 integ i(v.x2.vam) from=$&tr5 to=$&tr6
    let ia[2] = q2/tref
    let dd = v(x2.inp) - v(x2.inn)
    let tz2 = -1
    meas tran tz2 when dd=0 rise=1 from=$&tzs
    if tz2 < 0
      let bad = bad + 1
    end
    let dt[2] = tz2 - tr5
    if $pass = 1
      let dti[2] = 2*ttk/8
    else
      let dti[2] = ($dtcv) - ($dlv) + (2 - 3.5)*ttk/64
    end
    meas tran hp2 find v(x2.xs.hp) at=$&tq5
    meas tran hn2 find v(x2.xs.hn) at=$&tq5
    let vh[2] = hp2 - hn2
    meas tran dmx2 max dd from=$&tr5 to=$&tr6
    meas tran dmn2 min dd from=$&tr5 to=$&tr6
    let amp[2] = (dmx2 - dmn2)/2
  end
  meas tran q3 integ i(v.x3.vam) from=$&tr5 to=$&tr6
  let ia[3] = q3/tref
  let dd = v(x3.inp) - v(x3.inn)
  let tz3 = -1
  meas tran tz3 when dd=0 rise=1 from=$&tzs
  if tz3 < 0
    let bad = bad + 1
  end
  let dt[3] = tz3 - tr5
  if $pass = 1
    let dti[3] = 3*ttk/8
  else
    let dti[3] = ($dtcv) - ($dlv) + (3 - 3.5)*ttk/64
  end
  meas tran hp3 find v(x3.xs.hp) at=$&tq5
  meas tran hn3 find v(x3.xs.hn) at=$&tq5
  let vh[3] = hp3 - hn3
  meas tran dmx3 max dd from=$&tr5 to=$&tr6
  meas tran dmn3 min dd from=$&tr5 to=$&tr6
  let amp[3] = (dmx3 - dmn3)/2
  meas tran q4 integ i(v.x4.vam) from=$&tr5 to=$&tr6
  let ia[4] = q4/tref
  let dd = v(x4.inp) - v(x4.inn)
  let tz4 = -1
  meas tran tz4 when dd=0 rise=1 from=$&tzs
  if tz4 < 0
    let bad = bad + 1
  end
  let dt[4] = tz4 - tr5
  if $pass = 1
    let dti[4] = 4*ttk/8
  else
    let dti[4] = ($dtcv) - ($dlv) + (4 - 3.5)*ttk/64
  end
  meas tran hp4 find v(x4.xs.hp) at=$&tq5
  meas tran hn4 find v(x4.xs.hn) at=$&tq5
  let vh[4] = hp4 - hn4
  meas tran dmx4 max dd from=$&tr5 to=$&tr6
  meas tran dmn4 min dd from=$&tr5 to=$&tr6
  let amp[4] = (dmx4 - dmn4)/2
  if $full = 1
    meas tran q5 integ i(v.x5.vam) from=$&tr5 to=$&tr6
    let ia[5] = q5/tref
    let dd = v(x5.inp) - v(x5.inn)
    let tz5 = -1
    meas tran tz5 when dd=0 rise=1 from=$&tzs
    if tz5 < 0
      let bad = bad + 1
    end
    let dt[5] = tz5 - tr5
    if $pass = 1
      let dti[5] = 5*ttk/8
    else
      let dti[5] = ($dtcv) - ($dlv) + (5 - 3.5)*ttk/64
    end
    meas tran hp5 find v(x5.xs.hp) at=$&tq5
    meas tran hn5 find v(x5.xs.hn) at=$&tq5
    let vh[5] = hp5 - hn5
    meas tran dmx5 max dd from=$&tr5 to=$&tr6
    meas tran dmn5 min dd from=$&tr5 to=$&tr6
    let amp[5] = (dmx5 - dmn5)/2
  end
  if $full = 1
    meas tran q6 integ i(v.x6.vam) from=$&tr5 to=$&tr6
    let ia[6] = q6/tref
    let dd = v(x6.inp) - v(x6.inn)
    let tz6 = -1
    meas tran tz6 when dd=0 rise=1 from=$&tzs
    if tz6 < 0
      let bad = bad + 1
    end
    let dt[6] = tz6 - tr5
    if $pass = 1
      let dti[6] = 6*ttk/8
    else
      let dti[6] = ($dtcv) - ($dlv) + (6 - 3.5)*ttk/64
    end
    meas tran hp6 find v(x6.xs.hp) at=$&tq5
    meas tran hn6 find v(x6.xs.hn) at=$&tq5
    let vh[6] = hp6 - hn6
    meas tran dmx6 max dd from=$&tr5 to=$&tr6
    meas tran dmn6 min dd from=$&tr5 to=$&tr6
    let amp[6] = (dmx6 - dmn6)/2
  end
  if $full = 1
    meas tran q7 integ i(v.x7.vam) from=$&tr5 to=$&tr6
    let ia[7] = q7/tref
    let dd = v(x7.inp) - v(x7.inn)
    let tz7 = -1
    meas tran tz7 when dd=0 rise=1 from=$&tzs
    if tz7 < 0
      let bad = bad + 1
    end
    let dt[7] = tz7 - tr5
    if $pass = 1
      let dti[7] = 7*ttk/8
    else
      let dti[7] = ($dtcv) - ($dlv) + (7 - 3.5)*ttk/64
    end
    meas tran hp7 find v(x7.xs.hp) at=$&tq5
    meas tran hn7 find v(x7.xs.hn) at=$&tq5
    let vh[7] = hp7 - hn7
    meas tran dmx7 max dd from=$&tr5 to=$&tr6
    meas tran dmn7 min dd from=$&tr5 to=$&tr6
    let amp[7] = (dmx7 - dmn7)/2
  end
* unwrap each copy's dt next to its current's timing plus the pins' mean offset (over the copies
* in the circuit; a copy's dtu does not depend on that mean)
  let ninc = mean(inc)*nn
  let off = (dt - dti)*inc
  let off = off - ttk*floor(off/ttk + 0.5)
  let off0 = mean(off*inc)*nn/ninc
  let dev = off - off0
  let dev = dev - ttk*floor(dev/ttk + 0.5)
  let dtu = dti + off0 + dev
  let ampm = mean(amp*inc)*nn/ninc
* rising zero crossings of the mean current between neighbouring copies: pass 1 wraps round the
* period, the full fine pass does not, the short one has the one pair x3, x4
  let nx = 0
  let tzc = 0
  let slp = 0
  let first = 0
  let last = nn - 1
  if $pass > 1
    let last = nn - 2
  end
  if $full = 0
    let first = 3
    let last = 3
  end
  let k = first
  while k <= last
    let k2 = k + 1
    let wrap = 0
    if k2 > nn - 1
      let k2 = 0
      let wrap = ttk
    end
    let i1 = ia[k]
    let i2 = ia[k2]
    let t1 = dtu[k]
    let t2 = dtu[k2] + wrap
    if i1 < 0
      if i2 >= 0
        let nx = nx + 1
        let tzc = t1 + (-i1)/(i2 - i1)*(t2 - t1)
        let slp = (i2 - i1)/(t2 - t1)
      end
    end
    let k = k + 1
  end
  let tzc = tzc - ttk*floor(tzc/ttk)
  let dtps = dtu*1e12
  let iau = ia*1e6
  echo "sspd bench: pass $pass, dt_ps / mean current uA / held difference V / pins amplitude V"
  let k = 0
  while k < nn
    if inc[k] > 0
      let c1 = dtps[k]
      let c2 = iau[k]
      let c3 = vh[k]
      let c4 = amp[k]
      echo "sspd bench: $&c1 $&c2 $&c3 $&c4"
    end
    let k = k + 1
  end
  if $full = 0
    if nx <> 1
* the lock point is not between x3 and x4: the full fine pass decides
      echo "sspd bench: pass 2 found no crossing between x3 and x4; pass 3 runs all eight copies"
      set again = 1
      continue
    end
  end
  if nx <> 1
    let bad = bad + 1
    echo "sspd bench: pass $pass found $&nx rising zero crossings of the mean current (one expected)"
  end
  if bad > 0
    set failed = 1
    break
  end
  if $pass = 1
* keep for pass 2: the crossing, the pins' offset, the corrected drive; the held fundamental
* (2.73e-3 A is the pass-1 tank current, the default of the parameter iamp above)
    let iac = 2.73e-3*1.2/ampm
    let ph = 2*pi*dtu/ttk
    let hc = 2*mean(vh*cos(ph))
    let hs = 2*mean(vh*sin(ph))
    let held = 1e3*sqrt(hc^2 + hs^2)
    set dtcv = $&tzc
    set dlv = $&off0
    set iav = $&iac
    set heldv = $&held
    let a1 = ampm
    echo "sspd bench: pass 1 pins amplitude $&a1 V, crossing $&tzc s, tank current $&iac A for pass 2"
* kick-back on one pin of the copy with no tank signal, over cycle 5 (xq is in pass 1 alone)
    meas tran kmx max v(xq.inp) from=$&tr5 to=$&tr6
    meas tran kmn min v(xq.inp) from=$&tr5 to=$&tr6
    let kick = (kmx - kmn)*1e3
    set kickv = $&kick
  else
    if abs(ampm - 1.2) > 0.024
      set failed = 1
      echo "sspd bench: pass $pass pins amplitude $&ampm V is off 1.2 V by more than 2 %"
    end
    let kpd = slp*1e-6
    let ldt = tzc*1e12
    let pins = ampm*1e3
    set kpdv = $&kpd
    set ldtv = $&ldt
    set pinsv = $&pins
    break
  end
end
if $failed = 1
  echo "Error: sspd bench: the lock search failed; no figures printed"
else
  echo "kpd_ua_ps = $kpdv"
  echo "lock_dt_ps = $ldtv"
  echo "held_mv = $heldv"
  echo "kick_mv = $kickv"
  echo "pins_mv = $pinsv"
end
* the run's own CPU time (user + system of this ngspice), a figure: cpu_s (scripts/ngspice-cpu.awk)
shell awk -f $ROOT/scripts/ngspice-cpu.awk
.endc
.end
