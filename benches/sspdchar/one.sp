* One copy of the sampler under test for benches/sspd-char.sh (the script puts the kit's models,
* every leaf block and the sources before it, and instantiates this copy once for each timing).
* A copy: its own bias block (pd = 0; ib_ss feeds the sspd, the other four outputs into nmos
* diodes like the ib_fll load of the oscillator bench), the real pulser from the shared 500 MHz
* reference through its own 50 ohm, the sspd with en = ss_en = vdd, vctl held at the corner's
* lock voltage through an ammeter (i(vam) > 0: current that the sspd pushes INTO vctl), and the
* tank pins driven by a differential 16 GHz sine (DC vddh, amp peak a side) through 30 ohm a side
* with the macro's 5.4 fF of tank wire a side (sspll.spice). Parameter ph: the sine's phase (deg).
* Wires as in the macro: 8.5 fF on each pulser clock, and refo into 15 fF (pfd and refdiv4 inputs
* with their wire, as in the gain bench benches/sspd/sspd_gain.sp).
.subckt sspdcopy vdd refs ph=0
vgnd vss 0 0
vhh vddh 0 {vddh}
rref refs ref 50
ven en 0 {vdd}
vpd pd 0 0
xb vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xlvc ib_vco ib_vco vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xldv ib_div ib_div vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xlbf ib_buf ib_buf vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xlfl ib_fll ib_fll vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xpul vdd vss ref en trk trkb pls plsb refo pulser
crefo refo vss 15f
* wire: trk, trkb, pls, plsb, about 50 um of Metal3 each at 0.17 fF/um (as in the macro)
cwt trk vss 8.5f
cwtb trkb vss 8.5f
cwp pls vss 8.5f
cwpb plsb vss 8.5f
vtp tps 0 sin({vddh} {amp} {ftank} 0 0 {ph})
vtn tns 0 sin({vddh} {amp} {ftank} 0 0 {ph+180})
rtp tps inp 30
rtn tns inn 30
* wire: tank nets, about 60 um of Metal5 a side at 0.09 fF/um (as in the macro)
cwip inp vss 5.4f
cwin inn vss 5.4f
vcs vcx 0 {vcv}
vam vctl vcx 0
xs vdd vss inp inn trk trkb pls plsb en ib_ss vctl sspd
* the lock detector's load as in the macro, as its loads alone, not the block: on the pulser's
* clocks its gates (lockdet.spice: its sampling-edge drivers' inputs, an inverter of pmos 5 um and
* nmos 1.7 um on each of trk and trkb, one and2_1 input on pls, nothing on plsb) with its clocks' wire (sspll.spice, 3.4 fF each),
* and on the pins its tank load from its load bench at typ (9.2 fF and 111 uS a side, its load bench at typ with its drivers); the block in
* every copy tripled this deck's CPU time (about 12 CPU-minutes a call in the CI run of commit
* 29307d3, against 250 to 320 s before it)
xldn vss trk vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1
xldp vdd trk vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2
xldnb vss trkb vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1
xldpb vdd trkb vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2
xlda ldnc pls vdd vdd vss sg13g2_and2_1
cwlt trk vss 3.4f
cwltb trkb vss 3.4f
cwlp pls vss 3.4f
cwlpb plsb vss 3.4f
cldp inp vss 9.2f
cldn inn vss 9.2f
rldp inp vddh 9.0k
rldn inn vddh 9.0k
.ends sspdcopy
* The same copy with its tank sine's phase taken from the node phn (radians, a PWL source in the
* deck): ftank with a phase that the deck holds or ramps, so that the timing can walk from one
* reference cycle to the next. phs: a phase offset (deg) of the whole sine. Its pulser's clocks
* trk, trkb, pls, plsb are ports (the deck reads them, and sspdwalkd copies them), and so is the
* bias block's ib_ss output (ibo) apart from the sspd's ib input (ibi): the deck joins them through
* an ammeter whose current sspdwalkd copies.
.subckt sspdwalk vdd refs phn trk trkb pls plsb ibo ibi phs=0
vgnd vss 0 0
vhh vddh 0 {vddh}
rref refs ref 50
ven en 0 {vdd}
vpd pd 0 0
xb vdd vddh vss pd ibo ib_vco ib_div ib_buf ib_fll bias
xlvc ib_vco ib_vco vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xldv ib_div ib_div vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xlbf ib_buf ib_buf vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xlfl ib_fll ib_fll vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xpul vdd vss ref en trk trkb pls plsb refo pulser
crefo refo vss 15f
* wire: trk, trkb, pls, plsb, about 50 um of Metal3 each at 0.17 fF/um (as in the macro)
cwt trk vss 8.5f
cwtb trkb vss 8.5f
cwp pls vss 8.5f
cwpb plsb vss 8.5f
btp tps 0 v = {vddh} + {amp} * sin(6.283185307179586 * {ftank} * time + {phs} * 0.017453292519943295 + v(phn))
btn tns 0 v = {vddh} - {amp} * sin(6.283185307179586 * {ftank} * time + {phs} * 0.017453292519943295 + v(phn))
rtp tps inp 30
rtn tns inn 30
* wire: tank nets, about 60 um of Metal5 a side at 0.09 fF/um (as in the macro)
cwip inp vss 5.4f
cwin inn vss 5.4f
vcs vcx 0 {vcv}
vam vctl vcx 0
xs vdd vss inp inn trk trkb pls plsb en ibi vctl sspd
* the lock detector's load as in the macro, as its loads alone, not the block: on the pulser's
* clocks its gates (lockdet.spice: its sampling-edge drivers' inputs, an inverter of pmos 5 um and
* nmos 1.7 um on each of trk and trkb, one and2_1 input on pls, nothing on plsb) with its clocks' wire (sspll.spice, 3.4 fF each),
* and on the pins its tank load from its load bench at typ (9.2 fF and 111 uS a side, its load bench at typ with its drivers); the block in
* every copy tripled this deck's CPU time (about 12 CPU-minutes a call in the CI run of commit
* 29307d3, against 250 to 320 s before it)
xldn vss trk vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1
xldp vdd trk vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2
xldnb vss trkb vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1
xldpb vdd trkb vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2
xlda ldnc pls vdd vdd vss sg13g2_and2_1
cwlt trk vss 3.4f
cwltb trkb vss 3.4f
cwlp pls vss 3.4f
cwlpb plsb vss 3.4f
cldp inp vss 9.2f
cldn inn vss 9.2f
rldp inp vddh 9.0k
rldn inn vddh 9.0k
.ends sspdwalk
* A second walking copy driven by a first one (sspdwalk): the sspd and its tank drive as there, with
* no pulser and no bias block of its own. Its clocks are ideal copies (voltage-controlled sources,
* no load on the first copy's pulser) of that copy's trk, trkb, pls, plsb (ports ctrk ... cplsb),
* and its ib input takes a copy of the current that the first copy's bias block gives its sspd
* (the deck's current-controlled source into ibi). Both copies see the same reference edges, so
* the deck times this one against the first copy's ref pin. benches/sspd-char.sh says what this
* leaves out and what it moved.
.subckt sspdwalkd vdd phn ctrk ctrkb cpls cplsb ibi phs=0
vgnd vss 0 0
vhh vddh 0 {vddh}
ven en 0 {vdd}
etrk trk vss ctrk 0 1
etrkb trkb vss ctrkb 0 1
epls pls vss cpls 0 1
eplsb plsb vss cplsb 0 1
btp tps 0 v = {vddh} + {amp} * sin(6.283185307179586 * {ftank} * time + {phs} * 0.017453292519943295 + v(phn))
btn tns 0 v = {vddh} - {amp} * sin(6.283185307179586 * {ftank} * time + {phs} * 0.017453292519943295 + v(phn))
rtp tps inp 30
rtn tns inn 30
* wire: tank nets, about 60 um of Metal5 a side at 0.09 fF/um (as in the macro)
cwip inp vss 5.4f
cwin inn vss 5.4f
vcs vcx 0 {vcv}
vam vctl vcx 0
xs vdd vss inp inn trk trkb pls plsb en ibi vctl sspd
* the lock detector's tank load on the same pins, as in the first copy (its clocks are the ideal
* copies here, so a clock load moves nothing)
cldp inp vss 9.2f
cldn inn vss 9.2f
rldp inp vddh 9.0k
rldn inn vddh 9.0k
.ends sspdwalkd
