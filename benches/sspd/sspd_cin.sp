sspd input capacitance bench: capacitance each tank side sees at 16 GHz, in track and in hold
* Small-signal AC at the bias point; trk/trkb and pls/plsb held static at each state;
* inp and inn driven in antiphase (differential drive, as from the tank).
* cin = -imag(I)/(2 pi f V) at 16 GHz on each side; gin the same side's conductance.
* Figures on the drawn block's extraction (layout/sspd.py with the sampling-edge drivers; the deck
* by scripts/sim with the extracted netlist included in place of circuits/sspd.spice, scratch
* folders, 2026-12-22), per side, track / hold: typ 14.7 / 14.8 fF and 191 / 268 uS, slow 14.8 /
* 14.7 fF and 215 / 280 uS, fast 14.4 / 14.7 fF and 150 / 221 uS; the former drawn block 14.0 /
* 13.9 fF and 248 / 251 uS at typ. Until 2026-12-22 the hold state's alter took {vdd} inside
* .control, which ngspice does not evaluate, so trkb stayed low and both samplers conducted.
.option method=trap
vsup vdd 0 {vdd}
vgnd vss 0 0
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vpls pls 0 0
vplsb plsb 0 {vdd}
ven en 0 {vdd}
iib vdd ib 50u
vcs vctl 0 0.6
vinp inp 0 dc {vddh} ac 1
vinn inn 0 dc {vddh} ac 1 180
xs vdd vss inp inn trk trkb pls plsb en ib vctl sspd
.control
set noaskquit
* the supply's value for the hold state's alter below (a {vdd} inside .control is not evaluated)
op
let vddv = v(vdd)
set vddset = "$&vddv"
ac lin 3 15.6g 16.4g
let cp = -imag(i(vinp))/(2*pi*frequency)
let cn = imag(i(vinn))/(2*pi*frequency)
let gp = -real(i(vinp))
meas ac cin_p_track find cp at=16g
meas ac cin_n_track find cn at=16g
meas ac gin_p_track find gp at=16g
let asp = abs(v(xs.sp)/v(inp))
let ahp = abs(v(xs.hp)/v(inp))
meas ac att_sp_track find asp at=16g
meas ac att_hp_track find ahp at=16g
* the hold state: trk low, trkb at vdd
alter vtrk dc=0
alter vtrkb dc=$vddset
ac lin 3 15.6g 16.4g
let cp = -imag(i(vinp))/(2*pi*frequency)
let cn = imag(i(vinn))/(2*pi*frequency)
let gp = -real(i(vinp))
meas ac cin_p_hold find cp at=16g
meas ac cin_n_hold find cn at=16g
meas ac gin_p_hold find gp at=16g
.endc
.end
