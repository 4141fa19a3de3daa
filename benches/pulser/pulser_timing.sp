pulser timing bench: delays, pulse width, skews
.option method=trap
.param tref=2n
vsup vdd 0 {vdd}
vgnd vss 0 0
vref refs 0 pulse(0 {vdd} 0.5n 50p 50p {tref/2-50p} {tref})
rref refs ref 50
ven ens 0 {vdd}
ren ens en 50
xp vdd vss ref en trk trkb pls plsb refo pulser
ctrk trk 0 20f
ctrkb trkb 0 20f
cpls pls 0 20f
cplsb plsb 0 20f
crefo refo 0 15f
.tran 2p 12n
.meas tran tfall_trk trig v(ref) val={vdd/2} rise=5 targ v(trk) val={vdd/2} fall=5
.meas tran trise_trk trig v(ref) val={vdd/2} rise=5 targ v(trk) val={vdd/2} rise=5
.meas tran thold trig v(trk) val={vdd/2} fall=5 targ v(trk) val={vdd/2} rise=5
.meas tran skew_trk trig v(trk) val={vdd/2} fall=5 targ v(trkb) val={vdd/2} rise=5
.meas tran skew_trk2 trig v(trk) val={vdd/2} rise=5 targ v(trkb) val={vdd/2} fall=5
.meas tran tsettle trig v(trk) val={vdd/2} fall=5 targ v(pls) val={vdd/2} rise=5
.meas tran tp trig v(pls) val={vdd/2} rise=5 targ v(pls) val={vdd/2} fall=5
.meas tran tmargin trig v(pls) val={vdd/2} fall=5 targ v(trk) val={vdd/2} rise=5
.meas tran skew_pls trig v(pls) val={vdd/2} rise=5 targ v(plsb) val={vdd/2} fall=5
.meas tran skew_pls2 trig v(pls) val={vdd/2} fall=5 targ v(plsb) val={vdd/2} rise=5
.meas tran trefo trig v(ref) val={vdd/2} rise=5 targ v(refo) val={vdd/2} rise=5
.meas tran idd avg i(vsup) from=4n to=12n
.end
